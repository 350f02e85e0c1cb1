* =============================================================================
* macro_harness.sp    ALYRA macro with bench drivers and loads
* =============================================================================

* supplies, the macro's ramped from 0 V
vdd    vdd    0 pwl(0 0 1n {vdd})
vbench vbench 0 {vdd}

* input buffers on the bench supply
xin_proc_clk    proc_clk    src_proc_clk    vbench 0 sg13g2_buf_1
xin_proc_en     proc_en     src_proc_en     vbench 0 sg13g2_buf_1
xin_proc_we     proc_we     src_proc_we     vbench 0 sg13g2_buf_1
xin_proc_addr0  proc_addr0  src_proc_addr0  vbench 0 sg13g2_buf_1
xin_proc_addr1  proc_addr1  src_proc_addr1  vbench 0 sg13g2_buf_1
xin_proc_addr2  proc_addr2  src_proc_addr2  vbench 0 sg13g2_buf_1
xin_proc_addr3  proc_addr3  src_proc_addr3  vbench 0 sg13g2_buf_1
xin_proc_din0   proc_din0   src_proc_din0   vbench 0 sg13g2_buf_1
xin_proc_din1   proc_din1   src_proc_din1   vbench 0 sg13g2_buf_1
xin_proc_din2   proc_din2   src_proc_din2   vbench 0 sg13g2_buf_1
xin_proc_din3   proc_din3   src_proc_din3   vbench 0 sg13g2_buf_1
xin_proc_din4   proc_din4   src_proc_din4   vbench 0 sg13g2_buf_1
xin_proc_din5   proc_din5   src_proc_din5   vbench 0 sg13g2_buf_1
xin_proc_din6   proc_din6   src_proc_din6   vbench 0 sg13g2_buf_1
xin_proc_din7   proc_din7   src_proc_din7   vbench 0 sg13g2_buf_1
xin_proc_din8   proc_din8   src_proc_din8   vbench 0 sg13g2_buf_1
xin_proc_din9   proc_din9   src_proc_din9   vbench 0 sg13g2_buf_1
xin_proc_din10  proc_din10  src_proc_din10  vbench 0 sg13g2_buf_1
xin_proc_din11  proc_din11  src_proc_din11  vbench 0 sg13g2_buf_1
xin_dp_clk      dp_clk      src_dp_clk      vbench 0 sg13g2_buf_1
xin_dp_addr0    dp_addr0    src_dp_addr0    vbench 0 sg13g2_buf_1
xin_dp_addr1    dp_addr1    src_dp_addr1    vbench 0 sg13g2_buf_1
xin_dp_addr2    dp_addr2    src_dp_addr2    vbench 0 sg13g2_buf_1
xin_dp_addr3    dp_addr3    src_dp_addr3    vbench 0 sg13g2_buf_1

* output loads: a kit buffer and 10 fF
xout_proc_dout0  load_proc_dout0  proc_dout0  vbench 0 sg13g2_buf_1
cout_proc_dout0  proc_dout0  0 10f
xout_proc_dout1  load_proc_dout1  proc_dout1  vbench 0 sg13g2_buf_1
cout_proc_dout1  proc_dout1  0 10f
xout_proc_dout2  load_proc_dout2  proc_dout2  vbench 0 sg13g2_buf_1
cout_proc_dout2  proc_dout2  0 10f
xout_proc_dout3  load_proc_dout3  proc_dout3  vbench 0 sg13g2_buf_1
cout_proc_dout3  proc_dout3  0 10f
xout_proc_dout4  load_proc_dout4  proc_dout4  vbench 0 sg13g2_buf_1
cout_proc_dout4  proc_dout4  0 10f
xout_proc_dout5  load_proc_dout5  proc_dout5  vbench 0 sg13g2_buf_1
cout_proc_dout5  proc_dout5  0 10f
xout_proc_dout6  load_proc_dout6  proc_dout6  vbench 0 sg13g2_buf_1
cout_proc_dout6  proc_dout6  0 10f
xout_proc_dout7  load_proc_dout7  proc_dout7  vbench 0 sg13g2_buf_1
cout_proc_dout7  proc_dout7  0 10f
xout_proc_dout8  load_proc_dout8  proc_dout8  vbench 0 sg13g2_buf_1
cout_proc_dout8  proc_dout8  0 10f
xout_proc_dout9  load_proc_dout9  proc_dout9  vbench 0 sg13g2_buf_1
cout_proc_dout9  proc_dout9  0 10f
xout_proc_dout10 load_proc_dout10 proc_dout10 vbench 0 sg13g2_buf_1
cout_proc_dout10 proc_dout10 0 10f
xout_proc_dout11 load_proc_dout11 proc_dout11 vbench 0 sg13g2_buf_1
cout_proc_dout11 proc_dout11 0 10f
xout_dp_dout0    load_dp_dout0    dp_dout0    vbench 0 sg13g2_buf_1
cout_dp_dout0    dp_dout0    0 10f
xout_dp_dout1    load_dp_dout1    dp_dout1    vbench 0 sg13g2_buf_1
cout_dp_dout1    dp_dout1    0 10f
xout_dp_dout2    load_dp_dout2    dp_dout2    vbench 0 sg13g2_buf_1
cout_dp_dout2    dp_dout2    0 10f
xout_dp_dout3    load_dp_dout3    dp_dout3    vbench 0 sg13g2_buf_1
cout_dp_dout3    dp_dout3    0 10f
xout_dp_dout4    load_dp_dout4    dp_dout4    vbench 0 sg13g2_buf_1
cout_dp_dout4    dp_dout4    0 10f
xout_dp_dout5    load_dp_dout5    dp_dout5    vbench 0 sg13g2_buf_1
cout_dp_dout5    dp_dout5    0 10f
xout_dp_dout6    load_dp_dout6    dp_dout6    vbench 0 sg13g2_buf_1
cout_dp_dout6    dp_dout6    0 10f
xout_dp_dout7    load_dp_dout7    dp_dout7    vbench 0 sg13g2_buf_1
cout_dp_dout7    dp_dout7    0 10f
xout_dp_dout8    load_dp_dout8    dp_dout8    vbench 0 sg13g2_buf_1
cout_dp_dout8    dp_dout8    0 10f
xout_dp_dout9    load_dp_dout9    dp_dout9    vbench 0 sg13g2_buf_1
cout_dp_dout9    dp_dout9    0 10f
xout_dp_dout10   load_dp_dout10   dp_dout10   vbench 0 sg13g2_buf_1
cout_dp_dout10   dp_dout10   0 10f
xout_dp_dout11   load_dp_dout11   dp_dout11   vbench 0 sg13g2_buf_1
cout_dp_dout11   dp_dout11   0 10f

* macro
xdut proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ proc_dout0 proc_dout1 proc_dout2 proc_dout3 proc_dout4 proc_dout5 proc_dout6 proc_dout7 proc_dout8 proc_dout9 proc_dout10 proc_dout11
+ dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3
+ dp_dout0 dp_dout1 dp_dout2 dp_dout3 dp_dout4 dp_dout5 dp_dout6 dp_dout7 dp_dout8 dp_dout9 dp_dout10 dp_dout11
+ vdd 0 alyra
