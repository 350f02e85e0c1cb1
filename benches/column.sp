* column.sp    extracted column, writes and reads on both ports
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Supplies and column
* -----------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din write read capture proc_dout dp_dout vdd 0 alyra_column

* -----------------------------------------------------------------------------
* Stimulus, 5 ns cycles from 1 ns
* -----------------------------------------------------------------------------
* Each cycle: precharge off at 0.2 ns, word line 0.6 to 2.6 ns, write or read
* from 0.7 ns, capture 1.8 to 2.3 ns, precharge on at 3.2 ns. Rows 0 and 15
* sit next to the two peripheries.
*
* cycle  processor port      datapath port
*   0    write 1, row 0
*   1    write 0, row 15
*   2    read row 0          read row 0
*   3    read row 15         read row 15
*   4    write 0, row 0
*   5    write 1, row 15
*   6    read row 0          read row 15
*   7    read row 15         read row 0
*   8    write 1, row 0      read row 0, same cell, result not checked
*   9    read row 0          read row 0
*  10    write 0, row 15     read row 15, same cell, result not checked
*  11    read row 15         read row 15
vpre_p_b  src_pre_p_b  0 pulse(0 {vdd} 1.2n 100p 100p 2.9n 5n)
vpre_d_b  src_pre_d_b  0 pulse(0 {vdd} 1.2n 100p 100p 2.9n 5n)
vwl0      src_wl0      0 pwl(0 0 1.6n 0 1.7n {vdd} 3.6n {vdd} 3.7n 0 11.6n 0 11.7n {vdd} 13.6n {vdd} 13.7n 0 21.6n 0 21.7n {vdd} 23.6n {vdd} 23.7n 0
+ 31.6n 0 31.7n {vdd} 33.6n {vdd} 33.7n 0 41.6n 0 41.7n {vdd} 43.6n {vdd} 43.7n 0 46.6n 0 46.7n {vdd} 48.6n {vdd} 48.7n 0)
vwl15     src_wl15     0 pwl(0 0 6.6n 0 6.7n {vdd} 8.6n {vdd} 8.7n 0 16.6n 0 16.7n {vdd} 18.6n {vdd} 18.7n 0 26.6n 0 26.7n {vdd} 28.6n {vdd} 28.7n 0
+ 36.6n 0 36.7n {vdd} 38.6n {vdd} 38.7n 0 51.6n 0 51.7n {vdd} 53.6n {vdd} 53.7n 0 56.6n 0 56.7n {vdd} 58.6n {vdd} 58.7n 0)
vrwl0     src_rwl0     0 pwl(0 0 11.6n 0 11.7n {vdd} 13.6n {vdd} 13.7n 0 36.6n 0 36.7n {vdd} 38.6n {vdd} 38.7n 0
+ 41.6n 0 41.7n {vdd} 43.6n {vdd} 43.7n 0 46.6n 0 46.7n {vdd} 48.6n {vdd} 48.7n 0)
vrwl15    src_rwl15    0 pwl(0 0 16.6n 0 16.7n {vdd} 18.6n {vdd} 18.7n 0 31.6n 0 31.7n {vdd} 33.6n {vdd} 33.7n 0
+ 51.6n 0 51.7n {vdd} 53.6n {vdd} 53.7n 0 56.6n 0 56.7n {vdd} 58.6n {vdd} 58.7n 0)
vwrite    src_write    0 pwl(0 0 1.7n 0 1.8n {vdd} 3.6n {vdd} 3.7n 0 6.7n 0 6.8n {vdd} 8.6n {vdd} 8.7n 0 21.7n 0 21.8n {vdd} 23.6n {vdd} 23.7n 0
+ 26.7n 0 26.8n {vdd} 28.6n {vdd} 28.7n 0 41.7n 0 41.8n {vdd} 43.6n {vdd} 43.7n 0 51.7n 0 51.8n {vdd} 53.6n {vdd} 53.7n 0)
vread     src_read     0 pwl(0 0 11.7n 0 11.8n {vdd} 13.6n {vdd} 13.7n 0 16.7n 0 16.8n {vdd} 18.6n {vdd} 18.7n 0 31.7n 0 31.8n {vdd} 33.6n {vdd} 33.7n 0
+ 36.7n 0 36.8n {vdd} 38.6n {vdd} 38.7n 0 46.7n 0 46.8n {vdd} 48.6n {vdd} 48.7n 0 56.7n 0 56.8n {vdd} 58.6n {vdd} 58.7n 0)
vcapture  src_capture  0 pwl(0 0 12.8n 0 12.9n {vdd} 13.3n {vdd} 13.4n 0 17.8n 0 17.9n {vdd} 18.3n {vdd} 18.4n 0 32.8n 0 32.9n {vdd} 33.3n {vdd} 33.4n 0
+ 37.8n 0 37.9n {vdd} 38.3n {vdd} 38.4n 0 42.8n 0 42.9n {vdd} 43.3n {vdd} 43.4n 0 47.8n 0 47.9n {vdd} 48.3n {vdd} 48.4n 0
+ 52.8n 0 52.9n {vdd} 53.3n {vdd} 53.4n 0 57.8n 0 57.9n {vdd} 58.3n {vdd} 58.4n 0)
vdin      src_din      0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 26n 0 26.1n {vdd} 51n {vdd} 51.1n 0)

* -----------------------------------------------------------------------------
* Kit buffers on the bench supply; idle word lines are held low by theirs
* -----------------------------------------------------------------------------
xbpre_p_b  pre_p_b  src_pre_p_b  vbench 0 sg13g2_buf_1
xbpre_d_b  pre_d_b  src_pre_d_b  vbench 0 sg13g2_buf_1
xbdin      din      src_din      vbench 0 sg13g2_buf_1
xbwrite    write    src_write    vbench 0 sg13g2_buf_1
xbread     read     src_read     vbench 0 sg13g2_buf_1
xbcapture  capture  src_capture  vbench 0 sg13g2_buf_1
xbwl0      wl0      src_wl0      vbench 0 sg13g2_buf_1
xbwl15     wl15     src_wl15     vbench 0 sg13g2_buf_1
xbrwl0     rwl0     src_rwl0     vbench 0 sg13g2_buf_1
xbrwl15    rwl15    src_rwl15    vbench 0 sg13g2_buf_1
xbwl1   wl1   0 vbench 0 sg13g2_buf_1
xbwl2   wl2   0 vbench 0 sg13g2_buf_1
xbwl3   wl3   0 vbench 0 sg13g2_buf_1
xbwl4   wl4   0 vbench 0 sg13g2_buf_1
xbwl5   wl5   0 vbench 0 sg13g2_buf_1
xbwl6   wl6   0 vbench 0 sg13g2_buf_1
xbwl7   wl7   0 vbench 0 sg13g2_buf_1
xbwl8   wl8   0 vbench 0 sg13g2_buf_1
xbwl9   wl9   0 vbench 0 sg13g2_buf_1
xbwl10  wl10  0 vbench 0 sg13g2_buf_1
xbwl11  wl11  0 vbench 0 sg13g2_buf_1
xbwl12  wl12  0 vbench 0 sg13g2_buf_1
xbwl13  wl13  0 vbench 0 sg13g2_buf_1
xbwl14  wl14  0 vbench 0 sg13g2_buf_1
xbrwl1  rwl1  0 vbench 0 sg13g2_buf_1
xbrwl2  rwl2  0 vbench 0 sg13g2_buf_1
xbrwl3  rwl3  0 vbench 0 sg13g2_buf_1
xbrwl4  rwl4  0 vbench 0 sg13g2_buf_1
xbrwl5  rwl5  0 vbench 0 sg13g2_buf_1
xbrwl6  rwl6  0 vbench 0 sg13g2_buf_1
xbrwl7  rwl7  0 vbench 0 sg13g2_buf_1
xbrwl8  rwl8  0 vbench 0 sg13g2_buf_1
xbrwl9  rwl9  0 vbench 0 sg13g2_buf_1
xbrwl10 rwl10 0 vbench 0 sg13g2_buf_1
xbrwl11 rwl11 0 vbench 0 sg13g2_buf_1
xbrwl12 rwl12 0 vbench 0 sg13g2_buf_1
xbrwl13 rwl13 0 vbench 0 sg13g2_buf_1
xbrwl14 rwl14 0 vbench 0 sg13g2_buf_1

* output loads: a kit buffer and 10 fF
xload_proc proc_load proc_dout vbench 0 sg13g2_buf_1
cload_proc proc_dout 0 10f
xload_dp   dp_load   dp_dout   vbench 0 sg13g2_buf_1
cload_dp   dp_dout   0 10f

* -----------------------------------------------------------------------------
* Checks, 0.1 ns before each cycle ends
* -----------------------------------------------------------------------------
.tran 20p 61n

.meas tran proc_c2  find v(proc_dout) at=15.9n
.meas tran proc_c3  find v(proc_dout) at=20.9n
.meas tran proc_c6  find v(proc_dout) at=35.9n
.meas tran proc_c7  find v(proc_dout) at=40.9n
.meas tran proc_c9  find v(proc_dout) at=50.9n
.meas tran proc_c11 find v(proc_dout) at=60.9n
.meas tran dp_c2    find v(dp_dout)   at=15.9n
.meas tran dp_c3    find v(dp_dout)   at=20.9n
.meas tran dp_c6    find v(dp_dout)   at=35.9n
.meas tran dp_c7    find v(dp_dout)   at=40.9n
.meas tran dp_c9    find v(dp_dout)   at=50.9n
.meas tran dp_c11   find v(dp_dout)   at=60.9n

* expected: processor 1 0 0 1 1 0, datapath 1 0 1 0 1 0
.meas tran proc_errors param='(proc_c2 < vdd/2) + (proc_c3 > vdd/2) + (proc_c6 > vdd/2) + (proc_c7 < vdd/2) + (proc_c9 < vdd/2) + (proc_c11 > vdd/2)'
.meas tran dp_errors   param='(dp_c2 < vdd/2) + (dp_c3 > vdd/2) + (dp_c6 < vdd/2) + (dp_c7 > vdd/2) + (dp_c9 < vdd/2) + (dp_c11 > vdd/2)'
.meas tran bit_errors  param='proc_errors + dp_errors'
.end
