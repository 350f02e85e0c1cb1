* column_lines.spice    small extracted column for column load tests
.subckt alyra_column wl0 rwl0 pre_p_b write din vdd vss
X0 xcell0_q wl0 bl vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X1 xcell0_qb wl0 blb vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X2 xcell0_rd rwl0 rbl vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X3 bl pre_p_b vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X4 bl write pull vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u pre_layout=0
X5 pull din vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.2u pre_layout=0
X6 din_b din vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 wl0 vss 1f
Cw1 wl0 xcell0_q 0.5f
Cw2 rwl0 wl0 1.25e-15
Cw3 rwl0 vdd 250a
Cw4 pre_p_b bl 0.4f
Cw5 write vss 2f
Cw6 din write 0.1f
Cw7 din vss 3f
Cw8 bl vss 9f
.ends alyra_column
