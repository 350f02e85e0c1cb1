* bench_supply.sp    shared bench options
.option method=gear reltol=1e-4
