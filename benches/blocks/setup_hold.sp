* setup_hold.sp    register clocks of both control blocks, and the launch
.include $ROOT/benches/lib/bench_supply.sp
* The PSP devices add no gmin, so stack nodes left floating at -40 C stall the
* operating point. A 10 Gohm shunt on every node settles it; with both blocks in one
* deck, 1 Tohm failed at sf.
.option rshunt=1e10
.include $ROOT/spice/alyra_control_proc.spice
.include $ROOT/spice/alyra_control_dp.spice

* clock edges in ns; setup_hold_probes.sp repeats the period from e1
.param e1     = 0.9
.param period = 1.5
.param high   = 0.5
.param end    = 3.0
.param ramp   = 0.05

* clocks, and inputs that change between the edges
* Every node starts at 0 V and the supplies ramp up, because the operating point of
* both blocks took 86 s of source stepping.
vbench     vbench       0 pwl(0 0 0.2n {vdd})
vdd        vdd          0 pwl(0 0 0.2n {vdd})
vreset     reset        0 pwl(0 0 0.3n 0 0.4n {vdd})
vclock     clock_src    0 pulse(0 {vdd} {(e1 - ramp)*1e-9} {2*ramp*1e-9} {2*ramp*1e-9} {(high - 2*ramp)*1e-9} {period*1e-9})
vinputs    inputs_src   0 pwl(0 0 {(e1 + period/2 - ramp)*1e-9} 0 {(e1 + period/2 + ramp)*1e-9} {vdd})
xin_proc_clk proc_clk   clock_src  vbench 0 sg13g2_buf_1
xin_dp_clk   dp_clk     clock_src  vbench 0 sg13g2_buf_1
xin_inputs   inputs     inputs_src vbench 0 sg13g2_buf_4

* both control blocks, outputs loaded as by the decoders and columns
xproc proc_clk inputs inputs inputs inputs inputs inputs
+ inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs inputs
+ addr0 addr1 addr2 addr3 enable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd 0 alyra_control_proc
xdp dp_clk inputs inputs inputs inputs done daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture
+ vdd 0 alyra_control_dp
xreplica_row denable rwl_replica vdd 0 alyra_replica_row
xreplica_column 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_replica pre_d_b done vdd 0 alyra_replica_column
caddr0   addr0   0 5f
caddr1   addr1   0 5f
caddr2   addr2   0 5f
caddr3   addr3   0 5f
cenable  enable  0 30f
cwrite   write   0 40f
cread    read    0 26f
cpre_p   pre_p_b 0 26f
cdaddr0  daddr0  0 5f
cdaddr1  daddr1  0 5f
cdaddr2  daddr2  0 5f
cdaddr3  daddr3  0 5f
cdenable denable 0 30f
ccapture capture 0 26f
cpre_d   pre_d_b 0 12f

* kit registers launching on each port clock
* Each toggles from its reset state, so it rises at the first edge and falls at the
* second, through a kit buffer into a register input as the bench's input buffers do.
xlaunch_proc launch_proc_q launch_proc_b proc_clk launch_proc_b reset vbench 0 sg13g2_dfrbp_1
xlaunch_dp   launch_dp_q   launch_dp_b   dp_clk   launch_dp_b   reset vbench 0 sg13g2_dfrbp_1
xout_proc    launch_proc   launch_proc_q vbench 0 sg13g2_buf_1
xout_dp      launch_dp     launch_dp_q   vbench 0 sg13g2_buf_1
xload_proc   load_proc     load_proc_b   0        launch_proc reset vdd 0 sg13g2_dfrbp_1
xload_dp     load_dp       load_dp_b     0        launch_dp   reset vdd 0 sg13g2_dfrbp_1

.save v(vdd) v(proc_clk) v(dp_clk) v(xproc.clk) v(xdp.clk) v(launch_proc) v(launch_dp)
.tran 50p {end*1e-9} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_clk) v(dp_clk) v(xproc.clk) v(xdp.clk) v(launch_proc) v(launch_dp)
.endc
.end
