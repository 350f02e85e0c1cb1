* sense_proc.sp    processor read set, reset and hold
.include $ROOT/benches/lib/bench_supply.sp

* drive, one 5 ns cycle per step
vbench  vbench    0 {vdd}
vpre    pre_src   0 pulse(0 {vdd} 0.5n 100p 100p 2.9n 5n)
vzero   zero_src  0 pwl(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 31n 0 31.1n {vdd} 33n {vdd} 33.1n 0)
vone    one_src   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 23n {vdd} 23.1n 0)
vread   read_src  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 22n 0 22.1n {vdd} 23n {vdd} 23.1n 0 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 33n {vdd} 33.1n 0)
xbpre   pre_p_b   pre_src  vbench 0 sg13g2_buf_1
xbzero  wl_zero   zero_src vbench 0 sg13g2_buf_1
xbone   wl_one    one_src  vbench 0 sg13g2_buf_1
xbread  read      read_src vbench 0 sg13g2_buf_1
vdd     vdd 0 {vdd}

* sense under test
xdut    bl blb read proc_dout vdd 0 alyra_sense_proc
xbout   proc_out proc_dout vbench 0 sg13g2_buf_1
cout    proc_dout 0 10f

* column, with a cell holding 0 on bl and one holding 1 on blb, sized as alyra_cell
xpre    pre_p_b vdd bl blb rbl vdd alyra_precharge
xwrite  0 0 bl blb vdd 0 alyra_write_driver
crbl    rbl 0 8.5f
xzero   bl wl_zero zero_q 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xzerod  zero_q vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xone    blb wl_one one_qb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xoned   one_qb vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbl1    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl2    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl3    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl4    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl5    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl6    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl7    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl8    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl9    bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl10   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl11   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl12   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl13   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl14   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbl15   bl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb1   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb2   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb3   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb4   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb5   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb6   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb7   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb8   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb9   blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb10  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb11  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb12  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb13  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb14  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xblb15  blb 0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
cbl     bl  0 8.5f
cblb    blb 0 8.5f

* power up at proc_dout = 0, so the first read shows a set
.ic v(xdut.state_b)={vdd} v(xdut.state)=0

.tran 10p 35n
* set and reset, bitline falling in an open read
.meas tran set_delay        trig v(blb)  val={vdd/2} fall=1 td=0.5n  targ v(proc_dout) val={vdd/2} rise=1 td=0.5n
.meas tran reset_delay      trig v(bl)   val={vdd/2} fall=1 td=10.5n targ v(proc_dout) val={vdd/2} fall=1 td=10.5n

* set and reset, read opening on a low bitline
.meas tran read_set_delay   trig v(read) val={vdd/2} rise=1 td=20.5n targ v(proc_dout) val={vdd/2} rise=1 td=20.5n
.meas tran read_reset_delay trig v(read) val={vdd/2} rise=1 td=30.5n targ v(proc_dout) val={vdd/2} fall=1 td=30.5n

* delays in ns
.meas tran set_ns           param='set_delay*1e9'
.meas tran reset_ns         param='reset_delay*1e9'
.meas tran read_set_ns      param='read_set_delay*1e9'
.meas tran read_reset_ns    param='read_reset_delay*1e9'

* holds: write cycles with read low, and a read with both bitlines high
.meas tran hold_high_min    min v(proc_dout) from=5n  to=10n
.meas tran hold_low_max     max v(proc_dout) from=15n to=20n
.meas tran idle_read_min    min v(proc_dout) from=25n to=30n
.end
