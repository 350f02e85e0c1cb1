* =============================================================================
* periphery.sp    both ports' control, row decoders and replica
* =============================================================================

.include $ROOT/spice/alyra_decoder_proc.spice
.include $ROOT/spice/alyra_decoder_dp.spice
.include $ROOT/spice/alyra_control_proc.spice
.include $ROOT/spice/alyra_control_dp.spice
.include $ROOT/spice/alyra_wires.spice

.subckt alyra_periphery proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b write read capture
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd vss

* processor port
xcontrol_proc proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd vss alyra_control_proc
xdecoder_proc paddr0 paddr1 paddr2 paddr3 penable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss alyra_decoder_proc

* datapath port
xcontrol_dp dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture
+ vdd vss alyra_control_dp
xdecoder_dp daddr0 daddr1 daddr2 daddr3 denable
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss alyra_decoder_dp
xreplica_row denable rwl_replica vdd vss alyra_replica_row
xreplica_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd vss alyra_replica_column

* estimated routes between the control blocks and the core
xwires_proc paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 vss alyra_wires_proc
xwires_dp daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done vss alyra_wires_dp
.ends alyra_periphery
