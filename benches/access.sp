* access.sp    datapath clock to latched data
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/access_stimulus.sp
.include $ROOT/spice/alyra.spice

.save v(vdd) v(dp_clk) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4)
+ v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10)
+ v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6)
+ v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.xcore.rwl0)
+ v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5)
+ v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10)
+ v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14)
+ v(xdut.xcore.rwl15) v(xdut.denable) v(xdut.capture) v(xdut.pre_d_b)
.tran 20p {run_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(dp_clk) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3)
+ v(proc_dout4) v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10)
+ v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6)
+ v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.xcore.rwl0)
+ v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5)
+ v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10)
+ v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14)
+ v(xdut.xcore.rwl15) v(xdut.denable) v(xdut.capture) v(xdut.pre_d_b)
.endc
.end
