* write_driver.sp    write driver pull-down time
.include $ROOT/benches/lib/bench_supply.sp

* drive
vbench vbench 0 {vdd}
vdin   din_src 0 pulse(0 {vdd} 0.1n 100p 100p 10n 20n)
vwrite write_src 0 pulse(0 {vdd} 1n 100p 100p 2n 5n)
xbdin  din   din_src   vbench 0 sg13g2_buf_1
xbwr   write write_src vbench 0 sg13g2_buf_1

* driver and bitline loads
vdd vdd 0 {vdd}
xdut din write bl blb vdd 0 alyra_write_driver
cbl  bl  0 40f
cblb blb 0 40f
.ic v(bl)={vdd} v(blb)={vdd}

.tran 10p 4n
.meas tran t_write trig v(write) val={vdd/2} rise=1 targ v(blb) val=0.1 fall=1
.meas tran bl_min min v(bl) from=1n to=4n
.end
