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
C {ipin.sym} -520 -260 0 0 {name=p1 lab=rwl_replica}
C {ipin.sym} -520 -230 0 0 {name=p2 lab=pre_d_b}
C {iopin.sym} -520 -200 0 0 {name=p3 lab=rbl}
C {opin.sym} -520 -170 0 0 {name=p4 lab=done}
C {iopin.sym} -520 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -520 -110 0 0 {name=p6 lab=vss}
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
