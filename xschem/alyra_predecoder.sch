v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_predecoder.sch    static 2-to-4 row predecoder} -240 -420 0 0 0.4 0.4 {}
T {address complements} -240 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.9u
l=0.13u
as=0.306p
ad=0.306p
ps=2.48u
pd=2.48u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=a0_b}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=a0}
C {lab_pin.sym} -140 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l4 lab=vdd}
C {alyra_nmos.sym} -160 -160 0 0 {name=M2
w=0.45u
l=0.13u
as=0.153p
ad=0.153p
ps=1.58u
pd=1.58u
}
C {lab_pin.sym} -140 -190 0 0 {name=l5 lab=a0_b}
C {lab_pin.sym} -180 -160 0 0 {name=l6 lab=a0}
C {lab_pin.sym} -140 -130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -140 -160 0 0 {name=l8 lab=vss}
C {alyra_pmos.sym} -160 -60 0 0 {name=M3
w=0.9u
l=0.13u
as=0.306p
ad=0.306p
ps=2.48u
pd=2.48u
}
C {lab_pin.sym} -140 -90 0 0 {name=l9 lab=a1_b}
C {lab_pin.sym} -180 -60 0 0 {name=l10 lab=a1}
C {lab_pin.sym} -140 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l12 lab=vdd}
C {alyra_nmos.sym} -160 40 0 0 {name=M4
w=0.45u
l=0.13u
as=0.153p
ad=0.153p
ps=1.58u
pd=1.58u
}
C {lab_pin.sym} -140 10 0 0 {name=l13 lab=a1_b}
C {lab_pin.sym} -180 40 0 0 {name=l14 lab=a1}
C {lab_pin.sym} -140 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -140 40 0 0 {name=l16 lab=vss}
T {0.9/0.45 um, each drives
two NAND2 inputs} -240 100 0 0 0.2 0.2 {}
T {y0 = !a1 & !a0} 120 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} 200 -260 0 0 {name=M5
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 220 -290 0 0 {name=l17 lab=y0_b}
C {lab_pin.sym} 180 -260 0 0 {name=l18 lab=a1_b}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l20 lab=vdd}
C {alyra_pmos.sym} 200 -160 0 0 {name=M6
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 220 -190 0 0 {name=l21 lab=y0_b}
C {lab_pin.sym} 180 -160 0 0 {name=l22 lab=a0_b}
C {lab_pin.sym} 220 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 -160 0 0 {name=l24 lab=vdd}
C {alyra_nmos.sym} 200 -60 0 0 {name=M7
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 220 -90 0 0 {name=l25 lab=y0_b}
C {lab_pin.sym} 180 -60 0 0 {name=l26 lab=a0_b}
C {lab_pin.sym} 220 -30 0 0 {name=l27 lab=stack0}
C {lab_pin.sym} 220 -60 0 0 {name=l28 lab=vss}
C {alyra_nmos.sym} 200 40 0 0 {name=M8
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 220 10 0 0 {name=l29 lab=stack0}
C {lab_pin.sym} 180 40 0 0 {name=l30 lab=a1_b}
C {lab_pin.sym} 220 70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l32 lab=vss}
C {alyra_pmos.sym} 200 140 0 0 {name=M9
w=1.2u
l=0.13u
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
}
C {lab_pin.sym} 220 110 0 0 {name=l33 lab=y0}
C {lab_pin.sym} 180 140 0 0 {name=l34 lab=y0_b}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l36 lab=vdd}
C {alyra_nmos.sym} 200 240 0 0 {name=M10
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 220 210 0 0 {name=l37 lab=y0}
C {lab_pin.sym} 180 240 0 0 {name=l38 lab=y0_b}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l40 lab=vss}
T {0.6 um NAND2, then a 1.2/0.6 um
inverter for four NAND3 inputs
and 8.5 fF of line} 120 300 0 0 0.2 0.2 {}
T {y1 = !a1 & a0} 480 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} 560 -260 0 0 {name=M11
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 580 -290 0 0 {name=l41 lab=y1_b}
C {lab_pin.sym} 540 -260 0 0 {name=l42 lab=a1_b}
C {lab_pin.sym} 580 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l44 lab=vdd}
C {alyra_pmos.sym} 560 -160 0 0 {name=M12
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 580 -190 0 0 {name=l45 lab=y1_b}
C {lab_pin.sym} 540 -160 0 0 {name=l46 lab=a0}
C {lab_pin.sym} 580 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=l48 lab=vdd}
C {alyra_nmos.sym} 560 -60 0 0 {name=M13
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 580 -90 0 0 {name=l49 lab=y1_b}
C {lab_pin.sym} 540 -60 0 0 {name=l50 lab=a0}
C {lab_pin.sym} 580 -30 0 0 {name=l51 lab=stack1}
C {lab_pin.sym} 580 -60 0 0 {name=l52 lab=vss}
C {alyra_nmos.sym} 560 40 0 0 {name=M14
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 580 10 0 0 {name=l53 lab=stack1}
C {lab_pin.sym} 540 40 0 0 {name=l54 lab=a1_b}
C {lab_pin.sym} 580 70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 580 40 0 0 {name=l56 lab=vss}
C {alyra_pmos.sym} 560 140 0 0 {name=M15
w=1.2u
l=0.13u
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
}
C {lab_pin.sym} 580 110 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 540 140 0 0 {name=l58 lab=y1_b}
C {lab_pin.sym} 580 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 580 140 0 0 {name=l60 lab=vdd}
C {alyra_nmos.sym} 560 240 0 0 {name=M16
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 580 210 0 0 {name=l61 lab=y1}
C {lab_pin.sym} 540 240 0 0 {name=l62 lab=y1_b}
C {lab_pin.sym} 580 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l64 lab=vss}
T {sized as y0} 480 300 0 0 0.2 0.2 {}
T {y2 = a1 & !a0} 840 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} 920 -260 0 0 {name=M17
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 940 -290 0 0 {name=l65 lab=y2_b}
C {lab_pin.sym} 900 -260 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 940 -230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 940 -260 0 0 {name=l68 lab=vdd}
C {alyra_pmos.sym} 920 -160 0 0 {name=M18
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 940 -190 0 0 {name=l69 lab=y2_b}
C {lab_pin.sym} 900 -160 0 0 {name=l70 lab=a0_b}
C {lab_pin.sym} 940 -130 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 940 -160 0 0 {name=l72 lab=vdd}
C {alyra_nmos.sym} 920 -60 0 0 {name=M19
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 940 -90 0 0 {name=l73 lab=y2_b}
C {lab_pin.sym} 900 -60 0 0 {name=l74 lab=a0_b}
C {lab_pin.sym} 940 -30 0 0 {name=l75 lab=stack2}
C {lab_pin.sym} 940 -60 0 0 {name=l76 lab=vss}
C {alyra_nmos.sym} 920 40 0 0 {name=M20
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 940 10 0 0 {name=l77 lab=stack2}
C {lab_pin.sym} 900 40 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 940 70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 940 40 0 0 {name=l80 lab=vss}
C {alyra_pmos.sym} 920 140 0 0 {name=M21
w=1.2u
l=0.13u
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
}
C {lab_pin.sym} 940 110 0 0 {name=l81 lab=y2}
C {lab_pin.sym} 900 140 0 0 {name=l82 lab=y2_b}
C {lab_pin.sym} 940 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 940 140 0 0 {name=l84 lab=vdd}
C {alyra_nmos.sym} 920 240 0 0 {name=M22
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 940 210 0 0 {name=l85 lab=y2}
C {lab_pin.sym} 900 240 0 0 {name=l86 lab=y2_b}
C {lab_pin.sym} 940 270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l88 lab=vss}
T {sized as y0} 840 300 0 0 0.2 0.2 {}
T {y3 = a1 & a0} 1200 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} 1280 -260 0 0 {name=M23
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1300 -290 0 0 {name=l89 lab=y3_b}
C {lab_pin.sym} 1260 -260 0 0 {name=l90 lab=a1}
C {lab_pin.sym} 1300 -230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 -260 0 0 {name=l92 lab=vdd}
C {alyra_pmos.sym} 1280 -160 0 0 {name=M24
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1300 -190 0 0 {name=l93 lab=y3_b}
C {lab_pin.sym} 1260 -160 0 0 {name=l94 lab=a0}
C {lab_pin.sym} 1300 -130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1300 -160 0 0 {name=l96 lab=vdd}
C {alyra_nmos.sym} 1280 -60 0 0 {name=M25
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1300 -90 0 0 {name=l97 lab=y3_b}
C {lab_pin.sym} 1260 -60 0 0 {name=l98 lab=a0}
C {lab_pin.sym} 1300 -30 0 0 {name=l99 lab=stack3}
C {lab_pin.sym} 1300 -60 0 0 {name=l100 lab=vss}
C {alyra_nmos.sym} 1280 40 0 0 {name=M26
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1300 10 0 0 {name=l101 lab=stack3}
C {lab_pin.sym} 1260 40 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 1300 70 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1300 40 0 0 {name=l104 lab=vss}
C {alyra_pmos.sym} 1280 140 0 0 {name=M27
w=1.2u
l=0.13u
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
}
C {lab_pin.sym} 1300 110 0 0 {name=l105 lab=y3}
C {lab_pin.sym} 1260 140 0 0 {name=l106 lab=y3_b}
C {lab_pin.sym} 1300 170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1300 140 0 0 {name=l108 lab=vdd}
C {alyra_nmos.sym} 1280 240 0 0 {name=M28
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1300 210 0 0 {name=l109 lab=y3}
C {lab_pin.sym} 1260 240 0 0 {name=l110 lab=y3_b}
C {lab_pin.sym} 1300 270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l112 lab=vss}
T {sized as y0} 1200 300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=a1}
C {opin.sym} -400 -240 0 0 {name=p3 lab=y0}
C {opin.sym} -400 -210 0 0 {name=p4 lab=y1}
C {opin.sym} -400 -180 0 0 {name=p5 lab=y2}
C {opin.sym} -400 -150 0 0 {name=p6 lab=y3}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
