* predecoder.sp    predecoder delay with four driver loads a line
.include $ROOT/benches/lib/bench_supply.sp

* drive
vbench vbench 0 {vdd}
va0    a0_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
va1    a1_src 0 pulse(0 {vdd} 2.5n 100p 100p 3.9n 8n)
xba0   a0  a0_src vbench 0 sg13g2_buf_1
xba1   a1  a1_src vbench 0 sg13g2_buf_1
xblow  low 0      vbench 0 sg13g2_buf_1

* predecoder
vdd vdd 0 {vdd}
xdut a0 a1 y0 y1 y2 y3 vdd 0 alyra_predecoder

* four driver inputs and the predecoded line on every output
xload0_0 y0 vdd low wl0_0 vdd 0 alyra_wordline_driver
xload0_1 y0 vdd low wl0_1 vdd 0 alyra_wordline_driver
xload0_2 y0 vdd low wl0_2 vdd 0 alyra_wordline_driver
xload0_3 y0 vdd low wl0_3 vdd 0 alyra_wordline_driver
cy0 y0 0 8.5f
xload1_0 y1 vdd low wl1_0 vdd 0 alyra_wordline_driver
xload1_1 y1 vdd low wl1_1 vdd 0 alyra_wordline_driver
xload1_2 y1 vdd low wl1_2 vdd 0 alyra_wordline_driver
xload1_3 y1 vdd low wl1_3 vdd 0 alyra_wordline_driver
cy1 y1 0 8.5f
xload2_0 y2 vdd low wl2_0 vdd 0 alyra_wordline_driver
xload2_1 y2 vdd low wl2_1 vdd 0 alyra_wordline_driver
xload2_2 y2 vdd low wl2_2 vdd 0 alyra_wordline_driver
xload2_3 y2 vdd low wl2_3 vdd 0 alyra_wordline_driver
cy2 y2 0 8.5f
xload3_0 y3 vdd low wl3_0 vdd 0 alyra_wordline_driver
xload3_1 y3 vdd low wl3_1 vdd 0 alyra_wordline_driver
xload3_2 y3 vdd low wl3_2 vdd 0 alyra_wordline_driver
xload3_3 y3 vdd low wl3_3 vdd 0 alyra_wordline_driver
cy3 y3 0 8.5f

* delays, every output edge of the sequence 00 01 00 10 11 10 11 10 00
.tran 10p 8n
.meas tran t_y1_rise    trig v(a0) val={vdd/2} rise=1 targ v(y1) val={vdd/2} rise=1
.meas tran t_y0_fall    trig v(a0) val={vdd/2} rise=1 targ v(y0) val={vdd/2} fall=1
.meas tran t_y1_fall    trig v(a0) val={vdd/2} fall=1 targ v(y1) val={vdd/2} fall=1
.meas tran t_y0_rise    trig v(a0) val={vdd/2} fall=1 targ v(y0) val={vdd/2} rise=1
.meas tran t_y2_rise    trig v(a1) val={vdd/2} rise=1 targ v(y2) val={vdd/2} rise=1
.meas tran t_y0_fall_a1 trig v(a1) val={vdd/2} rise=1 targ v(y0) val={vdd/2} fall=2
.meas tran t_y3_rise    trig v(a0) val={vdd/2} rise=2 targ v(y3) val={vdd/2} rise=1
.meas tran t_y2_fall    trig v(a0) val={vdd/2} rise=2 targ v(y2) val={vdd/2} fall=1
.meas tran t_y3_fall    trig v(a0) val={vdd/2} fall=2 targ v(y3) val={vdd/2} fall=1
.meas tran t_y2_rise_a0 trig v(a0) val={vdd/2} fall=2 targ v(y2) val={vdd/2} rise=2
.meas tran t_y2_fall_a1 trig v(a1) val={vdd/2} fall=1 targ v(y2) val={vdd/2} fall=3
.meas tran t_y0_rise_a1 trig v(a1) val={vdd/2} fall=1 targ v(y0) val={vdd/2} rise=2
.meas tran rise_ns param='max(max(max(max(max(t_y1_rise, t_y0_rise), t_y2_rise), t_y3_rise), t_y2_rise_a0), t_y0_rise_a1)*1e9'
.meas tran fall_ns param='max(max(max(max(max(t_y0_fall, t_y1_fall), t_y0_fall_a1), t_y2_fall), t_y3_fall), t_y2_fall_a1)*1e9'
.end
