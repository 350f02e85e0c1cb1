* wordline_driver.sp    word-line driver delay with cell loads
.include $ROOT/benches/lib/bench_supply.sp

* drive
vbench  vbench 0 {vdd}
venable enable_src 0 pulse(0 {vdd} 0.5n 100p 100p 2n 5n)
xbhigh  high   vbench     vbench 0 sg13g2_buf_1
xben    enable enable_src vbench 0 sg13g2_buf_1

* drivers
vdd vdd 0 {vdd}
xwl  high high enable wl  vdd 0 alyra_wordline_driver
xrwl high high enable rwl vdd 0 alyra_wordline_driver

* wl load, 24 access gates, half on a cell node at 0 V
xa0  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9  vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10 vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11 vdd wl 0   0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa16 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa17 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa18 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa19 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa20 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa21 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa22 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa23 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl  wl 0 7.8f

* rwl load, 12 read stacks with q high
xr0  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr4  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr5  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr6  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr7  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr8  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr9  vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr10 vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr11 vdd rwl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
crwl rwl 0 7.8f

.tran 10p 4n
.meas tran t_wl_rise  trig v(enable) val={vdd/2} rise=1 targ v(wl)  val={0.9*vdd} rise=1
.meas tran t_wl_fall  trig v(enable) val={vdd/2} fall=1 targ v(wl)  val={0.1*vdd} fall=1
.meas tran t_rwl_rise trig v(enable) val={vdd/2} rise=1 targ v(rwl) val={0.9*vdd} rise=1
.meas tran t_rwl_fall trig v(enable) val={vdd/2} fall=1 targ v(rwl) val={0.1*vdd} fall=1
.meas tran wl_rise_ns  param='t_wl_rise*1e9'
.meas tran wl_fall_ns  param='t_wl_fall*1e9'
.meas tran rwl_rise_ns param='t_rwl_rise*1e9'
.meas tran rwl_fall_ns param='t_rwl_fall*1e9'
.end
