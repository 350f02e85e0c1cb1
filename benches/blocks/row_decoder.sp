* row_decoder.sp    row decoder, unselected word-line peaks
.include $ROOT/benches/lib/bench_supply.sp
.include $ROOT/spice/alyra_decoder_proc.spice

* address and replica toggle
vbench vbench 0 {vdd}
vaddr0  addr0_src  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.0n {vdd} 3.1n 0 6.0n 0 6.1n {vdd} 9.0n {vdd} 9.1n 0)
vaddr1  addr1_src  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.0n {vdd} 3.1n 0 6.0n 0 6.1n {vdd} 9.0n {vdd} 9.1n 0)
vaddr2  addr2_src  0 pwl(0 0 0.5n 0 0.6n {vdd} 3.0n {vdd} 3.1n 0 6.0n 0 6.1n {vdd} 9.0n {vdd} 9.1n 0)
vaddr3  addr3_src  0 pwl(0 0 3.0n 0 3.1n {vdd} 9.0n {vdd} 9.1n 0)
vtoggle toggle_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.0n {vdd} 3.1n 0 6.0n 0 6.1n {vdd} 9.0n {vdd} 9.1n 0)
xbaddr0  addr0  addr0_src  vbench 0 sg13g2_buf_1
xbaddr1  addr1  addr1_src  vbench 0 sg13g2_buf_1
xbaddr2  addr2  addr2_src  vbench 0 sg13g2_buf_1
xbaddr3  addr3  addr3_src  vbench 0 sg13g2_buf_1
xbtoggle toggle toggle_src vbench 0 sg13g2_buf_1
xblow    low    0          vbench 0 sg13g2_buf_1

* enable from a replica predecoder and a delay chain, as in the control blocks
xreplica toggle low unused0 toggle_pd unused2 unused3 vbench 0 alyra_predecoder
xdelay0  delay0 toggle_pd vbench 0 sg13g2_dlygate4sd3_1
xdelay1  delay1 delay0    vbench 0 sg13g2_dlygate4sd3_1
xdelay2  delay2 delay1    vbench 0 sg13g2_dlygate4sd3_1
xwindow  window toggle_pd delay2 vbench 0 sg13g2_xor2_1
xbenable enable window    vbench 0 sg13g2_buf_4

* decoder
vdd vdd 0 {vdd}
xdut addr0 addr1 addr2 addr3 enable wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 alyra_decoder_proc

* word-line loads, 24 access gates and 12 segments each
xa0_0 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_1 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_2 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_3 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_4 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_5 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_6 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_7 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_8 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_9 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_10 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_11 vdd wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_12 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_13 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_14 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_15 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_16 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_17 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_18 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_19 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_20 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_21 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_22 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa0_23 vdd wl0 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl0 wl0 0 7.8f
xa1_0 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_1 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_2 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_3 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_4 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_5 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_6 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_7 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_8 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_9 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_10 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_11 vdd wl1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_12 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_13 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_14 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_15 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_16 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_17 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_18 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_19 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_20 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_21 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_22 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa1_23 vdd wl1 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl1 wl1 0 7.8f
xa2_0 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_1 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_2 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_3 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_4 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_5 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_6 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_7 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_8 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_9 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_10 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_11 vdd wl2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_12 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_13 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_14 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_15 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_16 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_17 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_18 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_19 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_20 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_21 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_22 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa2_23 vdd wl2 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl2 wl2 0 7.8f
xa3_0 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_1 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_2 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_3 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_4 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_5 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_6 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_7 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_8 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_9 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_10 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_11 vdd wl3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_12 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_13 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_14 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_15 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_16 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_17 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_18 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_19 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_20 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_21 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_22 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa3_23 vdd wl3 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl3 wl3 0 7.8f
xa4_0 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_1 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_2 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_3 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_4 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_5 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_6 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_7 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_8 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_9 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_10 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_11 vdd wl4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_12 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_13 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_14 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_15 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_16 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_17 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_18 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_19 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_20 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_21 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_22 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa4_23 vdd wl4 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl4 wl4 0 7.8f
xa5_0 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_1 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_2 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_3 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_4 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_5 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_6 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_7 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_8 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_9 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_10 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_11 vdd wl5 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_12 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_13 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_14 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_15 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_16 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_17 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_18 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_19 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_20 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_21 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_22 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa5_23 vdd wl5 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl5 wl5 0 7.8f
xa6_0 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_1 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_2 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_3 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_4 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_5 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_6 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_7 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_8 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_9 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_10 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_11 vdd wl6 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_12 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_13 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_14 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_15 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_16 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_17 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_18 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_19 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_20 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_21 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_22 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa6_23 vdd wl6 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl6 wl6 0 7.8f
xa7_0 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_1 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_2 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_3 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_4 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_5 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_6 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_7 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_8 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_9 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_10 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_11 vdd wl7 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_12 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_13 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_14 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_15 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_16 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_17 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_18 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_19 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_20 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_21 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_22 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa7_23 vdd wl7 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl7 wl7 0 7.8f
xa8_0 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_1 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_2 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_3 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_4 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_5 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_6 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_7 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_8 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_9 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_10 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_11 vdd wl8 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_12 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_13 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_14 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_15 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_16 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_17 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_18 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_19 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_20 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_21 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_22 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa8_23 vdd wl8 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl8 wl8 0 7.8f
xa9_0 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_1 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_2 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_3 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_4 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_5 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_6 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_7 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_8 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_9 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_10 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_11 vdd wl9 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_12 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_13 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_14 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_15 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_16 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_17 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_18 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_19 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_20 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_21 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_22 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa9_23 vdd wl9 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl9 wl9 0 7.8f
xa10_0 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_1 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_2 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_3 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_4 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_5 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_6 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_7 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_8 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_9 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_10 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_11 vdd wl10 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_12 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_13 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_14 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_15 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_16 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_17 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_18 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_19 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_20 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_21 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_22 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa10_23 vdd wl10 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl10 wl10 0 7.8f
xa11_0 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_1 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_2 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_3 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_4 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_5 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_6 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_7 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_8 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_9 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_10 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_11 vdd wl11 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_12 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_13 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_14 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_15 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_16 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_17 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_18 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_19 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_20 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_21 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_22 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa11_23 vdd wl11 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl11 wl11 0 7.8f
xa12_0 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_1 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_2 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_3 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_4 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_5 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_6 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_7 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_8 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_9 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_10 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_11 vdd wl12 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_12 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_13 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_14 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_15 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_16 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_17 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_18 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_19 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_20 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_21 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_22 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa12_23 vdd wl12 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl12 wl12 0 7.8f
xa13_0 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_1 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_2 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_3 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_4 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_5 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_6 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_7 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_8 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_9 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_10 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_11 vdd wl13 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_12 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_13 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_14 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_15 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_16 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_17 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_18 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_19 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_20 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_21 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_22 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa13_23 vdd wl13 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl13 wl13 0 7.8f
xa14_0 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_1 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_2 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_3 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_4 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_5 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_6 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_7 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_8 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_9 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_10 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_11 vdd wl14 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_12 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_13 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_14 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_15 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_16 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_17 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_18 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_19 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_20 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_21 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_22 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa14_23 vdd wl14 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl14 wl14 0 7.8f
xa15_0 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_1 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_2 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_3 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_4 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_5 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_6 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_7 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_8 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_9 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_10 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_11 vdd wl15 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_12 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_13 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_14 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_15 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_16 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_17 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_18 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_19 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_20 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_21 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_22 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xa15_23 vdd wl15 vdd 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
cwl15 wl15 0 7.8f

.tran 10p 12n
.meas tran p0_0 max v(wl0) from=0.5n to=3.0n
.meas tran p0_1 max v(wl0) from=3.0n to=6.0n
.meas tran p0_2 max v(wl0) from=6.0n to=9.0n
.meas tran wl0_selected max v(wl0) from=9.0n to=12.0n
.meas tran wl0_peak param='max(max(p0_0, p0_1), p0_2)/vdd'
.meas tran p1_0 max v(wl1) from=0.5n to=3.0n
.meas tran p1_1 max v(wl1) from=3.0n to=6.0n
.meas tran p1_2 max v(wl1) from=6.0n to=9.0n
.meas tran p1_3 max v(wl1) from=9.0n to=12.0n
.meas tran wl1_peak param='max(max(max(p1_0, p1_1), p1_2), p1_3)/vdd'
.meas tran p2_0 max v(wl2) from=0.5n to=3.0n
.meas tran p2_1 max v(wl2) from=3.0n to=6.0n
.meas tran p2_2 max v(wl2) from=6.0n to=9.0n
.meas tran p2_3 max v(wl2) from=9.0n to=12.0n
.meas tran wl2_peak param='max(max(max(p2_0, p2_1), p2_2), p2_3)/vdd'
.meas tran p3_0 max v(wl3) from=0.5n to=3.0n
.meas tran p3_1 max v(wl3) from=3.0n to=6.0n
.meas tran p3_2 max v(wl3) from=6.0n to=9.0n
.meas tran p3_3 max v(wl3) from=9.0n to=12.0n
.meas tran wl3_peak param='max(max(max(p3_0, p3_1), p3_2), p3_3)/vdd'
.meas tran p4_0 max v(wl4) from=0.5n to=3.0n
.meas tran p4_1 max v(wl4) from=3.0n to=6.0n
.meas tran p4_2 max v(wl4) from=6.0n to=9.0n
.meas tran p4_3 max v(wl4) from=9.0n to=12.0n
.meas tran wl4_peak param='max(max(max(p4_0, p4_1), p4_2), p4_3)/vdd'
.meas tran p5_0 max v(wl5) from=0.5n to=3.0n
.meas tran p5_1 max v(wl5) from=3.0n to=6.0n
.meas tran p5_2 max v(wl5) from=6.0n to=9.0n
.meas tran p5_3 max v(wl5) from=9.0n to=12.0n
.meas tran wl5_peak param='max(max(max(p5_0, p5_1), p5_2), p5_3)/vdd'
.meas tran p6_0 max v(wl6) from=0.5n to=3.0n
.meas tran p6_1 max v(wl6) from=3.0n to=6.0n
.meas tran p6_2 max v(wl6) from=6.0n to=9.0n
.meas tran p6_3 max v(wl6) from=9.0n to=12.0n
.meas tran wl6_peak param='max(max(max(p6_0, p6_1), p6_2), p6_3)/vdd'
.meas tran wl7_selected max v(wl7) from=0.5n to=3.0n
.meas tran p7_1 max v(wl7) from=3.0n to=6.0n
.meas tran p7_2 max v(wl7) from=6.0n to=9.0n
.meas tran p7_3 max v(wl7) from=9.0n to=12.0n
.meas tran wl7_peak param='max(max(p7_1, p7_2), p7_3)/vdd'
.meas tran p8_0 max v(wl8) from=0.5n to=3.0n
.meas tran wl8_selected max v(wl8) from=3.0n to=6.0n
.meas tran p8_2 max v(wl8) from=6.0n to=9.0n
.meas tran p8_3 max v(wl8) from=9.0n to=12.0n
.meas tran wl8_peak param='max(max(p8_0, p8_2), p8_3)/vdd'
.meas tran p9_0 max v(wl9) from=0.5n to=3.0n
.meas tran p9_1 max v(wl9) from=3.0n to=6.0n
.meas tran p9_2 max v(wl9) from=6.0n to=9.0n
.meas tran p9_3 max v(wl9) from=9.0n to=12.0n
.meas tran wl9_peak param='max(max(max(p9_0, p9_1), p9_2), p9_3)/vdd'
.meas tran p10_0 max v(wl10) from=0.5n to=3.0n
.meas tran p10_1 max v(wl10) from=3.0n to=6.0n
.meas tran p10_2 max v(wl10) from=6.0n to=9.0n
.meas tran p10_3 max v(wl10) from=9.0n to=12.0n
.meas tran wl10_peak param='max(max(max(p10_0, p10_1), p10_2), p10_3)/vdd'
.meas tran p11_0 max v(wl11) from=0.5n to=3.0n
.meas tran p11_1 max v(wl11) from=3.0n to=6.0n
.meas tran p11_2 max v(wl11) from=6.0n to=9.0n
.meas tran p11_3 max v(wl11) from=9.0n to=12.0n
.meas tran wl11_peak param='max(max(max(p11_0, p11_1), p11_2), p11_3)/vdd'
.meas tran p12_0 max v(wl12) from=0.5n to=3.0n
.meas tran p12_1 max v(wl12) from=3.0n to=6.0n
.meas tran p12_2 max v(wl12) from=6.0n to=9.0n
.meas tran p12_3 max v(wl12) from=9.0n to=12.0n
.meas tran wl12_peak param='max(max(max(p12_0, p12_1), p12_2), p12_3)/vdd'
.meas tran p13_0 max v(wl13) from=0.5n to=3.0n
.meas tran p13_1 max v(wl13) from=3.0n to=6.0n
.meas tran p13_2 max v(wl13) from=6.0n to=9.0n
.meas tran p13_3 max v(wl13) from=9.0n to=12.0n
.meas tran wl13_peak param='max(max(max(p13_0, p13_1), p13_2), p13_3)/vdd'
.meas tran p14_0 max v(wl14) from=0.5n to=3.0n
.meas tran p14_1 max v(wl14) from=3.0n to=6.0n
.meas tran p14_2 max v(wl14) from=6.0n to=9.0n
.meas tran p14_3 max v(wl14) from=9.0n to=12.0n
.meas tran wl14_peak param='max(max(max(p14_0, p14_1), p14_2), p14_3)/vdd'
.meas tran p15_0 max v(wl15) from=0.5n to=3.0n
.meas tran p15_1 max v(wl15) from=3.0n to=6.0n
.meas tran wl15_selected max v(wl15) from=6.0n to=9.0n
.meas tran p15_3 max v(wl15) from=9.0n to=12.0n
.meas tran wl15_peak param='max(max(p15_0, p15_1), p15_3)/vdd'
.meas tran unselected_peak param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(wl0_peak, wl1_peak), wl2_peak), wl3_peak), wl4_peak), wl5_peak), wl6_peak), wl7_peak), wl8_peak), wl9_peak), wl10_peak), wl11_peak), wl12_peak), wl13_peak), wl14_peak), wl15_peak)'
.meas tran t_window trig v(enable) val={vdd/2} rise=1 targ v(enable) val={vdd/2} fall=1
.meas tran window_ns param='t_window*1e9'
.end
