* proc_timing.sp    processor write and read of a -4 sigma cell
.include $ROOT/benches/lib/bench_supply.sp
.option rshunt=1e12
.include $ROOT/spice/alyra_decoder_proc.spice
.include $ROOT/spice/alyra_column.spice
.include $ROOT/spice/alyra_control_proc.spice

* -----------------------------------------------------------------------------
* Threshold offsets, 4 sigma of each device
* -----------------------------------------------------------------------------
* Pelgrom scaling from 27 mV at 0.16 um by 0.13 um.
.param access_offset   = {4*0.027*sqrt(0.16*0.13/(0.15*0.13))}
.param pulldown_offset = {4*0.027*sqrt(0.16*0.13/(0.50*0.13))}
.param pullup_offset   = {4*0.027*sqrt(0.16*0.13/(0.15*0.50))}
.param sense_n_offset  = {4*0.027*sqrt(0.16*0.13/(0.15*0.13))}
.param sense_p_offset  = {4*0.027*sqrt(0.16*0.13/(0.30*0.13))}

* -----------------------------------------------------------------------------
* Processor port, cycles read row 0, write 0 to row 0, read row 1
* -----------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdd    vdd    0 {vdd}
vclk   clk_src  0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
ven    en_src   0 {vdd}
vwe    we_src   0 pwl(0 0 7.95n 0 8.05n {vdd} 17.95n {vdd} 18.05n 0)
vaddr0 addr0_src 0 pwl(0 0 17.95n 0 18.05n {vdd})
vlow   low_src  0 0
vdin   din_src  0 0
xbclk   proc_clk   clk_src   vbench 0 sg13g2_buf_1
xben    proc_en    en_src    vbench 0 sg13g2_buf_1
xbwe    proc_we    we_src    vbench 0 sg13g2_buf_1
xbaddr0 proc_addr0 addr0_src vbench 0 sg13g2_buf_1
xbaddr  proc_low   low_src   vbench 0 sg13g2_buf_1
xbdin   proc_din   din_src   vbench 0 sg13g2_buf_1

xcontrol proc_clk proc_en proc_we proc_addr0 proc_low proc_low proc_low
+ proc_din proc_din proc_din proc_din proc_din proc_din proc_din proc_din proc_din proc_din proc_din proc_din
+ addr0 addr1 addr2 addr3 enable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd 0 alyra_control_proc
xdecoder addr0 addr1 addr2 addr3 enable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 alyra_decoder_proc

* -----------------------------------------------------------------------------
* Column under test
* -----------------------------------------------------------------------------
* Its own word lines stay low, so only the bench's slow cells, hung on its
* bitlines, are read and written.
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_p_b vdd din0 write read 0 proc_dout dp_dout vdd 0 alyra_column
xbout proc_dout_load proc_dout vbench 0 sg13g2_buf_1
cout  proc_dout 0 10f

* slow write cell on wl0, starts at q = 1
* Every device is 4 sigma against the write: weak access gates and
* opposing pull-up, strong holding pull-down, weak helping devices.
vw_access_bl  wl0   w_gate_bl  {access_offset}
vw_access_blb wl0   w_gate_blb {access_offset}
vw_pullup_q   w_qb  w_gate_pu_q  {pullup_offset}
vw_pullup_qb  w_gate_pu_qb w_q {pullup_offset}
vw_pulldown_q w_qb  w_gate_pd_q  {pulldown_offset}
vw_pulldown_qb w_gate_pd_qb w_q {pulldown_offset}
xw_m5    xcol.bl w_gate_bl w_q 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xw_m6    xcol.blb w_gate_blb w_qb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xw_m1    w_q w_gate_pu_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xw_m3    w_qb w_gate_pu_qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xw_m2    w_q w_gate_pd_q 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_m4    w_qb w_gate_pd_qb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ic v(w_q)={vdd} v(w_qb)=0

* slow read cell on wl1, holds q = 0
* Weak access gate and pull-down discharge bl; qb is forced high.
vr_access_bl  wl1 r_gate_bl {access_offset}
vr_pulldown   vdd r_gate_pd {pulldown_offset}
xr_m5    xcol.bl r_gate_bl r_q 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr_m2    r_q r_gate_pd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr_m1    r_q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr_m6    xcol.blb wl1 vdd 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access gates of the other eleven cells on each word line
xwl0_gate0     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate1     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate2     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate3     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate4     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate5     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate6     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate7     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate8     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate9     0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate10    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate11    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate12    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate13    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate14    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate15    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate16    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate17    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate18    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate19    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate20    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl0_gate21    0 wl0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate0     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate1     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate2     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate3     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate4     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate5     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate6     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate7     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate8     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate9     0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate10    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate11    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate12    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate13    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate14    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate15    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate16    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate17    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate18    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate19    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate20    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwl1_gate21    0 wl1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cwl0 wl0 0 7.8f
cwl1 wl1 0 7.8f

* precharge, write and read gates of the other eleven columns
xpre_gate0     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate1     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate2     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate3     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate4     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate5     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate6     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate7     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate8     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate9     vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate10    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate11    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate12    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate13    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate14    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate15    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate16    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate17    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate18    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate19    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate20    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate21    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate22    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate23    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate24    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate25    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate26    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate27    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate28    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate29    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate30    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate31    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre_gate32    vdd pre_p_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwrite_gate0   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate1   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate2   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate3   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate4   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate5   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate6   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate7   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate8   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate9   0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate10  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate11  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate12  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate13  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate14  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate15  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate16  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate17  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate18  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate19  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate20  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwrite_gate21  0 write 0 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xread_gate0    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate1    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate2    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate3    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate4    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate5    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate6    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate7    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate8    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate9    0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate10   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate11   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate12   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate13   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate14   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate15   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate16   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate17   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate18   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate19   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate20   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xread_gate21   0 read 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* -----------------------------------------------------------------------------
* Sense trips, nominal and 4 sigma low
* -----------------------------------------------------------------------------
xtrip_p  trip_nominal trip_nominal vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrip_n  trip_nominal trip_nominal 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
vslow_p slow_gate_p trip_slow {sense_p_offset}
vslow_n slow_gate_n trip_slow {sense_n_offset}
xslow_p  trip_slow slow_gate_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslow_n  trip_slow slow_gate_n 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.tran 20p 33n

* -----------------------------------------------------------------------------
* Write of the slow cell against its word line
* -----------------------------------------------------------------------------
.meas tran write_flip_at when v(w_q)=v(w_qb) td=13n
.meas tran wl0_fall_at   when v(wl0)={vdd/2} fall=1 td=13n
.meas tran write_slack_ns param='(wl0_fall_at - write_flip_at)*1e9'
.meas tran write_q_after find v(w_q) at=22.5n
.meas tran write_done    param='write_q_after < 0.1*vdd'

* -----------------------------------------------------------------------------
* Read of the slow cell against the read window
* -----------------------------------------------------------------------------
.meas tran trip_nominal_v find v(trip_nominal) at=2n
.meas tran trip_slow_v    find v(trip_slow) at=2n
.meas tran bl_slow_at     when v(xcol.bl)=v(trip_slow) fall=1 td=23n
.meas tran bl_nominal_at  when v(xcol.bl)=v(trip_nominal) fall=1 td=23n
.meas tran dout_at        when v(proc_dout)={vdd/2} fall=1 td=23n
.meas tran read_fall_at   when v(read)={vdd/2} fall=1 td=23n
.meas tran latch_ns       param='(dout_at - bl_nominal_at)*1e9'
.meas tran read_slack_ns  param='(read_fall_at - bl_slow_at)*1e9 - latch_ns'
.end
