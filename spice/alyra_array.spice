* =============================================================================
* alyra_array.spice    drawn array core, as placed
* =============================================================================

.include alyra_decoder_proc.spice
.include alyra_decoder_dp.spice
.include alyra_column.spice
.include alyra_replica_row.spice
.include alyra_replica_column.spice

.subckt alyra_array paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ proc_dout0 proc_dout1 proc_dout2 proc_dout3 proc_dout4 proc_dout5 proc_dout6 proc_dout7 proc_dout8 proc_dout9 proc_dout10 proc_dout11
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done
+ dp_dout0 dp_dout1 dp_dout2 dp_dout3 dp_dout4 dp_dout5 dp_dout6 dp_dout7 dp_dout8 dp_dout9 dp_dout10 dp_dout11
+ vdd vss

* word-line driver stacks
xdecoder_proc paddr0 paddr1 paddr2 paddr3 penable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss alyra_decoder_proc
xdecoder_dp daddr0 daddr1 daddr2 daddr3 denable
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss alyra_decoder_dp

* replica
xreplica_row denable rwl_replica vdd vss alyra_replica_row
xreplica_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd vss alyra_replica_column

* columns
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din0 write read capture proc_dout0 dp_dout0 vdd vss alyra_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din1 write read capture proc_dout1 dp_dout1 vdd vss alyra_column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din2 write read capture proc_dout2 dp_dout2 vdd vss alyra_column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din3 write read capture proc_dout3 dp_dout3 vdd vss alyra_column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din4 write read capture proc_dout4 dp_dout4 vdd vss alyra_column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din5 write read capture proc_dout5 dp_dout5 vdd vss alyra_column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din6 write read capture proc_dout6 dp_dout6 vdd vss alyra_column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din7 write read capture proc_dout7 dp_dout7 vdd vss alyra_column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din8 write read capture proc_dout8 dp_dout8 vdd vss alyra_column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din9 write read capture proc_dout9 dp_dout9 vdd vss alyra_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din10 write read capture proc_dout10 dp_dout10 vdd vss alyra_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din11 write read capture proc_dout11 dp_dout11 vdd vss alyra_column

.ends alyra_array
