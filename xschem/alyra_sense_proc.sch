v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_sense_proc.sch    processor read sense and set-reset latch} -240 -560 0 0 0.4 0.4 {}
T {sense inverters} -240 -460 0 0 0.3 0.3 {}
T {trip near 0.58 V at tt, light} -240 -420 0 0 0.2 0.2 {}
T {load on the bitline} -240 -400 0 0 0.2 0.2 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=bl_low}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=bl}
C {lab_pin.sym} -140 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l4 lab=vdd}
C {alyra_nmos.sym} -160 -160 0 0 {name=M2
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -190 0 0 {name=l5 lab=bl_low}
C {lab_pin.sym} -180 -160 0 0 {name=l6 lab=bl}
C {lab_pin.sym} -140 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -140 -160 0 0 {name=l8 lab=vss}
C {alyra_pmos.sym} -160 -40 0 0 {name=M3
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 -70 0 0 {name=l9 lab=blb_low}
C {lab_pin.sym} -180 -40 0 0 {name=l10 lab=blb}
C {lab_pin.sym} -140 -10 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -140 -40 0 0 {name=l12 lab=vdd}
C {alyra_nmos.sym} -160 60 0 0 {name=M4
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 30 0 0 {name=l13 lab=blb_low}
C {lab_pin.sym} -180 60 0 0 {name=l14 lab=blb}
C {lab_pin.sym} -140 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -140 60 0 0 {name=l16 lab=vss}
T {latch} 280 -460 0 0 0.3 0.3 {}
T {pull-ups at L 0.2 um, so a stack of} 280 -420 0 0 0.2 0.2 {}
T {half the width still flips the} 280 -400 0 0 0.2 0.2 {}
T {latch at sf} 280 -380 0 0 0.2 0.2 {}
C {alyra_pmos.sym} 360 -260 0 0 {name=M5
w=0.15u
l=0.2u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 380 -290 0 0 {name=l17 lab=state}
C {lab_pin.sym} 340 -260 0 0 {name=l18 lab=state_b}
C {lab_pin.sym} 380 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -260 0 0 {name=l20 lab=vdd}
C {alyra_nmos.sym} 360 -160 0 0 {name=M6
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 380 -190 0 0 {name=l21 lab=state}
C {lab_pin.sym} 340 -160 0 0 {name=l22 lab=state_b}
C {lab_pin.sym} 380 -130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=l24 lab=vss}
C {alyra_pmos.sym} 360 -40 0 0 {name=M7
w=0.15u
l=0.2u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 380 -70 0 0 {name=l25 lab=state_b}
C {lab_pin.sym} 340 -40 0 0 {name=l26 lab=state}
C {lab_pin.sym} 380 -10 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -40 0 0 {name=l28 lab=vdd}
C {alyra_nmos.sym} 360 60 0 0 {name=M8
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 380 30 0 0 {name=l29 lab=state_b}
C {lab_pin.sym} 340 60 0 0 {name=l30 lab=state}
C {lab_pin.sym} 380 90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 60 0 0 {name=l32 lab=vss}
T {set and reset stacks} 800 -460 0 0 0.3 0.3 {}
T {read next to the latch, so a write} 800 -420 0 0 0.2 0.2 {}
T {moves only the tail node} 800 -400 0 0 0.2 0.2 {}
C {alyra_nmos.sym} 880 -260 0 0 {name=M9
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} 900 -290 0 0 {name=l33 lab=state_b}
C {lab_pin.sym} 860 -260 0 0 {name=l34 lab=read}
C {lab_pin.sym} 900 -230 0 0 {name=l35 lab=set_tail}
C {lab_pin.sym} 900 -260 0 0 {name=l36 lab=vss}
C {alyra_nmos.sym} 880 -160 0 0 {name=M10
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} 900 -190 0 0 {name=l37 lab=set_tail}
C {lab_pin.sym} 860 -160 0 0 {name=l38 lab=blb_low}
C {lab_pin.sym} 900 -130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 900 -160 0 0 {name=l40 lab=vss}
C {alyra_nmos.sym} 880 -40 0 0 {name=M11
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} 900 -70 0 0 {name=l41 lab=state}
C {lab_pin.sym} 860 -40 0 0 {name=l42 lab=read}
C {lab_pin.sym} 900 -10 0 0 {name=l43 lab=reset_tail}
C {lab_pin.sym} 900 -40 0 0 {name=l44 lab=vss}
C {alyra_nmos.sym} 880 60 0 0 {name=M12
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} 900 30 0 0 {name=l45 lab=reset_tail}
C {lab_pin.sym} 860 60 0 0 {name=l46 lab=bl_low}
C {lab_pin.sym} 900 90 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 900 60 0 0 {name=l48 lab=vss}
T {output} 1320 -460 0 0 0.3 0.3 {}
T {drives a buffer input and 10 fF} 1320 -420 0 0 0.2 0.2 {}
C {alyra_pmos.sym} 1400 -260 0 0 {name=M13
w=0.5u
l=0.13u
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 1420 -290 0 0 {name=l49 lab=proc_dout}
C {lab_pin.sym} 1380 -260 0 0 {name=l50 lab=state_b}
C {lab_pin.sym} 1420 -230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 -260 0 0 {name=l52 lab=vdd}
C {alyra_nmos.sym} 1400 -160 0 0 {name=M14
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1420 -190 0 0 {name=l53 lab=proc_dout}
C {lab_pin.sym} 1380 -160 0 0 {name=l54 lab=state_b}
C {lab_pin.sym} 1420 -130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 -160 0 0 {name=l56 lab=vss}
C {iopin.sym} -520 -260 0 0 {name=p1 lab=bl}
C {iopin.sym} -520 -230 0 0 {name=p2 lab=blb}
C {ipin.sym} -520 -200 0 0 {name=p3 lab=read}
C {opin.sym} -520 -170 0 0 {name=p4 lab=proc_dout}
C {iopin.sym} -520 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -520 -110 0 0 {name=p6 lab=vss}
