v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_precharge.sch    bitline precharge and equaliser} -240 -560 0 0 0.4 0.4 {}
T {bl and blb precharge} -240 -460 0 0 0.3 0.3 {}
T {minimum width recovers a full swing} -240 -420 0 0 0.2 0.2 {}
T {in under 1 ns at ss and keeps the} -240 -400 0 0 0.2 0.2 {}
T {load on pre_p_b small} -240 -380 0 0 0.2 0.2 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=bl}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=pre_p_b}
C {lab_pin.sym} -140 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l4 lab=vdd}
C {alyra_pmos.sym} -160 -140 0 0 {name=M2
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -170 0 0 {name=l5 lab=blb}
C {lab_pin.sym} -180 -140 0 0 {name=l6 lab=pre_p_b}
C {lab_pin.sym} -140 -110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -140 -140 0 0 {name=l8 lab=vdd}
T {equaliser} 280 -460 0 0 0.3 0.3 {}
T {minimum width, it only evens} 280 -420 0 0 0.2 0.2 {}
T {out the pair} 280 -400 0 0 0.2 0.2 {}
C {alyra_pmos.sym} 360 -260 0 0 {name=M3
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 380 -290 0 0 {name=l9 lab=bl}
C {lab_pin.sym} 340 -260 0 0 {name=l10 lab=pre_p_b}
C {lab_pin.sym} 380 -230 0 0 {name=l11 lab=blb}
C {lab_pin.sym} 380 -260 0 0 {name=l12 lab=vdd}
T {rbl precharge} 800 -460 0 0 0.3 0.3 {}
T {minimum width, copied exactly} 800 -420 0 0 0.2 0.2 {}
T {in the replica} 800 -400 0 0 0.2 0.2 {}
C {alyra_pmos.sym} 880 -260 0 0 {name=M4
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 900 -290 0 0 {name=l13 lab=rbl}
C {lab_pin.sym} 860 -260 0 0 {name=l14 lab=pre_d_b}
C {lab_pin.sym} 900 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 -260 0 0 {name=l16 lab=vdd}
C {ipin.sym} -520 -260 0 0 {name=p1 lab=pre_p_b}
C {ipin.sym} -520 -230 0 0 {name=p2 lab=pre_d_b}
C {iopin.sym} -520 -200 0 0 {name=p3 lab=bl}
C {iopin.sym} -520 -170 0 0 {name=p4 lab=blb}
C {iopin.sym} -520 -140 0 0 {name=p5 lab=rbl}
C {iopin.sym} -520 -110 0 0 {name=p6 lab=vdd}
