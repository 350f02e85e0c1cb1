* order.sp    control order, output changes, bitline droop
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/order_stimulus.sp
.include $ROOT/spice/alyra.spice

.save v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4) v(proc_dout5)
+ v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10) v(proc_dout11) v(dp_dout0)
+ v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8)
+ v(dp_dout9) v(dp_dout10) v(dp_dout11) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4)
+ v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3)
+ v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10)
+ v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.pre_p_b)
+ v(xdut.pre_d_b) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb)
+ v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb)
+ v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb)
+ v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb)
+ v(xdut.xcolumn8.bl) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.bl) v(xdut.xcolumn9.blb)
+ v(xdut.xcolumn10.bl) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.bl) v(xdut.xcolumn11.blb)
.tran 50p {run_end}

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
+ v(xdut.pre_p_b) v(xdut.pre_d_b) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.bl)
+ v(xdut.xcolumn1.blb) v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.bl)
+ v(xdut.xcolumn3.blb) v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.bl)
+ v(xdut.xcolumn5.blb) v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.bl)
+ v(xdut.xcolumn7.blb) v(xdut.xcolumn8.bl) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.bl)
+ v(xdut.xcolumn9.blb) v(xdut.xcolumn10.bl) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.bl)
+ v(xdut.xcolumn11.blb)
.endc
.end
