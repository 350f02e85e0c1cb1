* column_extract.spice    small extracted column for replica load tests
.subckt alyra_column rwl0 rwl1 pre_d_b capture dp_dout vdd vss
X0 rbl rwl0 xcell0_rd vss sg13_lv_nmos ad=0.1125p pd=1.05u as=0.15525p ps=1.335u w=0.3u l=0.13u
X1 rbl rwl1 xcell1_rd vss sg13_lv_nmos ad=0.1125p pd=1.05u as=0.15525p ps=1.335u w=0.3u l=0.13u
Cw1 rbl vss 5e-15
Cw2 rwl0 rbl 1.5f
Cw3 pre_d_b rbl 0.25p
Cw4 blb vss 7e-15
Cw5 capture xsense_dp_store 2e-16
.ends
