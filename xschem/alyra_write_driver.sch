v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_write_driver.sch    bitline write driver} -240 -420 0 0 0.4 0.4 {}
T {data inverter} -240 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=din_b}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=din}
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
C {lab_pin.sym} -140 -190 0 0 {name=l5 lab=din_b}
C {lab_pin.sym} -180 -160 0 0 {name=l6 lab=din}
C {lab_pin.sym} -140 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -140 -160 0 0 {name=l8 lab=vss}
T {drives two stack gates only} -100 -280 0 0 0.2 0.2 {}
T {bl pull-down, writes a 0} 100 -340 0 0 0.3 0.3 {}
C {alyra_nmos.sym} 160 -260 0 0 {name=M3
w=0.8u
l=0.13u
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
}
C {lab_pin.sym} 180 -290 0 0 {name=l9 lab=bl}
C {lab_pin.sym} 140 -260 0 0 {name=l10 lab=write}
C {lab_pin.sym} 180 -230 0 0 {name=l11 lab=pull_bl}
C {lab_pin.sym} 180 -260 0 0 {name=l12 lab=vss}
C {alyra_nmos.sym} 160 -160 0 0 {name=M4
w=0.8u
l=0.13u
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
}
C {lab_pin.sym} 180 -190 0 0 {name=l13 lab=pull_bl}
C {lab_pin.sym} 140 -160 0 0 {name=l14 lab=din_b}
C {lab_pin.sym} 180 -130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 -160 0 0 {name=l16 lab=vss}
T {series pair of 0.4 um equivalent, well above the 0.15 um access gate, pulls 40 fF to 0.1 V in 0.35 ns} 220 -280 0 0 0.2 0.2 {}
T {blb pull-down, writes a 1} 460 -340 0 0 0.3 0.3 {}
C {alyra_nmos.sym} 520 -260 0 0 {name=M5
w=0.8u
l=0.13u
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
}
C {lab_pin.sym} 540 -290 0 0 {name=l17 lab=blb}
C {lab_pin.sym} 500 -260 0 0 {name=l18 lab=write}
C {lab_pin.sym} 540 -230 0 0 {name=l19 lab=pull_blb}
C {lab_pin.sym} 540 -260 0 0 {name=l20 lab=vss}
C {alyra_nmos.sym} 520 -160 0 0 {name=M6
w=0.8u
l=0.13u
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
}
C {lab_pin.sym} 540 -190 0 0 {name=l21 lab=pull_blb}
C {lab_pin.sym} 500 -160 0 0 {name=l22 lab=din}
C {lab_pin.sym} 540 -130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 -160 0 0 {name=l24 lab=vss}
T {same stack as the bl side} 580 -280 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=din}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=write}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=bl}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=blb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
