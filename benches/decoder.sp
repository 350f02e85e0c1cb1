* decoder.sp    unselected word lines over address steps
.include $ROOT/benches/lib/macro_options.sp
* reltol 2e-3 runs 1.25 times faster and moved the worst peak by under 0.001 vdd
.option reltol=2e-3
.include $ROOT/benches/lib/input_harness.sp
.include $ROOT/benches/stimulus/decoder_stimulus.sp
.include $ROOT/benches/lib/periphery.sp
.include $ROOT/build/loads/column_loads.spice

* -----------------------------------------------------------------------------
* Both ports with twelve columns lumped
* -----------------------------------------------------------------------------
* The column loads are written from the column's extraction by make netlists.
* Every word line and every control line carries twelve columns' wiring and
* gates, and each din one column's.
.subckt alyra_decoders proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8
+ proc_din9 proc_din10 proc_din11 dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 vdd vss
xperiphery proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3 proc_din0 proc_din1
+ proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10
+ proc_din11 dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b write read capture
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd vss alyra_periphery
xcolumns wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b write read capture vdd vss alyra_column_lines columns=12
xdin0  din0  vdd vss alyra_column_din
xdin1  din1  vdd vss alyra_column_din
xdin2  din2  vdd vss alyra_column_din
xdin3  din3  vdd vss alyra_column_din
xdin4  din4  vdd vss alyra_column_din
xdin5  din5  vdd vss alyra_column_din
xdin6  din6  vdd vss alyra_column_din
xdin7  din7  vdd vss alyra_column_din
xdin8  din8  vdd vss alyra_column_din
xdin9  din9  vdd vss alyra_column_din
xdin10 din10 vdd vss alyra_column_din
xdin11 din11 vdd vss alyra_column_din
.ends alyra_decoders

xdut proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3 proc_din0 proc_din1
+ proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10
+ proc_din11 dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 vdd 0 alyra_decoders

.save v(vdd) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6)
+ v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13)
+ v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4)
+ v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11)
+ v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.tran 100p {run_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5)
+ v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12)
+ v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3)
+ v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10)
+ v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.endc
.end
