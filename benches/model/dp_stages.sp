* dp_stages.sp    datapath stage delays and read charge
* KLU took five times as many Newton steps as the default solver on these
* decks, so they keep the macro benches' options without it.
.option method=gear reltol=1e-3 rshunt=1e12
.include $ROOT/benches/lib/input_harness.sp
.include $ROOT/benches/lib/ramp_breakpoints.sp
.include $ROOT/benches/stimulus/model_stages_stimulus.sp
.include $ROOT/spice/alyra_decoder_dp.spice
.include $ROOT/spice/alyra_control_dp.spice
.include $ROOT/spice/alyra_wires.spice
.include $ROOT/build/loads/column_loads.spice

* -----------------------------------------------------------------------------
* Block supplies
* -----------------------------------------------------------------------------
* Each block draws from vdd through its own 0 V source, so that its charge is
* read alone.
vcontrol vdd vdd_control 0
vdecoder vdd vdd_decoder 0
vreplica vdd vdd_replica 0
vcolumn  vdd vdd_column  0

* -----------------------------------------------------------------------------
* Datapath control, row decoder and replica column
* -----------------------------------------------------------------------------
* The stages are read where the blocks meet: dp_clk to the replica register,
* on to rwl_replica, to done, and to each dp_dout pin.
xcontrol dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done
+ addr0 addr1 addr2 addr3 enable pre_d_b capture
+ vdd_control 0 alyra_control_dp
xdecoder addr0 addr1 addr2 addr3 enable
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd_decoder 0 alyra_decoder_dp
xreplica_row enable rwl_replica vdd_replica 0 alyra_replica_row
xreplica_column 0 0 0 0 0 wl5 wl6 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd_replica 0 alyra_replica_column

* estimated routes to the core, as in the macro
xwires addr0 addr1 addr2 addr3 enable pre_d_b capture done 0 alyra_wires_dp

* -----------------------------------------------------------------------------
* Columns
* -----------------------------------------------------------------------------
* Columns 0 and 1 are the extracted alyra_column. Their processor side writes
* rows 5 and 6 from bench buffers before the first edge, 1 and 0 into column 0
* and the opposite into column 1, and then rests precharged, so each read moves
* one dp_dout up and the other down. The other ten are the lumped loads that
* make netlists writes from the same extraction, on the control supply, which
* charges them in the macro too.
xcolumn0 0 0 0 0 0 wl5 wl6 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din0 write 0 capture proc_dout0 dp_dout0 vdd_column 0 alyra_column
xcolumn1 0 0 0 0 0 wl5 wl6 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din1 write 0 capture proc_dout1 dp_dout1 vdd_column 0 alyra_column
xcolumns 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 pre_d_b 0 0 capture vdd_control 0 alyra_column_lines columns=10

* row writes, precharge off from 1.6 to 5.6 ns
vpre_p  pre_p_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 5.5n {vdd} 5.6n 0)
vwrite  write_src 0 pwl(0 0 1.7n 0 1.8n {vdd} 5.2n {vdd} 5.3n 0)
vdin0   din0_src  0 pwl(0 {vdd} 3.4n {vdd} 3.5n 0)
vdin1   din1_src  0 pwl(0 0 3.4n 0 3.5n {vdd})
vwl5    wl5_src   0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0)
vwl6    wl6_src   0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
xbpre_p pre_p_b   pre_p_src vbench 0 sg13g2_buf_1
xbwrite write     write_src vbench 0 sg13g2_buf_1
xbdin0  din0      din0_src  vbench 0 sg13g2_buf_1
xbdin1  din1      din1_src  vbench 0 sg13g2_buf_1
xbwl5   wl5       wl5_src   vbench 0 sg13g2_buf_1
xbwl6   wl6       wl6_src   vbench 0 sg13g2_buf_1

* output loads, as in the macro benches
xout_proc_dout0 load_proc_dout0 proc_dout0 vbench 0 sg13g2_buf_1
cout_proc_dout0 proc_dout0 0 10f
xout_proc_dout1 load_proc_dout1 proc_dout1 vbench 0 sg13g2_buf_1
cout_proc_dout1 proc_dout1 0 10f
xout_dp_dout0   load_dp_dout0   dp_dout0   vbench 0 sg13g2_buf_1
cout_dp_dout0   dp_dout0   0 10f
xout_dp_dout1   load_dp_dout1   dp_dout1   vbench 0 sg13g2_buf_1
cout_dp_dout1   dp_dout1   0 10f

* output latch start
* dp_dout0 is held low and dp_dout1 high until 2 ns, so the first read moves
* both whatever state the latches power up in. The switches stay ideal because
* a kit tristate (sg13g2_ebufn_2) left its off-state load on the latch: on the
* store node it slowed both output stages by about 0.1 ns at tt, and on dp_dout
* by about 30 ps.
.model hold sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
vstart start 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
shold0 xcolumn0.xsense_dp_store vdd start 0 hold
shold1 xcolumn1.xsense_dp_store 0   start 0 hold

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Reads of rows 5 and 6 at 10 and 20 ns, the last window ending at 29.5 ns.
* The timing runs stop 5.5 ns after the second edge. A step of at most 200 ps
* read the datapath chain 1.8% (tt) and 0.9% (ss) longer than a 5 ps step, and
* each stage within 60 ps of it, in a fifth of the core time.
.save v(vdd) v(dp_clk) v(xcontrol.replica) v(rwl_replica) v(done) v(dp_dout0) v(dp_dout1)
+ i(vcontrol) i(vdecoder) i(vreplica) i(vcolumn)
.tran 20p 29.5n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(dp_clk) v(xcontrol.replica) v(rwl_replica) v(done) v(dp_dout0) v(dp_dout1)
+ i(vcontrol) i(vdecoder) i(vreplica) i(vcolumn)
.endc
.end
