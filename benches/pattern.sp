* pattern.sp    whole-array checkerboard and inverse on both ports
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/pattern_stimulus.sp
.include $ROOT/spice/alyra.spice

* coarse solver for the long run
* The pattern judges function only. reltol 4e-3 runs 1.2 times faster than
* 2e-3 and gave the same 0 bit errors at every corner and the 0.96 V point.
* vntol 0.1 mV and abstol 1 nA cut the transient time by about 12%, and are
* far below a logic level or a cell's hold current.
* A 500 ps step ceiling stopped the run with 'timestep too small' in a bench
* buffer at sf and at 0.96 V.
.option reltol=4e-3 vntol=1e-4 abstol=1e-9
.include $ROOT/benches/lib/ramp_breakpoints.sp

.save v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4) v(proc_dout5)
+ v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10) v(proc_dout11) v(dp_dout0)
+ v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8)
+ v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2)
+ v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
+ v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12)
+ v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15) v(xdut.xcore.rwl0) v(xdut.xcore.rwl1)
+ v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6)
+ v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11)
+ v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14) v(xdut.xcore.rwl15)
.tran 100p {run_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4)
+ v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10)
+ v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6)
+ v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.xcore.wl0) v(xdut.xcore.wl1)
+ v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6)
+ v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
+ v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15) v(xdut.xcore.rwl0)
+ v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5)
+ v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10)
+ v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14)
+ v(xdut.xcore.rwl15)
.endc
.end
