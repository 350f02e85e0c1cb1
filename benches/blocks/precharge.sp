* precharge.sp    bitline recovery after a full discharge
.include $ROOT/benches/lib/bench_supply.sp

* drive
vbench  vbench  0 {vdd}
vpre    pre_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbpp    pre_p_b pre_src vbench 0 sg13g2_buf_1
xbpd    pre_d_b pre_src vbench 0 sg13g2_buf_1
vdd     vdd 0 {vdd}

* precharge under test
xdut    pre_p_b pre_d_b bl blb rbl vdd alyra_precharge

* bl and blb, 16 access drains each, wire, write driver and sense
xbl1    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl2    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl3    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl4    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl5    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl6    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl7    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl8    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl9    bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl10   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl11   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl12   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl13   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl14   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl15   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbl16   bl 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb1   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb2   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb3   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb4   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb5   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb6   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb7   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb8   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb9   blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb10  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb11  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb12  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb13  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb14  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb15  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xblb16  blb 0 0 0 sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
cbl     bl  0 8.5f
cblb    blb 0 8.5f
xwrite  0 0 bl blb vdd 0 alyra_write_driver
xproc   bl blb 0 proc_dout vdd 0 alyra_sense_proc

* rbl, 16 read-stack drains, wire and sense
xrbl1   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl2   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl3   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl4   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl5   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl6   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl7   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl8   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl9   rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl10  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl11  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl12  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl13  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl14  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl15  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrbl16  rbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
crbl    rbl 0 8.5f
xdp     rbl 0 dp_dout vdd 0 alyra_sense_dp

* outputs
xbproc  proc_out proc_dout vbench 0 sg13g2_buf_1
cproc   proc_dout 0 10f
xbdp    dp_out dp_dout vbench 0 sg13g2_buf_1
cdp     dp_dout 0 10f

* bl and rbl fully discharged, blb high
.ic v(bl)=0 v(blb)={vdd} v(rbl)=0

.tran 10p 4n
* release to vdd - 10 mV
.meas tran bl_start find v(bl) at=1n
.meas tran blb_min  min v(blb) from=1n to=4n
.meas tran bl_at    trig v(pre_p_b) val={vdd/2} fall=1 targ v(bl)  val={vdd-0.01} rise=1
.meas tran blb_at   trig v(pre_p_b) val={vdd/2} fall=1 targ v(blb) val={vdd-0.01} rise=1
.meas tran rbl_at   trig v(pre_d_b) val={vdd/2} fall=1 targ v(rbl) val={vdd-0.01} rise=1
.meas tran bl_recovery_ns  param='max(bl_at, blb_at)*1e9'
.meas tran rbl_recovery_ns param='rbl_at*1e9'
.end
