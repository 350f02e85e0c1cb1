* leakage.sp    standby current per bit, both stored states
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Word lines
* -----------------------------------------------------------------------------
* Every cell is written through its own access gates at 1 ns, so the stored
* state never rests on an operating point that may have settled a latch at its
* metastable point.
vbench vbench 0 {vdd}
vwl   wl_src  0 pulse(0 {vdd} 1.2n 100p 100p 2n 1u)
vrwl  rwl_src 0 0
xbwl  wl  wl_src  vbench 0 sg13g2_buf_1
xbrwl rwl rwl_src vbench 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Column of ones
* -----------------------------------------------------------------------------
vcell_one vdd_one  0 {vdd}
vbl_one   bl_one   0 {vdd}
vblb_one  blb_one  0 pulse({vdd} 0 1n 100p 100p 2.8n 1u)
vrbl_one  rbl_one  0 {vdd}
xone0  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone1  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone2  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone3  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone4  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone5  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone6  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone7  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone8  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone9  wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone10 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone11 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone12 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone13 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone14 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell
xone15 wl rwl bl_one blb_one rbl_one vdd_one 0 alyra_cell

* -----------------------------------------------------------------------------
* Column of zeros
* -----------------------------------------------------------------------------
vcell_zero vdd_zero 0 {vdd}
vbl_zero   bl_zero  0 pulse({vdd} 0 1n 100p 100p 2.8n 1u)
vblb_zero  blb_zero 0 {vdd}
vrbl_zero  rbl_zero 0 {vdd}
xzero0  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero1  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero2  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero3  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero4  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero5  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero6  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero7  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero8  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero9  wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero10 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero11 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero12 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero13 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero14 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell
xzero15 wl rwl bl_zero blb_zero rbl_zero vdd_zero 0 alyra_cell

* stored bits that differ from the pattern
bwrong wrong 0 v=(v(xone0.q) < {vdd/2}) + (v(xone1.q) < {vdd/2}) + (v(xone2.q) < {vdd/2}) + (v(xone3.q) < {vdd/2})
+ + (v(xone4.q) < {vdd/2}) + (v(xone5.q) < {vdd/2}) + (v(xone6.q) < {vdd/2}) + (v(xone7.q) < {vdd/2})
+ + (v(xone8.q) < {vdd/2}) + (v(xone9.q) < {vdd/2}) + (v(xone10.q) < {vdd/2}) + (v(xone11.q) < {vdd/2})
+ + (v(xone12.q) < {vdd/2}) + (v(xone13.q) < {vdd/2}) + (v(xone14.q) < {vdd/2}) + (v(xone15.q) < {vdd/2})
+ + (v(xzero0.q) > {vdd/2}) + (v(xzero1.q) > {vdd/2}) + (v(xzero2.q) > {vdd/2}) + (v(xzero3.q) > {vdd/2})
+ + (v(xzero4.q) > {vdd/2}) + (v(xzero5.q) > {vdd/2}) + (v(xzero6.q) > {vdd/2}) + (v(xzero7.q) > {vdd/2})
+ + (v(xzero8.q) > {vdd/2}) + (v(xzero9.q) > {vdd/2}) + (v(xzero10.q) > {vdd/2}) + (v(xzero11.q) > {vdd/2})
+ + (v(xzero12.q) > {vdd/2}) + (v(xzero13.q) > {vdd/2}) + (v(xzero14.q) > {vdd/2}) + (v(xzero15.q) > {vdd/2})

* -----------------------------------------------------------------------------
* Idle current, 200 ns after the write
* -----------------------------------------------------------------------------
.tran 1n 230n
.meas tran ones_supply_na    avg par('-1e9*i(vcell_one)/16') from=210n to=230n
.meas tran ones_bitlines_na  avg par('-1e9*(i(vbl_one) + i(vblb_one) + i(vrbl_one))/16') from=210n to=230n
.meas tran zeros_supply_na   avg par('-1e9*i(vcell_zero)/16') from=210n to=230n
.meas tran zeros_bitlines_na avg par('-1e9*(i(vbl_zero) + i(vblb_zero) + i(vrbl_zero))/16') from=210n to=230n
.meas tran ones_na           param='ones_supply_na + ones_bitlines_na'
.meas tran zeros_na          param='zeros_supply_na + zeros_bitlines_na'
.meas tran leakage_per_bit_na param='max(ones_na, zeros_na)'
.meas tran state_errors      find v(wrong) at=230n
.end
