v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alyra_dummy_row.sch    replica row dummy, q tied high} -240 -520 0 0 0.4 0.4 {}
T {storage latch} -240 -440 0 0 0.3 0.3 {}
C {alyra_pmos.sym} -160 -360 0 0 {name=M1
w=0.15u
l=0.5u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -360 0 0 {name=l2 lab=qb}
C {lab_pin.sym} -140 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -140 -360 0 0 {name=l4 lab=vdd}
C {alyra_nmos.sym} -160 -240 0 0 {name=M2
w=0.5u
l=0.13u
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} -140 -270 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -180 -240 0 0 {name=l6 lab=qb}
C {lab_pin.sym} -140 -210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -140 -240 0 0 {name=l8 lab=vss}
C {alyra_pmos.sym} 160 -360 0 0 {name=M3
w=0.15u
l=0.5u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 180 -390 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 140 -360 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 -360 0 0 {name=l12 lab=vdd}
C {alyra_nmos.sym} 160 -240 0 0 {name=M4
w=0.5u
l=0.13u
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
}
C {lab_pin.sym} 180 -270 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 140 -240 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 180 -210 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 -240 0 0 {name=l16 lab=vss}
T {pull-ups 0.15/0.50 hold the nodes against leakage only, and the long
gate keeps PMOS leakage low and the write margin wide} 260 -400 0 0 0.2 0.2 {}
T {pull-downs 0.50/0.13, cell ratio 3.3, moves margin from write to read
while the worst-state leakage stays under 4.5 nA at ff and 105 C} 260 -260 0 0 0.2 0.2 {}
T {processor port} -240 -140 0 0 0.3 0.3 {}
C {alyra_nmos.sym} -160 -60 0 0 {name=M5
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} -140 -90 0 0 {name=l17 lab=bl_open}
C {lab_pin.sym} -180 -60 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -140 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l20 lab=vss}
C {alyra_nmos.sym} 160 -60 0 0 {name=M6
w=0.15u
l=0.13u
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
}
C {lab_pin.sym} 180 -90 0 0 {name=l21 lab=blb_open}
C {lab_pin.sym} 140 -60 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 -30 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 180 -60 0 0 {name=l24 lab=vss}
T {access gates at minimum width from the design chart, cell ratio 3.3,
write margin far above 100 mV with the long pull-ups} 260 -80 0 0 0.2 0.2 {}
T {datapath read stack} -240 60 0 0 0.3 0.3 {}
C {alyra_nmos.sym} -160 140 0 0 {name=M7
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 110 0 0 {name=l25 lab=rbl_open}
C {lab_pin.sym} -180 140 0 0 {name=l26 lab=rwl}
C {lab_pin.sym} -140 170 0 0 {name=l27 lab=rd}
C {lab_pin.sym} -140 140 0 0 {name=l28 lab=vss}
C {alyra_nmos.sym} -160 240 0 0 {name=M8
w=0.3u
l=0.13u
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
}
C {lab_pin.sym} -140 210 0 0 {name=l29 lab=rd}
C {lab_pin.sym} -180 240 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -140 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -140 240 0 0 {name=l32 lab=vss}
T {read stack 0.30/0.13 each, a stored 1 discharges rbl, and the gate
on q draws no current from the storage nodes} -60 180 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rwl}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vss}
T {sizes and junctions as alyra_cell, drawn by the same procedure, so the
read gate loads rwl as a cell storing 1 does: q is tied to vdd, the lower
read device is on and the upper device's drain is left uncontacted} -240 360 0 0 0.2 0.2 {}
T {wl tied to vss and no bitline contact: the access devices stay off} -240 440 0 0 0.2 0.2 {}
