v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_wordline_driver.sch    NAND3 word-line driver} -240 -420 0 0 0.4 0.4 {}
T {NAND3} -240 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} -160 -260 0 0 {name=M1
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} -140 -290 0 0 {name=l1 lab=wordline_b}
C {lab_pin.sym} -180 -260 0 0 {name=l2 lab=a}
C {lab_pin.sym} -140 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l4 lab=vdd}
C {alyra_pmos.sym} -160 -160 0 0 {name=M2
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} -140 -190 0 0 {name=l5 lab=wordline_b}
C {lab_pin.sym} -180 -160 0 0 {name=l6 lab=b}
C {lab_pin.sym} -140 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -140 -160 0 0 {name=l8 lab=vdd}
C {alyra_pmos.sym} -160 -60 0 0 {name=M3
w=0.4u
l=0.13u
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
}
C {lab_pin.sym} -140 -90 0 0 {name=l9 lab=wordline_b}
C {lab_pin.sym} -180 -60 0 0 {name=l10 lab=enable}
C {lab_pin.sym} -140 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l12 lab=vdd}
C {alyra_nmos.sym} -160 40 0 0 {name=M4
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} -140 10 0 0 {name=l13 lab=wordline_b}
C {lab_pin.sym} -180 40 0 0 {name=l14 lab=enable}
C {lab_pin.sym} -140 70 0 0 {name=l15 lab=stack_top}
C {lab_pin.sym} -140 40 0 0 {name=l16 lab=vss}
C {alyra_nmos.sym} -160 140 0 0 {name=M5
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} -140 110 0 0 {name=l17 lab=stack_top}
C {lab_pin.sym} -180 140 0 0 {name=l18 lab=b}
C {lab_pin.sym} -140 170 0 0 {name=l19 lab=stack_bottom}
C {lab_pin.sym} -140 140 0 0 {name=l20 lab=vss}
C {alyra_nmos.sym} -160 240 0 0 {name=M6
w=0.6u
l=0.13u
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
}
C {lab_pin.sym} -140 210 0 0 {name=l21 lab=stack_bottom}
C {lab_pin.sym} -180 240 0 0 {name=l22 lab=a}
C {lab_pin.sym} -140 270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -140 240 0 0 {name=l24 lab=vss}
T {0.6 um stack and 0.4 um pull-ups.
The enable input sits at the top
of the stack because it arrives last.} -240 300 0 0 0.2 0.2 {}
T {word-line inverter} 120 -340 0 0 0.3 0.3 {}
C {alyra_pmos.sym} 200 -260 0 0 {name=M7
w=1.6u
l=0.13u
as=0.544p
ad=0.544p
ps=3.88u
pd=3.88u
}
C {lab_pin.sym} 220 -290 0 0 {name=l25 lab=wordline}
C {lab_pin.sym} 180 -260 0 0 {name=l26 lab=wordline_b}
C {lab_pin.sym} 220 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l28 lab=vdd}
C {alyra_nmos.sym} 200 -160 0 0 {name=M8
w=0.8u
l=0.13u
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
}
C {lab_pin.sym} 220 -190 0 0 {name=l29 lab=wordline}
C {lab_pin.sym} 180 -160 0 0 {name=l30 lab=wordline_b}
C {lab_pin.sym} 220 -130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 -160 0 0 {name=l32 lab=vss}
T {1.6/0.8 um for 24 access gates
and 7.8 fF of wire, both edges
within 0.3 ns at ss} 120 -100 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=enable}
C {opin.sym} -400 -210 0 0 {name=p4 lab=wordline}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
