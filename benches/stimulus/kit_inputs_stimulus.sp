* =============================================================================
* kit_inputs_stimulus.sp    written by alyra.kit_inputs, do not edit
* =============================================================================

v_proc_en stim_proc_en 0 pwl(
+ 0.0000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_we stim_proc_we 0 pwl(
+ 0.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n {vdd} 45.1000n 0
+ 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_addr0 stim_proc_addr0 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0
+ 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_dp_addr0 stim_dp_addr0 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd})
v_proc_addr1 stim_proc_addr1 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd})
v_dp_addr1 stim_dp_addr1 0 pwl(
+ 0.0000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0)
v_proc_addr2 stim_proc_addr2 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 45.0000n {vdd} 45.1000n 0
+ 65.0000n 0 65.1000n {vdd})
v_dp_addr2 stim_dp_addr2 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0)
v_proc_addr3 stim_proc_addr3 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0)
v_dp_addr3 stim_dp_addr3 0 pwl(
+ 0.0000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0 55.0000n 0 55.1000n {vdd})
v_proc_din0 stim_proc_din0 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd})
v_proc_din1 stim_proc_din1 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd})
v_proc_din2 stim_proc_din2 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0
+ 45.0000n 0 45.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_din3 stim_proc_din3 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 45.0000n {vdd} 45.1000n 0
+ 65.0000n 0 65.1000n {vdd})
v_proc_din4 stim_proc_din4 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0
+ 45.0000n 0 45.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_din5 stim_proc_din5 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0)
v_proc_din6 stim_proc_din6 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 45.0000n {vdd} 45.1000n 0
+ 65.0000n 0 65.1000n {vdd})
v_proc_din7 stim_proc_din7 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_din8 stim_proc_din8 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd})
v_proc_din9 stim_proc_din9 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 45.0000n {vdd} 45.1000n 0
+ 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0)
v_proc_din10 stim_proc_din10 0 pwl(
+ 0.0000n 0 15.0000n 0 15.1000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0)
v_proc_din11 stim_proc_din11 0 pwl(
+ 0.0000n {vdd} 15.0000n {vdd} 15.1000n 0 25.0000n 0 25.1000n {vdd} 35.0000n {vdd} 35.1000n 0
+ 45.0000n 0 45.1000n {vdd} 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd})
v_proc_clk src_proc_clk 0 pulse(0 {vdd} 10.0000n 100p 100p 4.9000n 10.0000n)
v_dp_clk src_dp_clk 0 pulse(0 {vdd} 10.0000n 100p 100p 4.9000n 10.0000n)
.param run_end=91.0000n
