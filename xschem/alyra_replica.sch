v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_replica.sch    replica read bitline for the datapath window} -240 -560 0 0 0.4 0.4 {}
T {rbl precharge} -240 -460 0 0 0.3 0.3 {}
T {same device as the column's} -240 -420 0 0 0.2 0.2 {}
T {rbl precharge} -240 -400 0 0 0.2 0.2 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=rbl}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=pre_d_b}
C {lab_pin.sym} -140 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l4 lab=vdd}
T {sense inverter} -240 -160 0 0 0.3 0.3 {}
T {same sizes and trip as the} -240 -120 0 0 0.2 0.2 {}
T {datapath sense inverter} -240 -100 0 0 0.2 0.2 {}
C {alyra_pmos.sym} -160 -20 0 0 {name=M2
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 -50 0 0 {name=l5 lab=sensed_b}
C {lab_pin.sym} -180 -20 0 0 {name=l6 lab=rbl}
C {lab_pin.sym} -140 10 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -140 -20 0 0 {name=l8 lab=vdd}
C {alyra_nmos.sym} -160 80 0 0 {name=M3
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 50 0 0 {name=l9 lab=sensed_b}
C {lab_pin.sym} -180 80 0 0 {name=l10 lab=rbl}
C {lab_pin.sym} -140 110 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -140 80 0 0 {name=l12 lab=vss}
T {weak read stack} 280 -460 0 0 0.3 0.3 {}
T {six cell-size devices in series, the lower} 280 -420 0 0 0.2 0.2 {}
T {five always on, take about twice as long} 280 -400 0 0 0.2 0.2 {}
T {as a 4 sigma slow cell at every corner.} 280 -380 0 0 0.2 0.2 {}
T {Minimum L keeps the cell's threshold and} 280 -360 0 0 0.2 0.2 {}
T {corner trends. A longer NMOS has a lower} 280 -340 0 0 0.2 0.2 {}
T {threshold (reverse short-channel effect)} 280 -320 0 0 0.2 0.2 {}
T {and would track poorly.} 280 -300 0 0 0.2 0.2 {}
C {alyra_nmos.sym} 360 -260 0 0 {name=M4
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 -290 0 0 {name=l13 lab=rbl}
C {lab_pin.sym} 340 -260 0 0 {name=l14 lab=rwl_replica}
C {lab_pin.sym} 380 -230 0 0 {name=l15 lab=stack1}
C {lab_pin.sym} 380 -260 0 0 {name=l16 lab=vss}
C {alyra_nmos.sym} 360 -160 0 0 {name=M5
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 -190 0 0 {name=l17 lab=stack1}
C {lab_pin.sym} 340 -160 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 380 -130 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 380 -160 0 0 {name=l20 lab=vss}
C {alyra_nmos.sym} 360 -60 0 0 {name=M6
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 -90 0 0 {name=l21 lab=stack2}
C {lab_pin.sym} 340 -60 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 380 -30 0 0 {name=l23 lab=stack3}
C {lab_pin.sym} 380 -60 0 0 {name=l24 lab=vss}
C {alyra_nmos.sym} 360 40 0 0 {name=M7
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 10 0 0 {name=l25 lab=stack3}
C {lab_pin.sym} 340 40 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 380 70 0 0 {name=l27 lab=stack4}
C {lab_pin.sym} 380 40 0 0 {name=l28 lab=vss}
C {alyra_nmos.sym} 360 140 0 0 {name=M8
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 110 0 0 {name=l29 lab=stack4}
C {lab_pin.sym} 340 140 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 380 170 0 0 {name=l31 lab=stack5}
C {lab_pin.sym} 380 140 0 0 {name=l32 lab=vss}
C {alyra_nmos.sym} 360 240 0 0 {name=M9
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 380 210 0 0 {name=l33 lab=stack5}
C {lab_pin.sym} 340 240 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 380 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=l36 lab=vss}
T {rbl load} 800 -460 0 0 0.3 0.3 {}
T {16 off read-stack drains, as on a} 800 -420 0 0 0.2 0.2 {}
T {column rbl} 800 -400 0 0 0.2 0.2 {}
C {alyra_nmos.sym} 880 -260 0 0 {name=M10
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 900 -290 0 0 {name=l37 lab=rbl}
C {lab_pin.sym} 860 -260 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 900 -230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 900 -260 0 0 {name=l40 lab=vss}
C {alyra_nmos.sym} 1040 -260 0 0 {name=M11
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1060 -290 0 0 {name=l41 lab=rbl}
C {lab_pin.sym} 1020 -260 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1060 -230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 -260 0 0 {name=l44 lab=vss}
C {alyra_nmos.sym} 1200 -260 0 0 {name=M12
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1220 -290 0 0 {name=l45 lab=rbl}
C {lab_pin.sym} 1180 -260 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -260 0 0 {name=l48 lab=vss}
C {alyra_nmos.sym} 1360 -260 0 0 {name=M13
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1380 -290 0 0 {name=l49 lab=rbl}
C {lab_pin.sym} 1340 -260 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1380 -230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1380 -260 0 0 {name=l52 lab=vss}
C {alyra_nmos.sym} 880 -160 0 0 {name=M14
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 900 -190 0 0 {name=l53 lab=rbl}
C {lab_pin.sym} 860 -160 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 900 -130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 900 -160 0 0 {name=l56 lab=vss}
C {alyra_nmos.sym} 1040 -160 0 0 {name=M15
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1060 -190 0 0 {name=l57 lab=rbl}
C {lab_pin.sym} 1020 -160 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1060 -130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1060 -160 0 0 {name=l60 lab=vss}
C {alyra_nmos.sym} 1200 -160 0 0 {name=M16
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1220 -190 0 0 {name=l61 lab=rbl}
C {lab_pin.sym} 1180 -160 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 -130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -160 0 0 {name=l64 lab=vss}
C {alyra_nmos.sym} 1360 -160 0 0 {name=M17
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1380 -190 0 0 {name=l65 lab=rbl}
C {lab_pin.sym} 1340 -160 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1380 -130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1380 -160 0 0 {name=l68 lab=vss}
C {alyra_nmos.sym} 880 -60 0 0 {name=M18
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 900 -90 0 0 {name=l69 lab=rbl}
C {lab_pin.sym} 860 -60 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 900 -30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 900 -60 0 0 {name=l72 lab=vss}
C {alyra_nmos.sym} 1040 -60 0 0 {name=M19
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1060 -90 0 0 {name=l73 lab=rbl}
C {lab_pin.sym} 1020 -60 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 -60 0 0 {name=l76 lab=vss}
C {alyra_nmos.sym} 1200 -60 0 0 {name=M20
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1220 -90 0 0 {name=l77 lab=rbl}
C {lab_pin.sym} 1180 -60 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 -60 0 0 {name=l80 lab=vss}
C {alyra_nmos.sym} 1360 -60 0 0 {name=M21
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1380 -90 0 0 {name=l81 lab=rbl}
C {lab_pin.sym} 1340 -60 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1380 -30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1380 -60 0 0 {name=l84 lab=vss}
C {alyra_nmos.sym} 880 40 0 0 {name=M22
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 900 10 0 0 {name=l85 lab=rbl}
C {lab_pin.sym} 860 40 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 900 70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 40 0 0 {name=l88 lab=vss}
C {alyra_nmos.sym} 1040 40 0 0 {name=M23
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1060 10 0 0 {name=l89 lab=rbl}
C {lab_pin.sym} 1020 40 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1060 70 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 40 0 0 {name=l92 lab=vss}
C {alyra_nmos.sym} 1200 40 0 0 {name=M24
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1220 10 0 0 {name=l93 lab=rbl}
C {lab_pin.sym} 1180 40 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1220 70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 40 0 0 {name=l96 lab=vss}
C {alyra_nmos.sym} 1360 40 0 0 {name=M25
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1380 10 0 0 {name=l97 lab=rbl}
C {lab_pin.sym} 1340 40 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1380 70 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1380 40 0 0 {name=l100 lab=vss}
T {rbl wire} 1640 -460 0 0 0.3 0.3 {}
T {value replaced by the build} 1640 -420 0 0 0.2 0.2 {}
T {from the column extraction} 1640 -390 0 0 0.2 0.2 {}
C {capa.sym} 1680 -230 0 0 {name=C1
value=8.5f
}
C {lab_pin.sym} 1680 -260 0 0 {name=l101 lab=rbl}
C {lab_pin.sym} 1680 -200 0 0 {name=l102 lab=vss}
C {ipin.sym} -520 -260 0 0 {name=p1 lab=rwl_replica}
C {ipin.sym} -520 -230 0 0 {name=p2 lab=pre_d_b}
C {opin.sym} -520 -200 0 0 {name=p3 lab=done}
C {iopin.sym} -520 -170 0 0 {name=p4 lab=vdd}
C {iopin.sym} -520 -140 0 0 {name=p5 lab=vss}
T {done buffer} -240 200 0 0 0.3 0.3 {}
T {two stages unload the sense inverter} -240 240 0 0 0.2 0.2 {}
T {and sharpen the slow done edge} -240 260 0 0 0.2 0.2 {}
C {alyra_pmos.sym} -160 320 0 0 {name=M26
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 290 0 0 {name=l200 lab=sensed}
C {lab_pin.sym} -180 320 0 0 {name=l201 lab=sensed_b}
C {lab_pin.sym} -140 350 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} -140 320 0 0 {name=l203 lab=vdd}
C {alyra_nmos.sym} -160 420 0 0 {name=M27
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 390 0 0 {name=l204 lab=sensed}
C {lab_pin.sym} -180 420 0 0 {name=l205 lab=sensed_b}
C {lab_pin.sym} -140 450 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -140 420 0 0 {name=l207 lab=vss}
C {alyra_pmos.sym} -160 520 0 0 {name=M28
w=1.2u
l=0.13u
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
}
C {lab_pin.sym} -140 490 0 0 {name=l208 lab=done}
C {lab_pin.sym} -180 520 0 0 {name=l209 lab=sensed}
C {lab_pin.sym} -140 550 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} -140 520 0 0 {name=l211 lab=vdd}
C {alyra_nmos.sym} -160 620 0 0 {name=M29
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} -140 590 0 0 {name=l212 lab=done}
C {lab_pin.sym} -180 620 0 0 {name=l213 lab=sensed}
C {lab_pin.sym} -140 650 0 0 {name=l214 lab=vss}
C {lab_pin.sym} -140 620 0 0 {name=l215 lab=vss}
