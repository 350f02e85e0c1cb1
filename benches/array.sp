* array.sp    extracted array core, writes and reads on both ports
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/stimulus/array_stimulus.sp

* -----------------------------------------------------------------------------
* Supplies and core
* -----------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
xdut paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ proc_dout0 proc_dout1 proc_dout2 proc_dout3 proc_dout4 proc_dout5 proc_dout6 proc_dout7 proc_dout8 proc_dout9 proc_dout10 proc_dout11
+ daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done
+ dp_dout0 dp_dout1 dp_dout2 dp_dout3 dp_dout4 dp_dout5 dp_dout6 dp_dout7 dp_dout8 dp_dout9 dp_dout10 dp_dout11
+ vdd 0 alyra_array

* -----------------------------------------------------------------------------
* Kit drivers on the bench supply, sized as in the control blocks
* -----------------------------------------------------------------------------

xbpaddr0    paddr0    src_paddr0    vbench 0 sg13g2_buf_1
xbpaddr1    paddr1    src_paddr1    vbench 0 sg13g2_buf_1
xbpaddr2    paddr2    src_paddr2    vbench 0 sg13g2_buf_1
xbpaddr3    paddr3    src_paddr3    vbench 0 sg13g2_buf_1
xbdaddr0    daddr0    src_daddr0    vbench 0 sg13g2_buf_1
xbdaddr1    daddr1    src_daddr1    vbench 0 sg13g2_buf_1
xbdaddr2    daddr2    src_daddr2    vbench 0 sg13g2_buf_1
xbdaddr3    daddr3    src_daddr3    vbench 0 sg13g2_buf_1
xbdin0      din0      src_din0      vbench 0 sg13g2_buf_2
xbdin1      din1      src_din1      vbench 0 sg13g2_buf_2
xbdin2      din2      src_din2      vbench 0 sg13g2_buf_2
xbdin3      din3      src_din3      vbench 0 sg13g2_buf_2
xbdin4      din4      src_din4      vbench 0 sg13g2_buf_2
xbdin5      din5      src_din5      vbench 0 sg13g2_buf_2
xbdin6      din6      src_din6      vbench 0 sg13g2_buf_2
xbdin7      din7      src_din7      vbench 0 sg13g2_buf_2
xbdin8      din8      src_din8      vbench 0 sg13g2_buf_2
xbdin9      din9      src_din9      vbench 0 sg13g2_buf_2
xbdin10     din10     src_din10     vbench 0 sg13g2_buf_2
xbdin11     din11     src_din11     vbench 0 sg13g2_buf_2
xbpenable   penable   src_penable   vbench 0 sg13g2_buf_4
xbwrite     write     src_write     vbench 0 sg13g2_buf_2
xbread      read      src_read      vbench 0 sg13g2_buf_2
xbpre_p_b   pre_p_b   src_pre_p_b   vbench 0 sg13g2_buf_2
xbdenable   denable   src_denable   vbench 0 sg13g2_buf_4
xbpre_d_b   pre_d_b   src_pre_d_b   vbench 0 sg13g2_buf_2
xbcapture   capture   src_capture   vbench 0 sg13g2_buf_4

* outputs and done: a kit buffer each
xlproc_dout0  load_proc_dout0  proc_dout0  vbench 0 sg13g2_buf_1
xlproc_dout1  load_proc_dout1  proc_dout1  vbench 0 sg13g2_buf_1
xlproc_dout2  load_proc_dout2  proc_dout2  vbench 0 sg13g2_buf_1
xlproc_dout3  load_proc_dout3  proc_dout3  vbench 0 sg13g2_buf_1
xlproc_dout4  load_proc_dout4  proc_dout4  vbench 0 sg13g2_buf_1
xlproc_dout5  load_proc_dout5  proc_dout5  vbench 0 sg13g2_buf_1
xlproc_dout6  load_proc_dout6  proc_dout6  vbench 0 sg13g2_buf_1
xlproc_dout7  load_proc_dout7  proc_dout7  vbench 0 sg13g2_buf_1
xlproc_dout8  load_proc_dout8  proc_dout8  vbench 0 sg13g2_buf_1
xlproc_dout9  load_proc_dout9  proc_dout9  vbench 0 sg13g2_buf_1
xlproc_dout10 load_proc_dout10 proc_dout10 vbench 0 sg13g2_buf_1
xlproc_dout11 load_proc_dout11 proc_dout11 vbench 0 sg13g2_buf_1
xldp_dout0    load_dp_dout0    dp_dout0    vbench 0 sg13g2_buf_1
xldp_dout1    load_dp_dout1    dp_dout1    vbench 0 sg13g2_buf_1
xldp_dout2    load_dp_dout2    dp_dout2    vbench 0 sg13g2_buf_1
xldp_dout3    load_dp_dout3    dp_dout3    vbench 0 sg13g2_buf_1
xldp_dout4    load_dp_dout4    dp_dout4    vbench 0 sg13g2_buf_1
xldp_dout5    load_dp_dout5    dp_dout5    vbench 0 sg13g2_buf_1
xldp_dout6    load_dp_dout6    dp_dout6    vbench 0 sg13g2_buf_1
xldp_dout7    load_dp_dout7    dp_dout7    vbench 0 sg13g2_buf_1
xldp_dout8    load_dp_dout8    dp_dout8    vbench 0 sg13g2_buf_1
xldp_dout9    load_dp_dout9    dp_dout9    vbench 0 sg13g2_buf_1
xldp_dout10   load_dp_dout10   dp_dout10   vbench 0 sg13g2_buf_1
xldp_dout11   load_dp_dout11   dp_dout11   vbench 0 sg13g2_buf_1
xldone        load_done        done        vbench 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.save v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4) v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10) v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.tran 100p {run_end}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.dat v(vdd) v(proc_dout0) v(proc_dout1) v(proc_dout2) v(proc_dout3) v(proc_dout4) v(proc_dout5) v(proc_dout6) v(proc_dout7) v(proc_dout8) v(proc_dout9) v(proc_dout10) v(proc_dout11) v(dp_dout0) v(dp_dout1) v(dp_dout2) v(dp_dout3) v(dp_dout4) v(dp_dout5) v(dp_dout6) v(dp_dout7) v(dp_dout8) v(dp_dout9) v(dp_dout10) v(dp_dout11)
.endc
.end
