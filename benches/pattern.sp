* pattern.sp    whole-array checkerboard and inverse on both ports
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/pattern_stimulus.sp
.include $ROOT/spice/alyra.spice

* coarse solver for the long run
* reltol 2e-3 and a 500 ps step ceiling run about 1.4 times faster than the
* access bench's settings and read 30 ps late at tt. The breakpoints every
* 50 ps hold the step short through the supply ramp, where a longer ceiling
* stopped the run with 'timestep too small'.
.option reltol=2e-3
vramp_steps ramp_steps 0 pwl(0 0 0.05n 0 0.1n 0 0.15n 0 0.2n 0 0.25n 0 0.3n 0 0.35n 0 0.4n 0
+ 0.45n 0 0.5n 0 0.55n 0 0.6n 0 0.65n 0 0.7n 0 0.75n 0 0.8n 0 0.85n 0 0.9n 0 0.95n 0 1n 0
+ 1.05n 0 1.1n 0 1.15n 0 1.2n 0 1.25n 0 1.3n 0 1.35n 0 1.4n 0 1.45n 0 1.5n 0 1.55n 0 1.6n 0
+ 1.65n 0 1.7n 0 1.75n 0 1.8n 0 1.85n 0 1.9n 0 1.95n 0 2n 0)
rramp_steps ramp_steps 0 1k

.save v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4) v(proc_dout5)
+ v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10) v(proc_dout11) v(dp_dout0)
+ v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8)
+ v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4)
+ v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3)
+ v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10)
+ v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.tran 100p {run_end} 0 500p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4)
+ v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10)
+ v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6)
+ v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2)
+ v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10)
+ v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1)
+ v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8)
+ v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.endc
.end
