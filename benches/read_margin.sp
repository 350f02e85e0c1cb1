* read_margin.sp    read butterfly of one cell, both curves
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Cell in read, every line clamped
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vwl  wl  0 {vdd}
vrwl rwl 0 {vdd}
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wl rwl bl blb rbl vdd 0 alyra_cell

* -----------------------------------------------------------------------------
* Forcing sources on q and qb
* -----------------------------------------------------------------------------
* One source forces its node through 1 ohm while the other hangs on 1e12 ohm;
* alterparam swaps them, so both curves come from this one mismatch draw.
.param rforce_q=1 rforce_qb=1e12
vsweep sweep 0 0
eforce_q  force_q  0 sweep 0 {vdd}
eforce_qb force_qb 0 sweep 0 {vdd}
rforce_q  force_q  xdut.q  {rforce_q}
rforce_qb force_qb xdut.qb {rforce_qb}

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.004
wrdata butterfly_q.txt v(xdut.q) v(xdut.qb)
alterparam rforce_q=1e12
alterparam rforce_qb=1
reset
dc vsweep 0 1 0.004
wrdata butterfly_qb.txt v(xdut.q) v(xdut.qb)
.endc
.end
