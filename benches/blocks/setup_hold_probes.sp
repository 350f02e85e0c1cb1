* setup_hold_probes.sp    input registers on the recorded register clocks
.include $ROOT/benches/lib/bench_supply.sp
* the same shunt as setup_hold.sp
.option rshunt=1e10

* Written by alyra.setup_hold for each run: the pin offsets in ns (a pin moves
* that long after its clock edge), and the clocks of setup_hold.sp, its first
* period repeated for each edge.
.include offsets.spice
.include replay.spice

* clock edges in ns, the period as in setup_hold.sp
.param e1     = 1.2
.param period = 1.5
.param edges  = 5
.param end    = 8.8
.param ramp   = 0.05

* -----------------------------------------------------------------------------
* Probes
* -----------------------------------------------------------------------------
* Each pin moves offset after edges 1, 3, 4 and 5 (up, down, up, down) through a
* kit buffer, as the bench's input buffers drive the macro pins. It holds still
* over edge 2, so a register keeps as well as changes its level while the pin
* moves in either direction.

* datapath address: a register's data input
.subckt probe_data clock pin q reset vdd vbench offset=0
vsource  source 0 pwl(0 0 {(e1 + offset - ramp)*1e-9} 0 {(e1 + offset + ramp)*1e-9} {vdd}
+ {(e1 + 2*period + offset - ramp)*1e-9} {vdd} {(e1 + 2*period + offset + ramp)*1e-9} 0
+ {(e1 + 3*period + offset - ramp)*1e-9} 0 {(e1 + 3*period + offset + ramp)*1e-9} {vdd}
+ {(e1 + 4*period + offset - ramp)*1e-9} {vdd} {(e1 + 4*period + offset + ramp)*1e-9} 0)
xdriver  pin source vbench 0 sg13g2_buf_1
xregister q q_b clock pin reset vdd 0 sg13g2_dfrbp_1
.ends

* processor address and enable: a register's data input behind the input buffer
.subckt probe_buffered_data clock pin q reset vdd vbench offset=0
vsource  source 0 pwl(0 0 {(e1 + offset - ramp)*1e-9} 0 {(e1 + offset + ramp)*1e-9} {vdd}
+ {(e1 + 2*period + offset - ramp)*1e-9} {vdd} {(e1 + 2*period + offset + ramp)*1e-9} 0
+ {(e1 + 3*period + offset - ramp)*1e-9} 0 {(e1 + 3*period + offset + ramp)*1e-9} {vdd}
+ {(e1 + 4*period + offset - ramp)*1e-9} {vdd} {(e1 + 4*period + offset + ramp)*1e-9} 0)
xdriver  pin source vbench 0 sg13g2_buf_1
xdelay   pin_d pin vdd 0 sg13g2_buf_1
cwire    pin_d 0 0.9f
xregister q clock pin_d reset vdd 0 sg13g2_dfrbpq_1
.ends

* write data: a data register loading on every edge
.subckt probe_write_data clock pin q reset vdd vbench offset=0
vsource  source 0 pwl(0 0 {(e1 + offset - ramp)*1e-9} 0 {(e1 + offset + ramp)*1e-9} {vdd}
+ {(e1 + 2*period + offset - ramp)*1e-9} {vdd} {(e1 + 2*period + offset + ramp)*1e-9} 0
+ {(e1 + 3*period + offset - ramp)*1e-9} 0 {(e1 + 3*period + offset + ramp)*1e-9} {vdd}
+ {(e1 + 4*period + offset - ramp)*1e-9} {vdd} {(e1 + 4*period + offset + ramp)*1e-9} 0)
xdriver  pin source vbench 0 sg13g2_buf_1
xregister pin vdd clock q vdd 0 alyra_data_register
.ends

* write enable: behind the input buffer, its register, and through a buf_2 the load
* input of a data register
* The data register's d is its Q through an inverter, so it toggles where load is
* taken high and keeps its level where low. The capacitor stands for the load
* inputs of the other eleven data registers, about 1.3 fF each from their gate
* area, and the block's 31 fF estimate of their wire.
.subckt probe_write clock pin q scan reset vdd vbench offset=0
vsource  source 0 pwl(0 0 {(e1 + offset - ramp)*1e-9} 0 {(e1 + offset + ramp)*1e-9} {vdd}
+ {(e1 + 2*period + offset - ramp)*1e-9} {vdd} {(e1 + 2*period + offset + ramp)*1e-9} 0
+ {(e1 + 3*period + offset - ramp)*1e-9} 0 {(e1 + 3*period + offset + ramp)*1e-9} {vdd}
+ {(e1 + 4*period + offset - ramp)*1e-9} {vdd} {(e1 + 4*period + offset + ramp)*1e-9} 0)
xdriver  pin source vbench 0 sg13g2_buf_1
xdelay   pin_d pin vdd 0 sg13g2_buf_1
cwire    pin_d 0 1.8f
xregister q q_b clock pin_d reset vdd 0 sg13g2_dfrbp_1
xenable  scan_enable pin_d vdd 0 sg13g2_buf_2
xscan    scan_b scan_enable clock scan vdd 0 alyra_data_register
xinvert  scan_b scan vdd 0 sg13g2_inv_1
cenable  scan_enable 0 45f
.ends

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------

vbench  vbench 0 {vdd}
vdd     vdd    0 {vdd}
vreset  reset  0 pwl(0 0 0.3n 0 0.4n {vdd})

* The write-data registers have no reset, and the operating point can leave
* one between levels (seen at sf), so each starts low. A probe's first edge
* needs its register at a level before it.
.ic v(q_proc_din_setup)=0 v(q_proc_din_hold)=0 v(scan_proc_we_setup)=0 v(scan_proc_we_hold)=0

* one probe for the setup side and one for the hold side of each input class
xproc_addr_setup proc_ck pin_proc_addr_setup q_proc_addr_setup                       reset vdd vbench probe_buffered_data offset={proc_addr_setup}
xproc_addr_hold  proc_ck pin_proc_addr_hold  q_proc_addr_hold                        reset vdd vbench probe_buffered_data offset={proc_addr_hold}
xproc_din_setup  proc_ck pin_proc_din_setup  q_proc_din_setup                        reset vdd vbench probe_write_data offset={proc_din_setup}
xproc_din_hold   proc_ck pin_proc_din_hold   q_proc_din_hold                         reset vdd vbench probe_write_data offset={proc_din_hold}
xproc_we_setup   proc_ck pin_proc_we_setup   q_proc_we_setup   scan_proc_we_setup    reset vdd vbench probe_write     offset={proc_we_setup}
xproc_we_hold    proc_ck pin_proc_we_hold    q_proc_we_hold    scan_proc_we_hold     reset vdd vbench probe_write     offset={proc_we_hold}
xdp_addr_setup   dp_ck   pin_dp_addr_setup   q_dp_addr_setup                         reset vdd vbench probe_data      offset={dp_addr_setup}
xdp_addr_hold    dp_ck   pin_dp_addr_hold    q_dp_addr_hold                          reset vdd vbench probe_data      offset={dp_addr_hold}

.save v(vdd) v(proc_clk) v(dp_clk) v(pin_proc_addr_setup) v(q_proc_addr_setup)
+ v(pin_proc_addr_hold) v(q_proc_addr_hold) v(pin_proc_din_setup) v(q_proc_din_setup)
+ v(pin_proc_din_hold) v(q_proc_din_hold) v(pin_proc_we_setup) v(q_proc_we_setup)
+ v(scan_proc_we_setup) v(pin_proc_we_hold) v(q_proc_we_hold) v(scan_proc_we_hold)
+ v(pin_dp_addr_setup) v(q_dp_addr_setup) v(pin_dp_addr_hold) v(q_dp_addr_hold)
.tran 100p {end*1e-9}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_clk) v(dp_clk) v(pin_proc_addr_setup) v(q_proc_addr_setup)
+ v(pin_proc_addr_hold) v(q_proc_addr_hold) v(pin_proc_din_setup) v(q_proc_din_setup)
+ v(pin_proc_din_hold) v(q_proc_din_hold) v(pin_proc_we_setup) v(q_proc_we_setup)
+ v(scan_proc_we_setup) v(pin_proc_we_hold) v(q_proc_we_hold) v(scan_proc_we_hold)
+ v(pin_dp_addr_setup) v(q_dp_addr_setup) v(pin_dp_addr_hold) v(q_dp_addr_hold)
.endc
.end
