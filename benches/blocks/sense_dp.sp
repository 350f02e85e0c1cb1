* sense_dp.sp    datapath capture of both values and the opaque latch
.include $ROOT/benches/lib/bench_supply.sp

* drive, one 5 ns cycle per read: 1, 0, 1, 1
vbench  vbench      0 {vdd}
vpre    pre_src     0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 5n)
vcap    capture_src 0 pulse(0 {vdd} 2n 100p 100p 300p 5n)
vone    one_src     0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 11n 0 11.1n {vdd} 12.5n {vdd} 12.6n 0 16n 0 16.1n {vdd} 17.5n {vdd} 17.6n 0)
vzero   zero_src    0 pwl(0 0 6n 0 6.1n {vdd} 7.5n {vdd} 7.6n 0)
xbpre   pre_d_b     pre_src     vbench 0 sg13g2_buf_1
xbcap   capture     capture_src vbench 0 sg13g2_buf_1
xbone   rwl_one     one_src     vbench 0 sg13g2_buf_1
xbzero  rwl_zero    zero_src    vbench 0 sg13g2_buf_1
vdd     vdd 0 {vdd}

* sense under test
xdut    rbl capture dp_dout vdd 0 alyra_sense_dp
xbout   dp_out dp_dout vbench 0 sg13g2_buf_1
cout    dp_dout 0 10f

* capture to 11 more columns, 12 x 3.6 um of Metal3
xother1  vdd capture other_dout1 vdd 0 alyra_sense_dp
xother2  vdd capture other_dout2 vdd 0 alyra_sense_dp
xother3  vdd capture other_dout3 vdd 0 alyra_sense_dp
xother4  vdd capture other_dout4 vdd 0 alyra_sense_dp
xother5  vdd capture other_dout5 vdd 0 alyra_sense_dp
xother6  vdd capture other_dout6 vdd 0 alyra_sense_dp
xother7  vdd capture other_dout7 vdd 0 alyra_sense_dp
xother8  vdd capture other_dout8 vdd 0 alyra_sense_dp
xother9  vdd capture other_dout9 vdd 0 alyra_sense_dp
xother10 vdd capture other_dout10 vdd 0 alyra_sense_dp
xother11 vdd capture other_dout11 vdd 0 alyra_sense_dp
ccap    capture 0 7.8f

* rbl: precharge, a cell holding 1, a cell holding 0, 14 off drains, wire
xpre    vdd pre_d_b vdd vdd rbl vdd alyra_precharge
xonet   rbl rwl_one one_mid 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoneb   one_mid vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xzerot  rbl rwl_zero zero_mid 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xzerob  zero_mid 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
crbl    rbl 0 8.5f

* power up at dp_dout = 0, so the first capture shows a change
.ic v(xdut.store)={vdd}

.tran 10p 20n
* capture delays
.meas tran capture_one_delay  trig v(capture) val={vdd/2} rise=1 td=0.5n  targ v(dp_dout) val={vdd/2} rise=1 td=0.5n
.meas tran capture_zero_delay trig v(capture) val={vdd/2} rise=1 td=5.5n  targ v(dp_dout) val={vdd/2} fall=1 td=5.5n

* delays in ns
.meas tran capture_one_ns     param='capture_one_delay*1e9'
.meas tran capture_zero_ns    param='capture_zero_delay*1e9'

* opaque: rbl falls before capture, and precharge after it
.meas tran rbl_min_one        min v(rbl) from=1n to=2n
.meas tran early_max          max v(dp_dout) from=10.5n to=12n
.meas tran precharge_min      min v(dp_dout) from=3n to=5.5n
.meas tran precharge_max      max v(dp_dout) from=8n to=10.5n
.meas tran repeat_min         min v(dp_dout) from=13n to=20n
.end
