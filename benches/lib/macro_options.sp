* macro_options.sp    solver options for whole-macro benches
* reltol 1e-3 with KLU runs the 3,700-device macro about three times faster
* than reltol 1e-4 with the default solver, and moved the datapath access at
* tt by under 2 ps (1.923 against 1.925 ns at -40 C). rshunt gives the
* floating stack nodes of the kit cells a DC path, without which the
* operating point fails at ss and -40 C.
.option method=gear reltol=1e-3 klu rshunt=1e12
