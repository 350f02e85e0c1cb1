* =============================================================================
* alyra.spice    ALYRA 16 x 12 dual-port register file
* =============================================================================

.include alyra_array.spice
.include alyra_control_proc.spice
.include alyra_control_dp.spice
.include alyra_wires.spice

.subckt alyra proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ proc_dout0 proc_dout1 proc_dout2 proc_dout3 proc_dout4 proc_dout5 proc_dout6 proc_dout7 proc_dout8 proc_dout9 proc_dout10 proc_dout11
+ dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3
+ dp_dout0 dp_dout1 dp_dout2 dp_dout3 dp_dout4 dp_dout5 dp_dout6 dp_dout7 dp_dout8 dp_dout9 dp_dout10 dp_dout11
+ vdd vss

* processor port
xcontrol_proc proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd vss alyra_control_proc

* datapath port
xcontrol_dp dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture
+ vdd vss alyra_control_dp

* estimated routes between the control blocks and the core
xwires_proc paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 vss alyra_wires_proc
xwires_dp daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done vss alyra_wires_dp

* array core
xcore paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ proc_dout0 proc_dout1 proc_dout2 proc_dout3 proc_dout4 proc_dout5 proc_dout6 proc_dout7 proc_dout8 proc_dout9 proc_dout10 proc_dout11
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done
+ dp_dout0 dp_dout1 dp_dout2 dp_dout3 dp_dout4 dp_dout5 dp_dout6 dp_dout7 dp_dout8 dp_dout9 dp_dout10 dp_dout11
+ vdd vss alyra_array
.ends alyra
