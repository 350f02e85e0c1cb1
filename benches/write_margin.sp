* write_margin.sp    write trip voltage of one cell, both sides
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Cell with the word line open
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xdut wl rwl bl blb rbl vdd 0 alyra_cell
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* -----------------------------------------------------------------------------
* Bitline ramps
* -----------------------------------------------------------------------------
* One sweep of s writes both sides of the same mismatch draw: bl falls
* (s 0 to 1) and writes a 0, bl returns, then blb falls (s 2 to 3) and writes
* the 1 back. DC continuation carries the state from point to point.
vsweep s 0 0
bbl  bl  0 v={vdd}*min(1, abs(v(s) - 1))
bblb blb 0 v={vdd}*min(1, abs(v(s) - 3))
bdiff diff 0 v=v(xdut.q) - v(xdut.qb)

.dc vsweep 0 3 0.001
.meas dc bl_flip  find v(bl)  when v(diff)=0 fall=1
.meas dc blb_flip find v(blb) when v(diff)=0 rise=1
.meas dc margin_mv param='1000*min(bl_flip, blb_flip)'
.end
