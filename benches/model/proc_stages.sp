* proc_stages.sp    processor stage delays and cycle charge
* KLU took five times as many Newton steps as the default solver on these
* decks, so they keep the macro benches' options without it.
.option method=gear reltol=1e-3 rshunt=1e12
.include $ROOT/benches/lib/input_harness.sp
.include $ROOT/benches/lib/ramp_breakpoints.sp
.include $ROOT/benches/stimulus/model_stages_stimulus.sp
.include $ROOT/spice/alyra_decoder_proc.spice
.include $ROOT/spice/alyra_control_proc.spice
.include $ROOT/spice/alyra_wires.spice
.include $ROOT/build/loads/column_loads.spice

* -----------------------------------------------------------------------------
* Block supplies
* -----------------------------------------------------------------------------
* Each block draws from vdd through its own 0 V source, so that its charge is
* read alone.
vcontrol vdd vdd_control 0
vdecoder vdd vdd_decoder 0
vcolumn  vdd vdd_column  0

* -----------------------------------------------------------------------------
* Processor control and row decoder
* -----------------------------------------------------------------------------
* The stages are read where the blocks meet: proc_clk to the replica register,
* on to the word line, to each column's sense inverter, and to proc_dout.
xcontrol proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ addr0 addr1 addr2 addr3 enable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd_control 0 alyra_control_proc
xdecoder addr0 addr1 addr2 addr3 enable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_decoder 0 alyra_decoder_proc

* estimated routes to the core, as in the macro
xwires addr0 addr1 addr2 addr3 enable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 0 alyra_wires_proc

* -----------------------------------------------------------------------------
* Columns
* -----------------------------------------------------------------------------
* Columns 0 and 1 are the extracted alyra_column, with their datapath side idle
* and rbl precharged. They take opposite bits of every word, so each read moves
* one proc_dout up and the other down. The other ten are the lumped loads that
* make netlists writes from the same extraction. They hang on the control
* supply, which charges them in the macro too.
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_p_b 0 din0 write read 0 proc_dout0 dp_dout0 vdd_column 0 alyra_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_p_b 0 din1 write read 0 proc_dout1 dp_dout1 vdd_column 0 alyra_column
xcolumns wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_p_b 0 write read 0 vdd_control 0 alyra_column_lines columns=10
xdin2  din2  vdd_control 0 alyra_column_din
xdin3  din3  vdd_control 0 alyra_column_din
xdin4  din4  vdd_control 0 alyra_column_din
xdin5  din5  vdd_control 0 alyra_column_din
xdin6  din6  vdd_control 0 alyra_column_din
xdin7  din7  vdd_control 0 alyra_column_din
xdin8  din8  vdd_control 0 alyra_column_din
xdin9  din9  vdd_control 0 alyra_column_din
xdin10 din10 vdd_control 0 alyra_column_din
xdin11 din11 vdd_control 0 alyra_column_din

* output loads, as in the macro benches
xout_proc_dout0 load_proc_dout0 proc_dout0 vbench 0 sg13g2_buf_1
cout_proc_dout0 proc_dout0 0 10f
xout_proc_dout1 load_proc_dout1 proc_dout1 vbench 0 sg13g2_buf_1
cout_proc_dout1 proc_dout1 0 10f
xout_dp_dout0   load_dp_dout0   dp_dout0   vbench 0 sg13g2_buf_1
cout_dp_dout0   dp_dout0   0 10f
xout_dp_dout1   load_dp_dout1   dp_dout1   vbench 0 sg13g2_buf_1
cout_dp_dout1   dp_dout1   0 10f

* sense latch start
* proc_dout0 is held low and proc_dout1 high until 2 ns, so the first read
* moves both whatever state the latches power up in. The switches stay ideal
* because a kit tristate (sg13g2_ebufn_2) left on state_b slowed the output
* stages by 87 ps (rise) and 195 ps (fall) at tt, and proc_dout does not feed
* back into the latch.
.model hold sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
vstart start 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
shold0 xcolumn0.xsense_state_b vdd start 0 hold
shold1 xcolumn1.xsense_state_b 0   start 0 hold

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Edges at 10 to 50 ns, the last window ending 9.5 ns after the idle edge. The
* timing runs stop after the first read. A step of at most 200 ps read every
* stage at most 13 ps longer than the same run with trtol 2, with 60% of its
* points.
.save v(vdd) v(proc_clk) v(xcontrol.replica) v(wl5) v(wl6) v(xcolumn0.xsense_bl_low)
+ v(xcolumn0.xsense_blb_low) v(xcolumn1.xsense_bl_low) v(xcolumn1.xsense_blb_low)
+ v(proc_dout0) v(proc_dout1) i(vcontrol) i(vdecoder) i(vcolumn)
.tran 20p 59.5n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_clk) v(xcontrol.replica) v(wl5) v(wl6) v(xcolumn0.xsense_bl_low)
+ v(xcolumn0.xsense_blb_low) v(xcolumn1.xsense_bl_low) v(xcolumn1.xsense_blb_low)
+ v(proc_dout0) v(proc_dout1) i(vcontrol) i(vdecoder) i(vcolumn)
.endc
.end
