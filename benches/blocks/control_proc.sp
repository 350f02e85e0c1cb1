* control_proc.sp    processor control, window and event order
.include $ROOT/benches/lib/bench_supply.sp
* The PSP devices add no gmin, so stack nodes left floating at ss and -40 C stall the
* operating point. A 1 Tohm shunt on every node settles it.
.option rshunt=1e12
.include $ROOT/spice/alyra_decoder_proc.spice
.include $ROOT/spice/alyra_control_proc.spice

* cycles: write 5, read 5, write 10, read 10, idle
vbench vbench 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
ven  en_src  0 pwl(0 {vdd} 37n {vdd} 37.1n 0)
vwe  we_src  0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd})
vaddr0 addr0_src 0 pwl(0 {vdd} 17n {vdd} 17.1n 0 37n 0 37.1n {vdd})
vaddr1 addr1_src 0 pwl(0 0 17n 0 17.1n {vdd})
vaddr2 addr2_src 0 pwl(0 {vdd} 17n {vdd} 17.1n 0)
vaddr3 addr3_src 0 pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0)
vdin0 din0_src 0 pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0)
vdin1 din1_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
vdin2 din2_src 0 pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0)
vdin3 din3_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
vdin4 din4_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})
vdin5 din5_src 0 pwl(0 0 17n 0 17.1n {vdd})
vdin6 din6_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd})
vdin7 din7_src 0 pwl(0 0 17n 0 17.1n {vdd})
vdin8 din8_src 0 pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0)
vdin9 din9_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
vdin10 din10_src 0 pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0)
vdin11 din11_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 27n 0 27.1n {vdd} 37n {vdd} 37.1n 0)
xbclk proc_clk clk_src vbench 0 sg13g2_buf_1
xben  proc_en  en_src  vbench 0 sg13g2_buf_1
xbwe  proc_we  we_src  vbench 0 sg13g2_buf_1
xbaddr0 proc_addr0 addr0_src vbench 0 sg13g2_buf_1
xbaddr1 proc_addr1 addr1_src vbench 0 sg13g2_buf_1
xbaddr2 proc_addr2 addr2_src vbench 0 sg13g2_buf_1
xbaddr3 proc_addr3 addr3_src vbench 0 sg13g2_buf_1
xbdin0 proc_din0 din0_src vbench 0 sg13g2_buf_1
xbdin1 proc_din1 din1_src vbench 0 sg13g2_buf_1
xbdin2 proc_din2 din2_src vbench 0 sg13g2_buf_1
xbdin3 proc_din3 din3_src vbench 0 sg13g2_buf_1
xbdin4 proc_din4 din4_src vbench 0 sg13g2_buf_1
xbdin5 proc_din5 din5_src vbench 0 sg13g2_buf_1
xbdin6 proc_din6 din6_src vbench 0 sg13g2_buf_1
xbdin7 proc_din7 din7_src vbench 0 sg13g2_buf_1
xbdin8 proc_din8 din8_src vbench 0 sg13g2_buf_1
xbdin9 proc_din9 din9_src vbench 0 sg13g2_buf_1
xbdin10 proc_din10 din10_src vbench 0 sg13g2_buf_1
xbdin11 proc_din11 din11_src vbench 0 sg13g2_buf_1

* control and decoder
vdd vdd 0 {vdd}
xdut proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3 proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ addr0 addr1 addr2 addr3 enable pre_p_b write read din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd 0 alyra_control_proc
xdecoder addr0 addr1 addr2 addr3 enable wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alyra_decoder_proc

* 12 columns of load: 24 access gates and the wire on a wl, 24 write pull-downs,
* 24 latch inputs, 36 precharge gates and 12 wire segments on each control line
cwl0  wl0  0 16f
cwl1  wl1  0 16f
cwl2  wl2  0 16f
cwl3  wl3  0 16f
cwl4  wl4  0 16f
cwl5  wl5  0 16f
cwl6  wl6  0 16f
cwl7  wl7  0 16f
cwl8  wl8  0 16f
cwl9  wl9  0 16f
cwl10 wl10 0 16f
cwl11 wl11 0 16f
cwl12 wl12 0 16f
cwl13 wl13 0 16f
cwl14 wl14 0 16f
cwl15 wl15 0 16f
cwrite write   0 40f
cread  read    0 26f
cpre   pre_p_b 0 26f
cdin0  din0  0 3f
cdin1  din1  0 3f
cdin2  din2  0 3f
cdin3  din3  0 3f
cdin4  din4  0 3f
cdin5  din5  0 3f
cdin6  din6  0 3f
cdin7  din7  0 3f
cdin8  din8  0 3f
cdin9  din9  0 3f
cdin10 din10 0 3f
cdin11 din11 0 3f

.tran 20p 52n
.meas tran t0_pre_off trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(pre_p_b) val={0.9*vdd} rise=1 td=1n
.meas tran t0_enable_on trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(enable) val={vdd/2} rise=1 td=1n
.meas tran t0_wl_start trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(wl5) val={0.1*vdd} rise=1 td=1n
.meas tran t0_wl_on trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(wl5) val={0.9*vdd} rise=1 td=1n
.meas tran t0_write_on trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(write) val={vdd/2} rise=1 td=1n
.meas tran t0_enable_off trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(enable) val={vdd/2} fall=1 td=1n
.meas tran t0_write_off trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(write) val={vdd/2} fall=1 td=1n
.meas tran t0_wl_off trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(wl5) val={0.1*vdd} fall=1 td=1n
.meas tran t0_pre_on trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(pre_p_b) val={0.9*vdd} fall=1 td=1n
.meas tran t0_pre_half trig v(proc_clk) val={vdd/2} rise=1 td=1n targ v(pre_p_b) val={vdd/2} fall=1 td=1n
.meas tran e0_0 find par('abs(v(din0) - 0)') at=7n
.meas tran e0_1 find par('abs(v(din1) - {vdd})') at=7n
.meas tran e0_2 find par('abs(v(din2) - 0)') at=7n
.meas tran e0_3 find par('abs(v(din3) - {vdd})') at=7n
.meas tran e0_4 find par('abs(v(din4) - {vdd})') at=7n
.meas tran e0_5 find par('abs(v(din5) - 0)') at=7n
.meas tran e0_6 find par('abs(v(din6) - {vdd})') at=7n
.meas tran e0_7 find par('abs(v(din7) - 0)') at=7n
.meas tran e0_8 find par('abs(v(din8) - 0)') at=7n
.meas tran e0_9 find par('abs(v(din9) - {vdd})') at=7n
.meas tran e0_10 find par('abs(v(din10) - 0)') at=7n
.meas tran e0_11 find par('abs(v(din11) - {vdd})') at=7n
.meas tran t1_pre_off trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(pre_p_b) val={0.9*vdd} rise=1 td=11n
.meas tran t1_enable_on trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(enable) val={vdd/2} rise=1 td=11n
.meas tran t1_wl_start trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(wl5) val={0.1*vdd} rise=1 td=11n
.meas tran t1_wl_on trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(wl5) val={0.9*vdd} rise=1 td=11n
.meas tran t1_read_on trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(read) val={vdd/2} rise=1 td=11n
.meas tran t1_enable_off trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(enable) val={vdd/2} fall=1 td=11n
.meas tran t1_read_off trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(read) val={vdd/2} fall=1 td=11n
.meas tran t1_wl_off trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(wl5) val={0.1*vdd} fall=1 td=11n
.meas tran t1_pre_on trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(pre_p_b) val={0.9*vdd} fall=1 td=11n
.meas tran t1_pre_half trig v(proc_clk) val={vdd/2} rise=1 td=11n targ v(pre_p_b) val={vdd/2} fall=1 td=11n
.meas tran t2_pre_off trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(pre_p_b) val={0.9*vdd} rise=1 td=21n
.meas tran t2_enable_on trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(enable) val={vdd/2} rise=1 td=21n
.meas tran t2_wl_start trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(wl10) val={0.1*vdd} rise=1 td=21n
.meas tran t2_wl_on trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(wl10) val={0.9*vdd} rise=1 td=21n
.meas tran t2_write_on trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(write) val={vdd/2} rise=1 td=21n
.meas tran t2_enable_off trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(enable) val={vdd/2} fall=1 td=21n
.meas tran t2_write_off trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(write) val={vdd/2} fall=1 td=21n
.meas tran t2_wl_off trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(wl10) val={0.1*vdd} fall=1 td=21n
.meas tran t2_pre_on trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(pre_p_b) val={0.9*vdd} fall=1 td=21n
.meas tran t2_pre_half trig v(proc_clk) val={vdd/2} rise=1 td=21n targ v(pre_p_b) val={vdd/2} fall=1 td=21n
.meas tran e2_0 find par('abs(v(din0) - {vdd})') at=27n
.meas tran e2_1 find par('abs(v(din1) - 0)') at=27n
.meas tran e2_2 find par('abs(v(din2) - {vdd})') at=27n
.meas tran e2_3 find par('abs(v(din3) - 0)') at=27n
.meas tran e2_4 find par('abs(v(din4) - 0)') at=27n
.meas tran e2_5 find par('abs(v(din5) - {vdd})') at=27n
.meas tran e2_6 find par('abs(v(din6) - 0)') at=27n
.meas tran e2_7 find par('abs(v(din7) - {vdd})') at=27n
.meas tran e2_8 find par('abs(v(din8) - {vdd})') at=27n
.meas tran e2_9 find par('abs(v(din9) - 0)') at=27n
.meas tran e2_10 find par('abs(v(din10) - {vdd})') at=27n
.meas tran e2_11 find par('abs(v(din11) - 0)') at=27n
.meas tran t3_pre_off trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(pre_p_b) val={0.9*vdd} rise=1 td=31n
.meas tran t3_enable_on trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(enable) val={vdd/2} rise=1 td=31n
.meas tran t3_wl_start trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(wl10) val={0.1*vdd} rise=1 td=31n
.meas tran t3_wl_on trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(wl10) val={0.9*vdd} rise=1 td=31n
.meas tran t3_read_on trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(read) val={vdd/2} rise=1 td=31n
.meas tran t3_enable_off trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(enable) val={vdd/2} fall=1 td=31n
.meas tran t3_read_off trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(read) val={vdd/2} fall=1 td=31n
.meas tran t3_wl_off trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(wl10) val={0.1*vdd} fall=1 td=31n
.meas tran t3_pre_on trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(pre_p_b) val={0.9*vdd} fall=1 td=31n
.meas tran t3_pre_half trig v(proc_clk) val={vdd/2} rise=1 td=31n targ v(pre_p_b) val={vdd/2} fall=1 td=31n

* event order in the write and the read cycle, ns after proc_clk
.meas tran write_pre_off_ns param='t0_pre_off*1e9'
.meas tran write_enable_on_ns param='t0_enable_on*1e9'
.meas tran write_wl_start_ns param='t0_wl_start*1e9'
.meas tran write_wl_on_ns param='t0_wl_on*1e9'
.meas tran write_write_on_ns param='t0_write_on*1e9'
.meas tran write_enable_off_ns param='t0_enable_off*1e9'
.meas tran write_write_off_ns param='t0_write_off*1e9'
.meas tran write_wl_off_ns param='t0_wl_off*1e9'
.meas tran write_pre_on_ns param='t0_pre_on*1e9'
.meas tran read_pre_off_ns param='t1_pre_off*1e9'
.meas tran read_enable_on_ns param='t1_enable_on*1e9'
.meas tran read_wl_start_ns param='t1_wl_start*1e9'
.meas tran read_wl_on_ns param='t1_wl_on*1e9'
.meas tran read_read_on_ns param='t1_read_on*1e9'
.meas tran read_enable_off_ns param='t1_enable_off*1e9'
.meas tran read_read_off_ns param='t1_read_off*1e9'
.meas tran read_wl_off_ns param='t1_wl_off*1e9'
.meas tran read_pre_on_ns param='t1_pre_on*1e9'

* window, precharge gaps and data
.meas tran window_ns param='min(min(min((t0_enable_off - t0_enable_on), (t1_enable_off - t1_enable_on)), (t2_enable_off - t2_enable_on)), (t3_enable_off - t3_enable_on))*1e9'
.meas tran window_max_ns param='max(max(max((t0_enable_off - t0_enable_on), (t1_enable_off - t1_enable_on)), (t2_enable_off - t2_enable_on)), (t3_enable_off - t3_enable_on))*1e9'
.meas tran enable_to_pre_ns param='min(min(min((t0_pre_half - t0_enable_off), (t1_pre_half - t1_enable_off)), (t2_pre_half - t2_enable_off)), (t3_pre_half - t3_enable_off))*1e9'
.meas tran pre_off_gap_ns param='min(min(min((t0_wl_start - t0_pre_off), (t1_wl_start - t1_pre_off)), (t2_wl_start - t2_pre_off)), (t3_wl_start - t3_pre_off))*1e9'
.meas tran pre_on_gap_ns param='min(min(min((t0_pre_on - t0_wl_off), (t1_pre_on - t1_wl_off)), (t2_pre_on - t2_wl_off)), (t3_pre_on - t3_wl_off))*1e9'
.meas tran pre_back_ns param='max(max(max(t0_pre_on, t1_pre_on), t2_pre_on), t3_pre_on)*1e9'
.meas tran din_error_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(e0_0, e0_1), e0_2), e0_3), e0_4), e0_5), e0_6), e0_7), e0_8), e0_9), e0_10), e0_11), e2_0), e2_1), e2_2), e2_3), e2_4), e2_5), e2_6), e2_7), e2_8), e2_9), e2_10), e2_11)'

* idle cycle
.meas tran idle_enable max v(enable) from=42n to=52n
.meas tran idle_write  max v(write)  from=42n to=52n
.meas tran idle_read   max v(read)   from=42n to=52n
.meas tran idle_wl0 max v(wl0) from=42n to=52n
.meas tran idle_wl1 max v(wl1) from=42n to=52n
.meas tran idle_wl2 max v(wl2) from=42n to=52n
.meas tran idle_wl3 max v(wl3) from=42n to=52n
.meas tran idle_wl4 max v(wl4) from=42n to=52n
.meas tran idle_wl5 max v(wl5) from=42n to=52n
.meas tran idle_wl6 max v(wl6) from=42n to=52n
.meas tran idle_wl7 max v(wl7) from=42n to=52n
.meas tran idle_wl8 max v(wl8) from=42n to=52n
.meas tran idle_wl9 max v(wl9) from=42n to=52n
.meas tran idle_wl10 max v(wl10) from=42n to=52n
.meas tran idle_wl11 max v(wl11) from=42n to=52n
.meas tran idle_wl12 max v(wl12) from=42n to=52n
.meas tran idle_wl13 max v(wl13) from=42n to=52n
.meas tran idle_wl14 max v(wl14) from=42n to=52n
.meas tran idle_wl15 max v(wl15) from=42n to=52n
.meas tran idle_peak param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(idle_enable, idle_write), idle_read), idle_wl0), idle_wl1), idle_wl2), idle_wl3), idle_wl4), idle_wl5), idle_wl6), idle_wl7), idle_wl8), idle_wl9), idle_wl10), idle_wl11), idle_wl12), idle_wl13), idle_wl14), idle_wl15)/vdd'
.end
