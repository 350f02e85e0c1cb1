* macro_options.sp    solver options for whole-macro benches
* reltol 1e-3 with KLU runs the 3,700-device macro about three times faster
* than reltol 1e-4 with the default solver; access agrees within the table in
* doc/datasheet.md.
.option method=gear reltol=1e-3 klu
