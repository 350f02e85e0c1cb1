* control_dp.sp    datapath control with the replica column, order and power-up
.include $ROOT/benches/lib/bench_supply.sp
* reltol 1e-3 halves the run and moves each edge by under 15 ps at tt
.option reltol=1e-3
* Both supplies ramp up in the first 0.1 ns, so that the operating point is the
* trivial one at 0 V. A fixed supply left the PSP devices, which add no gmin,
* without an operating point at sf, 1.08 V and 105 C.
.option rshunt=1e10
.include $ROOT/spice/alyra_decoder_dp.spice
.include $ROOT/spice/alyra_control_dp.spice

* reads of rows 3, 12, 7 and 8
vbench vbench 0 pwl(0 0 0.1n {vdd})
vclk    clk_src    0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
vclk_up clk_up_src 0 pulse(0 {vdd} 11.95n 100p 100p 4.9n 10n)
vearly_a early_a_src 0 pwl(0 0 0.15n 0 0.25n {vdd} 0.35n {vdd} 0.45n 0)
vearly_c early_c_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 1.45n {vdd} 1.55n 0)
bclk_a  clk_a_src  0 v=max(v(clk_up_src), v(early_a_src))
bclk_c  clk_c_src  0 v=max(v(clk_up_src), v(early_c_src))
vaddr0 addr0_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0)
vaddr1 addr1_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0)
vaddr2 addr2_src 0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0)
vaddr3 addr3_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0 27n 0 27.1n {vdd})
xbclk    dp_clk    clk_src    vbench 0 sg13g2_buf_1
xbclk_up dp_clk_up clk_up_src vbench 0 sg13g2_buf_1
xbclk_a  dp_clk_a  clk_a_src  vbench 0 sg13g2_buf_1
xbclk_c  dp_clk_c  clk_c_src  vbench 0 sg13g2_buf_1
xbaddr0  dp_addr0 addr0_src vbench 0 sg13g2_buf_1
xbaddr1  dp_addr1 addr1_src vbench 0 sg13g2_buf_1
xbaddr2  dp_addr2 addr2_src vbench 0 sg13g2_buf_1
xbaddr3  dp_addr3 addr3_src vbench 0 sg13g2_buf_1

* control, decoder and replica column
vdd vdd 0 pwl(0 0 0.1n {vdd})
xdut dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done addr0 addr1 addr2 addr3 enable pre_d_b capture
+ vdd 0 alyra_control_dp
xdecoder addr0 addr1 addr2 addr3 enable rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 alyra_decoder_dp
xreplica_row enable rwl_replica vdd 0 alyra_replica_row
xreplica_column 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd 0 alyra_replica_column

* 12 columns of load: 12 read stacks and the wire on an rwl, 12 latches on capture,
* 12 rbl precharge gates and the wire on pre_d_b
crwl0  rwl0  0 14f
crwl1  rwl1  0 14f
crwl2  rwl2  0 14f
crwl3  rwl3  0 14f
crwl4  rwl4  0 14f
crwl5  rwl5  0 14f
crwl6  rwl6  0 14f
crwl7  rwl7  0 14f
crwl8  rwl8  0 14f
crwl9  rwl9  0 14f
crwl10 rwl10 0 14f
crwl11 rwl11 0 14f
crwl12 rwl12 0 14f
crwl13 rwl13 0 14f
crwl14 rwl14 0 14f
crwl15 rwl15 0 14f
ccapture capture 0 26f
cpre     pre_d_b 0 12f

* start
* Each done is held high for the first 0.5 ns, as a replica rbl at 0 V holds it at
* power-up. That opens every last-read latch, so each window starts closed whatever
* state the replica register powers up in. The tristate drivers then turn off and
* leave done to the replica columns.
vstart_b start_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
xhold    done   vbench start_b vbench 0 sg13g2_ebufn_2
xhold_a  done_a vbench start_b vbench 0 sg13g2_ebufn_2
xhold_b  done_b vbench start_b vbench 0 sg13g2_ebufn_2
xhold_c  done_c vbench start_b vbench 0 sg13g2_ebufn_2

* power-up copies, clocked from 12 ns, enable loaded like the decoder
* last read differs while done is high: a clock edge at 0.2 ns
xup_a dp_clk_a dp_addr0 dp_addr1 dp_addr2 dp_addr3 done_a a0_a a1_a a2_a a3_a
+ enable_a pre_d_b_a capture_a vdd 0 alyra_control_dp
xreplica_row_a enable_a rwl_replica_a vdd 0 alyra_replica_row
xreplica_column_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_replica_a pre_d_b_a done_a vdd 0 alyra_replica_column
cenable_a  enable_a  0 30f
ccapture_a capture_a 0 26f
cpre_a     pre_d_b_a 0 12f
* last read agrees
xup_b dp_clk_up dp_addr0 dp_addr1 dp_addr2 dp_addr3 done_b a0_b a1_b a2_b a3_b
+ enable_b pre_d_b_b capture_b vdd 0 alyra_control_dp
xreplica_row_b enable_b rwl_replica_b vdd 0 alyra_replica_row
xreplica_column_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_replica_b pre_d_b_b done_b vdd 0 alyra_replica_column
cenable_b  enable_b  0 30f
ccapture_b capture_b 0 26f
cpre_b     pre_d_b_b 0 12f
* last read differs with the replica rbl precharged: a clock edge at 1 ns
xup_c dp_clk_c dp_addr0 dp_addr1 dp_addr2 dp_addr3 done_c a0_c a1_c a2_c a3_c
+ enable_c pre_d_b_c capture_c vdd 0 alyra_control_dp
xreplica_row_c enable_c rwl_replica_c vdd 0 alyra_replica_row
xreplica_column_c 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_replica_c pre_d_b_c done_c vdd 0 alyra_replica_column
cenable_c  enable_c  0 30f
ccapture_c capture_c 0 26f
cpre_c     pre_d_b_c 0 12f

.tran 20p 42n
.meas tran t0_pre_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(pre_d_b) val={0.9*vdd} rise=1 td=1.9n
.meas tran t0_enable_on trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(enable) val={vdd/2} rise=1 td=1.9n
.meas tran t0_rwl_start trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(rwl3) val={0.1*vdd} rise=1 td=1.9n
.meas tran t0_replica_on trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(rwl_replica) val={0.9*vdd} rise=1 td=1.9n
.meas tran t0_done_on trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(done) val={vdd/2} rise=1 td=1.9n
.meas tran t0_capture_on trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(capture) val={vdd/2} rise=1 td=1.9n
.meas tran t0_enable_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(enable) val={vdd/2} fall=1 td=1.9n
.meas tran t0_capture_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(capture) val={vdd/2} fall=1 td=1.9n
.meas tran t0_rwl_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(rwl3) val={0.1*vdd} fall=1 td=1.9n
.meas tran t0_replica_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(rwl_replica) val={0.1*vdd} fall=1 td=1.9n
.meas tran t0_pre_on trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(pre_d_b) val={0.9*vdd} fall=1 td=1.9n
.meas tran t0_pre_half trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(pre_d_b) val={vdd/2} fall=1 td=1.9n
.meas tran t0_done_off trig v(dp_clk) val={vdd/2} rise=1 td=1.9n targ v(done) val={vdd/2} fall=1 td=1.9n
.meas tran t1_pre_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(pre_d_b) val={0.9*vdd} rise=1 td=11n
.meas tran t1_enable_on trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(enable) val={vdd/2} rise=1 td=11n
.meas tran t1_rwl_start trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(rwl12) val={0.1*vdd} rise=1 td=11n
.meas tran t1_replica_on trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(rwl_replica) val={0.9*vdd} rise=1 td=11n
.meas tran t1_done_on trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(done) val={vdd/2} rise=1 td=11n
.meas tran t1_capture_on trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(capture) val={vdd/2} rise=1 td=11n
.meas tran t1_enable_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(enable) val={vdd/2} fall=1 td=11n
.meas tran t1_capture_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(capture) val={vdd/2} fall=1 td=11n
.meas tran t1_rwl_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(rwl12) val={0.1*vdd} fall=1 td=11n
.meas tran t1_replica_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(rwl_replica) val={0.1*vdd} fall=1 td=11n
.meas tran t1_pre_on trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(pre_d_b) val={0.9*vdd} fall=1 td=11n
.meas tran t1_pre_half trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(pre_d_b) val={vdd/2} fall=1 td=11n
.meas tran t1_done_off trig v(dp_clk) val={vdd/2} rise=1 td=11n targ v(done) val={vdd/2} fall=1 td=11n
.meas tran t2_pre_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(pre_d_b) val={0.9*vdd} rise=1 td=21n
.meas tran t2_enable_on trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(enable) val={vdd/2} rise=1 td=21n
.meas tran t2_rwl_start trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(rwl7) val={0.1*vdd} rise=1 td=21n
.meas tran t2_replica_on trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(rwl_replica) val={0.9*vdd} rise=1 td=21n
.meas tran t2_done_on trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(done) val={vdd/2} rise=1 td=21n
.meas tran t2_capture_on trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(capture) val={vdd/2} rise=1 td=21n
.meas tran t2_enable_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(enable) val={vdd/2} fall=1 td=21n
.meas tran t2_capture_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(capture) val={vdd/2} fall=1 td=21n
.meas tran t2_rwl_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(rwl7) val={0.1*vdd} fall=1 td=21n
.meas tran t2_replica_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(rwl_replica) val={0.1*vdd} fall=1 td=21n
.meas tran t2_pre_on trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(pre_d_b) val={0.9*vdd} fall=1 td=21n
.meas tran t2_pre_half trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(pre_d_b) val={vdd/2} fall=1 td=21n
.meas tran t2_done_off trig v(dp_clk) val={vdd/2} rise=1 td=21n targ v(done) val={vdd/2} fall=1 td=21n
.meas tran t3_pre_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(pre_d_b) val={0.9*vdd} rise=1 td=31n
.meas tran t3_enable_on trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(enable) val={vdd/2} rise=1 td=31n
.meas tran t3_rwl_start trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(rwl8) val={0.1*vdd} rise=1 td=31n
.meas tran t3_replica_on trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(rwl_replica) val={0.9*vdd} rise=1 td=31n
.meas tran t3_done_on trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(done) val={vdd/2} rise=1 td=31n
.meas tran t3_capture_on trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(capture) val={vdd/2} rise=1 td=31n
.meas tran t3_enable_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(enable) val={vdd/2} fall=1 td=31n
.meas tran t3_capture_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(capture) val={vdd/2} fall=1 td=31n
.meas tran t3_rwl_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(rwl8) val={0.1*vdd} fall=1 td=31n
.meas tran t3_replica_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(rwl_replica) val={0.1*vdd} fall=1 td=31n
.meas tran t3_pre_on trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(pre_d_b) val={0.9*vdd} fall=1 td=31n
.meas tran t3_pre_half trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(pre_d_b) val={vdd/2} fall=1 td=31n
.meas tran t3_done_off trig v(dp_clk) val={vdd/2} rise=1 td=31n targ v(done) val={vdd/2} fall=1 td=31n

* event order in the first read, ns after dp_clk
.meas tran read_pre_off_ns param='t0_pre_off*1e9'
.meas tran read_enable_on_ns param='t0_enable_on*1e9'
.meas tran read_rwl_start_ns param='t0_rwl_start*1e9'
.meas tran read_replica_on_ns param='t0_replica_on*1e9'
.meas tran read_done_on_ns param='t0_done_on*1e9'
.meas tran read_capture_on_ns param='t0_capture_on*1e9'
.meas tran read_enable_off_ns param='t0_enable_off*1e9'
.meas tran read_capture_off_ns param='t0_capture_off*1e9'
.meas tran read_rwl_off_ns param='t0_rwl_off*1e9'
.meas tran read_replica_off_ns param='t0_replica_off*1e9'
.meas tran read_pre_on_ns param='t0_pre_on*1e9'
.meas tran read_done_off_ns param='t0_done_off*1e9'

* window, capture and precharge gaps over all reads
.meas tran capture_on_max_ns param='max(max(max(t0_capture_on, t1_capture_on), t2_capture_on), t3_capture_on)*1e9'
.meas tran window_ns param='min(min(min((t0_enable_off - t0_enable_on), (t1_enable_off - t1_enable_on)), (t2_enable_off - t2_enable_on)), (t3_enable_off - t3_enable_on))*1e9'
.meas tran window_max_ns param='max(max(max((t0_enable_off - t0_enable_on), (t1_enable_off - t1_enable_on)), (t2_enable_off - t2_enable_on)), (t3_enable_off - t3_enable_on))*1e9'
.meas tran capture_width_ns param='min(min(min((t0_capture_off - t0_capture_on), (t1_capture_off - t1_capture_on)), (t2_capture_off - t2_capture_on)), (t3_capture_off - t3_capture_on))*1e9'
.meas tran enable_to_pre_ns param='min(min(min((t0_pre_half - t0_enable_off), (t1_pre_half - t1_enable_off)), (t2_pre_half - t2_enable_off)), (t3_pre_half - t3_enable_off))*1e9'
.meas tran pre_off_gap_ns param='min(min(min((t0_rwl_start - t0_pre_off), (t1_rwl_start - t1_pre_off)), (t2_rwl_start - t2_pre_off)), (t3_rwl_start - t3_pre_off))*1e9'
.meas tran pre_on_gap_ns param='min(min(min(min((t0_pre_on - t0_rwl_off), (t1_pre_on - t1_rwl_off)), (t2_pre_on - t2_rwl_off)), (t3_pre_on - t3_rwl_off)), min(min(min((t0_pre_on - t0_replica_off), (t1_pre_on - t1_replica_off)), (t2_pre_on - t2_replica_off)), (t3_pre_on - t3_replica_off)))*1e9'
.meas tran capture_to_pre_ns param='min(min(min((t0_pre_on - t0_capture_off), (t1_pre_on - t1_capture_off)), (t2_pre_on - t2_capture_off)), (t3_pre_on - t3_capture_off))*1e9'
.meas tran done_clear_max_ns param='max(max(max(t0_done_off, t1_done_off), t2_done_off), t3_done_off)*1e9'

* power-up, before the first clock at 12 ns and in the cycle after it
.meas tran up_a_enable_peak max v(enable_a) from=0 to=10n
.meas tran up_a_done_start find v(done_a) at=0
.meas tran up_a_done_clear when v(done_a)={vdd/2} fall=1
.meas tran up_a_done_clear_ns param='up_a_done_clear*1e9'
.meas tran up_a_window_end find v(xup_a.window) at=10n
.meas tran up_a_pre_d_b_end find v(pre_d_b_a) at=10n
.meas tran up_a_capture_next max v(capture_a) from=12n to=22n
.meas tran up_a_recovered param='(up_a_window_end < vdd/2) * (up_a_pre_d_b_end < vdd/2) * (up_a_capture_next > vdd/2)'
.meas tran up_b_enable_peak max v(enable_b) from=0 to=10n
.meas tran up_b_done_start find v(done_b) at=0
.meas tran up_b_done_clear when v(done_b)={vdd/2} fall=1
.meas tran up_b_done_clear_ns param='up_b_done_clear*1e9'
.meas tran up_b_window_end find v(xup_b.window) at=10n
.meas tran up_b_pre_d_b_end find v(pre_d_b_b) at=10n
.meas tran up_b_capture_next max v(capture_b) from=12n to=22n
.meas tran up_b_recovered param='(up_b_window_end < vdd/2) * (up_b_pre_d_b_end < vdd/2) * (up_b_capture_next > vdd/2)'
.meas tran up_c_enable_peak max v(enable_c) from=0 to=10n
.meas tran up_c_done_start find v(done_c) at=0
.meas tran up_c_done_clear when v(done_c)={vdd/2} fall=1
.meas tran up_c_done_clear_ns param='up_c_done_clear*1e9'
.meas tran up_c_window_end find v(xup_c.window) at=10n
.meas tran up_c_pre_d_b_end find v(pre_d_b_c) at=10n
.meas tran up_c_capture_next max v(capture_c) from=12n to=22n
.meas tran up_c_recovered param='(up_c_window_end < vdd/2) * (up_c_pre_d_b_end < vdd/2) * (up_c_capture_next > vdd/2)'
.meas tran power_up_recovered param='up_a_recovered * up_b_recovered * up_c_recovered'
.end
