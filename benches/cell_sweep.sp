* cell_sweep.sp    internal read time, bench-only parameterised cell
.include $ROOT/benches/lib/bench_supply.sp

* -----------------------------------------------------------------------------
* Sweep copy of alyra_cell
* -----------------------------------------------------------------------------
* Bench only. The schematic has fixed sizes, so this copy takes the access and
* pull-down widths (um) from access_w and pull_down_w; every other device and
* every connection is as in alyra_cell.
.param access_w=0.20 pull_down_w=0.40

.subckt sweep_cell wl rwl bl blb rbl vdd vss
xpu_q   q   qb  vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd_q   q   qb  vss vss sg13_lv_nmos w={pull_down_w*1u} l=0.13u
+ as={pull_down_w*0.34p} ad={pull_down_w*0.34p} ps={2*(pull_down_w+0.34)*1u} pd={2*(pull_down_w+0.34)*1u}
xpu_qb  qb  q   vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd_qb  qb  q   vss vss sg13_lv_nmos w={pull_down_w*1u} l=0.13u
+ as={pull_down_w*0.34p} ad={pull_down_w*0.34p} ps={2*(pull_down_w+0.34)*1u} pd={2*(pull_down_w+0.34)*1u}
xacc_q  bl  wl  q   vss sg13_lv_nmos w={access_w*1u} l=0.13u
+ as={access_w*0.34p} ad={access_w*0.34p} ps={2*(access_w+0.34)*1u} pd={2*(access_w+0.34)*1u}
xacc_qb blb wl  qb  vss sg13_lv_nmos w={access_w*1u} l=0.13u
+ as={access_w*0.34p} ad={access_w*0.34p} ps={2*(access_w+0.34)*1u} pd={2*(access_w+0.34)*1u}
xrd_top rbl rwl rd  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd_bot rd  q   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* drain of an unselected cell's access gate, source on a stored level
.subckt sweep_drain bitline stored vss
xacc bitline vss stored vss sg13_lv_nmos w={access_w*1u} l=0.13u
+ as={access_w*0.34p} ad={access_w*0.34p} ps={2*(access_w+0.34)*1u} pd={2*(access_w+0.34)*1u}
.ends

* -----------------------------------------------------------------------------
* Selected cell, holding 0 so that bl discharges
* -----------------------------------------------------------------------------
* wl steps in 10 ps from an ideal source, not a kit buffer, so that the
* discharge starts with the gate at VDD as in the model.
vdd  vdd  0 {vdd}
vwl  wl   0 pulse(0 {vdd} 100p 10p 10p 2n 4n)
vrwl rwl  0 0
vrbl rbl  0 {vdd}
vone one  0 {vdd}
xdut wl rwl bl blb rbl vdd 0 sweep_cell
.ic v(bl)={vdd} v(blb)={vdd} v(xdut.q)=0 v(xdut.qb)={vdd}

* -----------------------------------------------------------------------------
* Column load on both bitlines
* -----------------------------------------------------------------------------
* 8.5 fF of Metal2 and 15 unselected drains, 8 of them on a stored 0
cbl  bl  0 8.5f
cblb blb 0 8.5f
xbl1  bl  0   0 sweep_drain
xbl2  bl  0   0 sweep_drain
xbl3  bl  0   0 sweep_drain
xbl4  bl  0   0 sweep_drain
xbl5  bl  0   0 sweep_drain
xbl6  bl  0   0 sweep_drain
xbl7  bl  0   0 sweep_drain
xbl8  bl  0   0 sweep_drain
xbl9  bl  one 0 sweep_drain
xbl10 bl  one 0 sweep_drain
xbl11 bl  one 0 sweep_drain
xbl12 bl  one 0 sweep_drain
xbl13 bl  one 0 sweep_drain
xbl14 bl  one 0 sweep_drain
xbl15 bl  one 0 sweep_drain
xblb1  blb 0   0 sweep_drain
xblb2  blb 0   0 sweep_drain
xblb3  blb 0   0 sweep_drain
xblb4  blb 0   0 sweep_drain
xblb5  blb 0   0 sweep_drain
xblb6  blb 0   0 sweep_drain
xblb7  blb 0   0 sweep_drain
xblb8  blb 0   0 sweep_drain
xblb9  blb one 0 sweep_drain
xblb10 blb one 0 sweep_drain
xblb11 blb one 0 sweep_drain
xblb12 blb one 0 sweep_drain
xblb13 blb one 0 sweep_drain
xblb14 blb one 0 sweep_drain
xblb15 blb one 0 sweep_drain

* -----------------------------------------------------------------------------
* Load probe
* -----------------------------------------------------------------------------
* A copy of the bl load is ramped from VDD to VDD/2 in 1 ns; its charge over
* that swing gives C_load for the model.
vprobe probe 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd/2})
cprobe probe 0 8.5f
xpr1  probe 0   0 sweep_drain
xpr2  probe 0   0 sweep_drain
xpr3  probe 0   0 sweep_drain
xpr4  probe 0   0 sweep_drain
xpr5  probe 0   0 sweep_drain
xpr6  probe 0   0 sweep_drain
xpr7  probe 0   0 sweep_drain
xpr8  probe 0   0 sweep_drain
xpr9  probe one 0 sweep_drain
xpr10 probe one 0 sweep_drain
xpr11 probe one 0 sweep_drain
xpr12 probe one 0 sweep_drain
xpr13 probe one 0 sweep_drain
xpr14 probe one 0 sweep_drain
xpr15 probe one 0 sweep_drain

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
.tran 1p 1.5n
.meas tran q_before find v(xdut.q) at=90p
.meas tran t_read trig v(wl) val={vdd/2} rise=1 targ v(bl) val={vdd/2} fall=1
.meas tran probe_charge integ i(vprobe) from=0.2n to=1.2n
.meas tran c_load param='probe_charge/(vdd/2)'
.meas tran blb_min min v(blb) from=100p to=1.5n
.end
