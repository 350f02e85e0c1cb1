* reference.sp    whole-macro datapath reads for the model comparison
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/lib/ramp_breakpoints.sp
.include $ROOT/benches/stimulus/model_access_stimulus.sp
.include $ROOT/spice/alyra.spice

* The run stops 5.5 ns after the third edge, past the slowest read at ss. A
* step of at most 200 ps read the access 1.1% longer than the access bench's
* 20 ps step, with a third of its points.
.save v(vdd) v(dp_clk) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5)
+ v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.tran 20p 35.5n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(dp_clk) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4)
+ v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.endc
.end
