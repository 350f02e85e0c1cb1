v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_data_register.sch    write-data register with load enable} -640 -560 0 0 0.4 0.4 {}
T {load and clock inverters, minimum size: each drives four gates of its own register} -640 -480 0 0 0.2 0.2 {}
T {input select: d when load is high, q when low, so the word is kept on every other edge; the d gate is 0.25 um long, so d reaches the master later and its hold at ff stays well under 0.1 ns} -240 -480 0 0 0.2 0.2 {}
T {master, open while clk is low; the keeper closes on the same edges, so it never fights the gate} 160 -520 0 0 0.2 0.2 {}
T {slave, open while clk is high} 760 -480 0 0 0.2 0.2 {}
T {output 0.3/0.6 um: drives the din route (about 6 fF) and the column's data inverter} 960 -480 0 0 0.2 0.2 {}
T {keepers, minimum size, off while their latch is open} 1160 -520 0 0 0.2 0.2 {}
C {alyra_nmos.sym} -600 -200 0 0 {name=M1
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -580 -230 0 0 {name=l1 lab=load_b}
C {lab_pin.sym} -620 -200 0 0 {name=l2 lab=load}
C {lab_pin.sym} -580 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l4 lab=vss}
C {alyra_pmos.sym} -600 -300 0 0 {name=M2
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -580 -330 0 0 {name=l5 lab=load_b}
C {lab_pin.sym} -620 -300 0 0 {name=l6 lab=load}
C {lab_pin.sym} -580 -270 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l8 lab=vdd}
C {alyra_nmos.sym} -400 -200 0 0 {name=M3
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -380 -230 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} -420 -200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -380 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l12 lab=vss}
C {alyra_pmos.sym} -400 -300 0 0 {name=M4
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -380 -330 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} -420 -300 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -380 -270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -380 -300 0 0 {name=l16 lab=vdd}
C {alyra_nmos.sym} -200 -200 0 0 {name=M5
w=0.15u
l=0.25u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -180 -230 0 0 {name=l17 lab=sel}
C {lab_pin.sym} -220 -200 0 0 {name=l18 lab=load}
C {lab_pin.sym} -180 -170 0 0 {name=l19 lab=d}
C {lab_pin.sym} -180 -200 0 0 {name=l20 lab=vss}
C {alyra_pmos.sym} -200 -300 0 0 {name=M6
w=0.3u
l=0.25u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -180 -330 0 0 {name=l21 lab=sel}
C {lab_pin.sym} -220 -300 0 0 {name=l22 lab=load_b}
C {lab_pin.sym} -180 -270 0 0 {name=l23 lab=d}
C {lab_pin.sym} -180 -300 0 0 {name=l24 lab=vdd}
C {alyra_nmos.sym} 0 -200 0 0 {name=M7
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=sel}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=load_b}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=q}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=vss}
C {alyra_pmos.sym} 0 -300 0 0 {name=M8
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 20 -330 0 0 {name=l29 lab=sel}
C {lab_pin.sym} -20 -300 0 0 {name=l30 lab=load}
C {lab_pin.sym} 20 -270 0 0 {name=l31 lab=q}
C {lab_pin.sym} 20 -300 0 0 {name=l32 lab=vdd}
C {alyra_nmos.sym} 200 -200 0 0 {name=M9
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 220 -230 0 0 {name=l33 lab=m}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} 220 -170 0 0 {name=l35 lab=sel}
C {lab_pin.sym} 220 -200 0 0 {name=l36 lab=vss}
C {alyra_pmos.sym} 200 -300 0 0 {name=M10
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 220 -330 0 0 {name=l37 lab=m}
C {lab_pin.sym} 180 -300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 220 -270 0 0 {name=l39 lab=sel}
C {lab_pin.sym} 220 -300 0 0 {name=l40 lab=vdd}
C {alyra_nmos.sym} 400 -200 0 0 {name=M11
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 420 -230 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 380 -200 0 0 {name=l42 lab=m}
C {lab_pin.sym} 420 -170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l44 lab=vss}
C {alyra_pmos.sym} 400 -300 0 0 {name=M12
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 420 -330 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=m}
C {lab_pin.sym} 420 -270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l48 lab=vdd}
C {alyra_pmos.sym} 600 -400 0 0 {name=M13
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 620 -430 0 0 {name=l49 lab=master_up}
C {lab_pin.sym} 580 -400 0 0 {name=l50 lab=mb}
C {lab_pin.sym} 620 -370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l52 lab=vdd}
C {alyra_pmos.sym} 600 -300 0 0 {name=M14
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 620 -330 0 0 {name=l53 lab=m}
C {lab_pin.sym} 580 -300 0 0 {name=l54 lab=clk_b}
C {lab_pin.sym} 620 -270 0 0 {name=l55 lab=master_up}
C {lab_pin.sym} 620 -300 0 0 {name=l56 lab=vdd}
C {alyra_nmos.sym} 600 -200 0 0 {name=M15
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 620 -230 0 0 {name=l57 lab=m}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 620 -170 0 0 {name=l59 lab=master_down}
C {lab_pin.sym} 620 -200 0 0 {name=l60 lab=vss}
C {alyra_nmos.sym} 600 -100 0 0 {name=M16
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 620 -130 0 0 {name=l61 lab=master_down}
C {lab_pin.sym} 580 -100 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 620 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l64 lab=vss}
C {alyra_nmos.sym} 800 -200 0 0 {name=M17
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 820 -230 0 0 {name=l65 lab=s}
C {lab_pin.sym} 780 -200 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 820 -170 0 0 {name=l67 lab=mb}
C {lab_pin.sym} 820 -200 0 0 {name=l68 lab=vss}
C {alyra_pmos.sym} 800 -300 0 0 {name=M18
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 820 -330 0 0 {name=l69 lab=s}
C {lab_pin.sym} 780 -300 0 0 {name=l70 lab=clk_b}
C {lab_pin.sym} 820 -270 0 0 {name=l71 lab=mb}
C {lab_pin.sym} 820 -300 0 0 {name=l72 lab=vdd}
C {alyra_nmos.sym} 1000 -200 0 0 {name=M19
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} 1020 -230 0 0 {name=l73 lab=q}
C {lab_pin.sym} 980 -200 0 0 {name=l74 lab=s}
C {lab_pin.sym} 1020 -170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l76 lab=vss}
C {alyra_pmos.sym} 1000 -300 0 0 {name=M20
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} 1020 -330 0 0 {name=l77 lab=q}
C {lab_pin.sym} 980 -300 0 0 {name=l78 lab=s}
C {lab_pin.sym} 1020 -270 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l80 lab=vdd}
C {alyra_pmos.sym} 1200 -400 0 0 {name=M21
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 1220 -430 0 0 {name=l81 lab=slave_up}
C {lab_pin.sym} 1180 -400 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1220 -370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l84 lab=vdd}
C {alyra_pmos.sym} 1200 -300 0 0 {name=M22
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 1220 -330 0 0 {name=l85 lab=s}
C {lab_pin.sym} 1180 -300 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1220 -270 0 0 {name=l87 lab=slave_up}
C {lab_pin.sym} 1220 -300 0 0 {name=l88 lab=vdd}
C {alyra_nmos.sym} 1200 -200 0 0 {name=M23
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 1220 -230 0 0 {name=l89 lab=s}
C {lab_pin.sym} 1180 -200 0 0 {name=l90 lab=clk_b}
C {lab_pin.sym} 1220 -170 0 0 {name=l91 lab=slave_down}
C {lab_pin.sym} 1220 -200 0 0 {name=l92 lab=vss}
C {alyra_nmos.sym} 1200 -100 0 0 {name=M24
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 1220 -130 0 0 {name=l93 lab=slave_down}
C {lab_pin.sym} 1180 -100 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1220 -70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l96 lab=vss}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -270 0 0 {name=p2 lab=load}
C {ipin.sym} -800 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -800 -210 0 0 {name=p4 lab=q}
C {iopin.sym} -800 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -150 0 0 {name=p6 lab=vss}
