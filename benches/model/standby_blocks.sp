* standby_blocks.sp    standby current of each block, clocks stopped
* KLU took five times as many Newton steps as the default solver on these
* decks, so they keep the macro benches' options without it.
.option method=gear reltol=1e-3 rshunt=1e12
.include $ROOT/benches/lib/input_harness.sp
.include $ROOT/benches/lib/ramp_breakpoints.sp
.include $ROOT/spice/alyra_decoder_proc.spice
.include $ROOT/spice/alyra_decoder_dp.spice
.include $ROOT/spice/alyra_control_proc.spice
.include $ROOT/spice/alyra_control_dp.spice

* -----------------------------------------------------------------------------
* Idle inputs, clocks stopped low
* -----------------------------------------------------------------------------
* As in the standby bench, no clock edge comes after power-up. The supply
* ramp from 0 V settles every latch, which an operating point at full supply
* can leave metastable.
v_proc_clk   src_proc_clk   0 0
v_proc_en    src_proc_en    0 0
v_proc_we    src_proc_we    0 0
v_proc_addr0 src_proc_addr0 0 0
v_proc_addr1 src_proc_addr1 0 0
v_proc_addr2 src_proc_addr2 0 0
v_proc_addr3 src_proc_addr3 0 0
v_proc_din0  src_proc_din0  0 0
v_proc_din1  src_proc_din1  0 0
v_proc_din2  src_proc_din2  0 0
v_proc_din3  src_proc_din3  0 0
v_proc_din4  src_proc_din4  0 0
v_proc_din5  src_proc_din5  0 0
v_proc_din6  src_proc_din6  0 0
v_proc_din7  src_proc_din7  0 0
v_proc_din8  src_proc_din8  0 0
v_proc_din9  src_proc_din9  0 0
v_proc_din10 src_proc_din10 0 0
v_proc_din11 src_proc_din11 0 0
v_dp_clk     src_dp_clk     0 0
v_dp_addr0   src_dp_addr0   0 0
v_dp_addr1   src_dp_addr1   0 0
v_dp_addr2   src_dp_addr2   0 0
v_dp_addr3   src_dp_addr3   0 0

* -----------------------------------------------------------------------------
* Blocks of the macro, one column of twelve
* -----------------------------------------------------------------------------
* Each block draws from vdd through its own 0 V source.
vcontrol_proc vdd vdd_control_proc 0
vdecoder_proc vdd vdd_decoder_proc 0
vcontrol_dp   vdd vdd_control_dp   0
vdecoder_dp   vdd vdd_decoder_dp   0
vreplica      vdd vdd_replica      0
vcolumn       vdd vdd_column       0

xcontrol_proc proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd_control_proc 0 alyra_control_proc
xdecoder_proc paddr0 paddr1 paddr2 paddr3 penable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_decoder_proc 0 alyra_decoder_proc
xcontrol_dp dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture
+ vdd_control_dp 0 alyra_control_dp
xdecoder_dp daddr0 daddr1 daddr2 daddr3 denable
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd_decoder_dp 0 alyra_decoder_dp
xreplica_row denable rwl_replica vdd_replica 0 alyra_replica_row
xreplica_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd_replica 0 alyra_replica_column
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din0 write read capture proc_dout dp_dout vdd_column 0 alyra_column

* output loads, as in the macro benches
xout_proc_dout load_proc_dout proc_dout vbench 0 sg13g2_buf_1
cout_proc_dout proc_dout 0 10f
xout_dp_dout   load_dp_dout   dp_dout   vbench 0 sg13g2_buf_1
cout_dp_dout   dp_dout   0 10f

* -----------------------------------------------------------------------------
* Cell arrays, as the leakage row counts them
* -----------------------------------------------------------------------------
* Sixteen cells holding 1 and sixteen holding 0, each written through its own
* access gates at 1 ns, with the cell supply and the three bitlines on their
* own sources.
vwl   wl_src  0 pwl(0 0 1.2n 0 1.3n {vdd} 3.3n {vdd} 3.4n 0)
vrwl  rwl_src 0 0
xbwl  array_wl  wl_src  vbench 0 sg13g2_buf_1
xbrwl array_rwl rwl_src vbench 0 sg13g2_buf_1

vcell_one vdd_one 0 {vdd}
vbl_one   bl_one  0 {vdd}
vblb_one  blb_one 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.9n 0 4n {vdd})
vrbl_one  rbl_one 0 {vdd}
xone0  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone1  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone2  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone3  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone4  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone5  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone6  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone7  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone8  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone9  array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone10 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone11 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone12 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone13 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone14 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone15 array_wl array_rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell

vcell_zero vdd_zero 0 {vdd}
vbl_zero   bl_zero  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.9n 0 4n {vdd})
vblb_zero  blb_zero 0 {vdd}
vrbl_zero  rbl_zero 0 {vdd}
xzero0  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero1  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero2  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero3  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero4  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero5  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero6  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero7  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero8  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero9  array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero10 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero11 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero12 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero13 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero14 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero15 array_wl array_rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* Currents are averaged from 210 to 230 ns, as in the standby and leakage
* benches.
.save v(vdd) i(vcontrol_proc) i(vdecoder_proc) i(vcontrol_dp) i(vdecoder_dp) i(vreplica) i(vcolumn)
+ i(vcell_one) i(vbl_one) i(vblb_one) i(vrbl_one) i(vcell_zero) i(vbl_zero) i(vblb_zero) i(vrbl_zero)
+ v(xone0.q) v(xone1.q) v(xone2.q) v(xone3.q) v(xone4.q) v(xone5.q) v(xone6.q) v(xone7.q)
+ v(xone8.q) v(xone9.q) v(xone10.q) v(xone11.q) v(xone12.q) v(xone13.q) v(xone14.q) v(xone15.q)
+ v(xzero0.q) v(xzero1.q) v(xzero2.q) v(xzero3.q) v(xzero4.q) v(xzero5.q) v(xzero6.q) v(xzero7.q)
+ v(xzero8.q) v(xzero9.q) v(xzero10.q) v(xzero11.q) v(xzero12.q) v(xzero13.q) v(xzero14.q) v(xzero15.q)
.tran 1n 230n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) i(vcontrol_proc) i(vdecoder_proc) i(vcontrol_dp) i(vdecoder_dp) i(vreplica) i(vcolumn)
+ i(vcell_one) i(vbl_one) i(vblb_one) i(vrbl_one) i(vcell_zero) i(vbl_zero) i(vblb_zero) i(vrbl_zero)
+ v(xone0.q) v(xone1.q) v(xone2.q) v(xone3.q) v(xone4.q) v(xone5.q) v(xone6.q) v(xone7.q)
+ v(xone8.q) v(xone9.q) v(xone10.q) v(xone11.q) v(xone12.q) v(xone13.q) v(xone14.q) v(xone15.q)
+ v(xzero0.q) v(xzero1.q) v(xzero2.q) v(xzero3.q) v(xzero4.q) v(xzero5.q) v(xzero6.q) v(xzero7.q)
+ v(xzero8.q) v(xzero9.q) v(xzero10.q) v(xzero11.q) v(xzero12.q) v(xzero13.q) v(xzero14.q) v(xzero15.q)
.endc
.end
