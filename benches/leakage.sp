* leakage.sp    standby current of a 16-cell column
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Word lines
* -----------------------------------------------------------------------------
* Cells 0 to 7 are written 0 at 1 ns and cells 8 to 15 are written 1 at 5 ns
* through their own access gates, so the stored pattern never rests on an
* operating point that may have settled a latch at its metastable point.
vbench vbench 0 {vdd}
vwl0  wl0_src  0 pulse(0 {vdd} 1.2n 100p 100p 2n 1u)
vwl1  wl1_src  0 pulse(0 {vdd} 5.2n 100p 100p 2n 1u)
vrwl  rwl_src  0 0
xbwl0 wl0 wl0_src vbench 0 sg13g2_buf_1
xbwl1 wl1 wl1_src vbench 0 sg13g2_buf_1
xbrwl rwl rwl_src vbench 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Column supply and bitlines
* -----------------------------------------------------------------------------
vcell vdd 0 {vdd}
vbl   bl  0 pulse({vdd} 0 1n 100p 100p 2.8n 1u)
vblb  blb 0 pulse({vdd} 0 5n 100p 100p 2.8n 1u)
vrbl  rbl 0 {vdd}
cbl   bl  0 8.5f
cblb  blb 0 8.5f
crbl  rbl 0 8.5f

* -----------------------------------------------------------------------------
* Cells
* -----------------------------------------------------------------------------
xc0  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc1  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc2  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc3  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc4  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc5  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc6  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc7  wl0 rwl bl blb rbl vdd 0 alyra_cell
xc8  wl1 rwl bl blb rbl vdd 0 alyra_cell
xc9  wl1 rwl bl blb rbl vdd 0 alyra_cell
xc10 wl1 rwl bl blb rbl vdd 0 alyra_cell
xc11 wl1 rwl bl blb rbl vdd 0 alyra_cell
xc12 wl1 rwl bl blb rbl vdd 0 alyra_cell
xc13 wl1 rwl bl blb rbl vdd 0 alyra_cell
xc14 wl1 rwl bl blb rbl vdd 0 alyra_cell
xc15 wl1 rwl bl blb rbl vdd 0 alyra_cell

* stored bits that differ from the pattern
bwrong wrong 0 v=(v(xc0.q) > {vdd/2}) + (v(xc1.q) > {vdd/2}) + (v(xc2.q) > {vdd/2})
+ + (v(xc3.q) > {vdd/2}) + (v(xc4.q) > {vdd/2}) + (v(xc5.q) > {vdd/2})
+ + (v(xc6.q) > {vdd/2}) + (v(xc7.q) > {vdd/2})
+ + (v(xc8.q) < {vdd/2}) + (v(xc9.q) < {vdd/2}) + (v(xc10.q) < {vdd/2})
+ + (v(xc11.q) < {vdd/2}) + (v(xc12.q) < {vdd/2}) + (v(xc13.q) < {vdd/2})
+ + (v(xc14.q) < {vdd/2}) + (v(xc15.q) < {vdd/2})

* -----------------------------------------------------------------------------
* Idle current, 200 ns after the last write
* -----------------------------------------------------------------------------
.tran 1n 230n
.meas tran cell_supply_na avg par('-1e9*i(vcell)/16') from=210n to=230n
.meas tran bitlines_na avg par('-1e9*(i(vbl) + i(vblb) + i(vrbl))/16') from=210n to=230n
.meas tran leakage_per_bit_na param='cell_supply_na + bitlines_na'
.meas tran state_errors find v(wrong) at=230n
.end
