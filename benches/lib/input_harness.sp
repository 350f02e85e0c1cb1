* =============================================================================
* input_harness.sp    macro supplies and kit input buffers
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
