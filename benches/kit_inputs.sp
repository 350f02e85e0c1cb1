* kit_inputs.sp    inputs launched by kit registers on the port clocks
.include $ROOT/benches/lib/macro_options.sp
* Function only, so the pattern's reltol
.option reltol=4e-3
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/kit_inputs_stimulus.sp
.include $ROOT/spice/alyra.spice
.include $ROOT/benches/lib/ramp_breakpoints.sp

* kit registers on the bench supply
* Each register feeds the harness's input buffer and is clocked by its port's clock
* pin, so its input moves right after the edge that samples it, as a user's logic
* would. The registers hold 0 until the reset ends, which makes the first cycle idle.
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd})
xreg_proc_en     src_proc_en     held_proc_en     proc_clk stim_proc_en     reset vbench 0 sg13g2_dfrbp_1
xreg_proc_we     src_proc_we     held_proc_we     proc_clk stim_proc_we     reset vbench 0 sg13g2_dfrbp_1
xreg_proc_addr0  src_proc_addr0  held_proc_addr0  proc_clk stim_proc_addr0  reset vbench 0 sg13g2_dfrbp_1
xreg_proc_addr1  src_proc_addr1  held_proc_addr1  proc_clk stim_proc_addr1  reset vbench 0 sg13g2_dfrbp_1
xreg_proc_addr2  src_proc_addr2  held_proc_addr2  proc_clk stim_proc_addr2  reset vbench 0 sg13g2_dfrbp_1
xreg_proc_addr3  src_proc_addr3  held_proc_addr3  proc_clk stim_proc_addr3  reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din0   src_proc_din0   held_proc_din0   proc_clk stim_proc_din0   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din1   src_proc_din1   held_proc_din1   proc_clk stim_proc_din1   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din2   src_proc_din2   held_proc_din2   proc_clk stim_proc_din2   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din3   src_proc_din3   held_proc_din3   proc_clk stim_proc_din3   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din4   src_proc_din4   held_proc_din4   proc_clk stim_proc_din4   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din5   src_proc_din5   held_proc_din5   proc_clk stim_proc_din5   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din6   src_proc_din6   held_proc_din6   proc_clk stim_proc_din6   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din7   src_proc_din7   held_proc_din7   proc_clk stim_proc_din7   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din8   src_proc_din8   held_proc_din8   proc_clk stim_proc_din8   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din9   src_proc_din9   held_proc_din9   proc_clk stim_proc_din9   reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din10  src_proc_din10  held_proc_din10  proc_clk stim_proc_din10  reset vbench 0 sg13g2_dfrbp_1
xreg_proc_din11  src_proc_din11  held_proc_din11  proc_clk stim_proc_din11  reset vbench 0 sg13g2_dfrbp_1
xreg_dp_addr0    src_dp_addr0    held_dp_addr0    dp_clk   stim_dp_addr0    reset vbench 0 sg13g2_dfrbp_1
xreg_dp_addr1    src_dp_addr1    held_dp_addr1    dp_clk   stim_dp_addr1    reset vbench 0 sg13g2_dfrbp_1
xreg_dp_addr2    src_dp_addr2    held_dp_addr2    dp_clk   stim_dp_addr2    reset vbench 0 sg13g2_dfrbp_1
xreg_dp_addr3    src_dp_addr3    held_dp_addr3    dp_clk   stim_dp_addr3    reset vbench 0 sg13g2_dfrbp_1

.save v(vdd) v(proc_clk) v(dp_clk) v(proc_en) v(proc_we) v(proc_addr0) v(proc_addr1) v(proc_addr2)
+ v(proc_addr3) v(proc_din0) v(proc_din1) v(proc_din2) v(proc_din3) v(proc_din4) v(proc_din5)
+ v(proc_din6) v(proc_din7) v(proc_din8) v(proc_din9) v(proc_din10) v(proc_din11) v(dp_addr0)
+ v(dp_addr1) v(dp_addr2) v(dp_addr3) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3)
+ v(proc_dout4) v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9)
+ v(proc_dout10) v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4)
+ v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.tran 100p {run_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_clk) v(dp_clk) v(proc_en) v(proc_we) v(proc_addr0) v(proc_addr1)
+ v(proc_addr2) v(proc_addr3) v(proc_din0) v(proc_din1) v(proc_din2) v(proc_din3) v(proc_din4)
+ v(proc_din5) v(proc_din6) v(proc_din7) v(proc_din8) v(proc_din9) v(proc_din10) v(proc_din11)
+ v(dp_addr0) v(dp_addr1) v(dp_addr2) v(dp_addr3) v(proc_dout0) v(proc_dout1) v(proc_dout2)
+ v(proc_dout3) v(proc_dout4) v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9)
+ v(proc_dout10) v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4)
+ v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.endc
.end
