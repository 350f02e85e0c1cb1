* replica.sp    replica read time against a slow cell, drawn replica
.include $ROOT/benches/lib/bench_supply.sp
* The dummies' open drains float. Without a shunt the ss run at -40 C crawled
* for over 7 minutes against 41 s with one.
.option rshunt=1e12

* slow stack, 4 sigma on both devices
.param read_w = 0.30
.param sigma  = {0.027*sqrt(0.16*0.13/(read_w*0.13))}
.param offset = {4*sigma}

* drive
* Both word-line drivers take their enable from a buffer of their own on one
* source, as the datapath decoder's drivers and the replica row's driver do.
vbench  vbench  0 {vdd}
vpre    pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
ven     en_src  0 pwl(0 0 1n 0 1.1n {vdd})
xbpre   pre_d_b        pre_src vbench 0 sg13g2_buf_4
xbreal  enable_real    en_src  vbench 0 sg13g2_buf_4
xbrep   enable_replica en_src  vbench 0 sg13g2_buf_4
vdd     vdd 0 {vdd}

* real rwl: row 15 across twelve extracted columns, ending on the replica column
xdriver vdd vdd enable_real rwl vdd 0 alyra_wordline_driver
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout0 dp_dout0 vdd 0 alyra_column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout1 dp_dout1 vdd 0 alyra_column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout2 dp_dout2 vdd 0 alyra_column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout3 dp_dout3 vdd 0 alyra_column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout4 dp_dout4 vdd 0 alyra_column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout5 dp_dout5 vdd 0 alyra_column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout6 dp_dout6 vdd 0 alyra_column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout7 dp_dout7 vdd 0 alyra_column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout8 dp_dout8 vdd 0 alyra_column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout9 dp_dout9 vdd 0 alyra_column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout10 dp_dout10 vdd 0 alyra_column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ pre_d_b pre_d_b 0 0 0 0 proc_dout11 dp_dout11 vdd 0 alyra_column

* row 15 stores 1 in columns 1 to 11 and 0 in column 0, whose rbl the slow
* stack reads
.ic v(xcol1.xcell15_q)={vdd} v(xcol1.xcell15_qb)=0
.ic v(xcol2.xcell15_q)={vdd} v(xcol2.xcell15_qb)=0
.ic v(xcol3.xcell15_q)={vdd} v(xcol3.xcell15_qb)=0
.ic v(xcol4.xcell15_q)={vdd} v(xcol4.xcell15_qb)=0
.ic v(xcol5.xcell15_q)={vdd} v(xcol5.xcell15_qb)=0
.ic v(xcol6.xcell15_q)={vdd} v(xcol6.xcell15_qb)=0
.ic v(xcol7.xcell15_q)={vdd} v(xcol7.xcell15_qb)=0
.ic v(xcol8.xcell15_q)={vdd} v(xcol8.xcell15_qb)=0
.ic v(xcol9.xcell15_q)={vdd} v(xcol9.xcell15_qb)=0
.ic v(xcol10.xcell15_q)={vdd} v(xcol10.xcell15_qb)=0
.ic v(xcol11.xcell15_q)={vdd} v(xcol11.xcell15_qb)=0
.ic v(xcol0.xcell15_q)=0 v(xcol0.xcell15_qb)={vdd}

* slow stack on column 0's rbl
* It reads in place of a drawn cell, whose storage node is inside the flat
* extraction. Its drain adds one more junction to rbl, so the column is a little
* slower than drawn.
vslow1  rwl slow_rwl {offset}
vslow2  vdd slow_q   {offset}
xtop    xcol0.rbl slow_rwl read_mid 0 sg13_lv_nmos w={read_w*1u} l=0.13u as={read_w*0.34p} ad={read_w*0.34p} ps={2*(read_w+0.34)*1u} pd={2*(read_w+0.34)*1u}
xbottom read_mid slow_q 0 0 sg13_lv_nmos w={read_w*1u} l=0.13u as={read_w*0.34p} ad={read_w*0.34p} ps={2*(read_w+0.34)*1u} pd={2*(read_w+0.34)*1u}

* trip of the sense inverter, input tied to output
* Under mismatch samples this probe draws its own offset, so trip_v then
* differs slightly from the trip of the column's own inverter.
xtrip   trip 0 trip_dout vdd 0 alyra_sense_dp
vtrip   xtrip.rbl_low trip 0

* drawn replica row and replica column
xrow    enable_replica rwl_replica vdd 0 alyra_replica_row
xrepcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ rwl_replica pre_d_b done vdd 0 alyra_replica_column
xbdone  done_out done vbench 0 sg13g2_buf_1
cdone   done 0 10f

.tran 10p 4n
* crossings
.meas tran trip_v         find v(trip) at=0.9n
.meas tran enable_at      when v(enable_real)={vdd/2} rise=1
.meas tran enable_rep_at  when v(enable_replica)={vdd/2} rise=1
.meas tran rwl_at         when v(rwl)={vdd/2} rise=1
.meas tran replica_at     when v(rwl_replica)={vdd/2} rise=1
.meas tran rbl_at         when v(xcol0.rbl)=v(trip) fall=1
.meas tran replica_rbl_at when v(xrepcol.rbl)=v(trip) fall=1
.meas tran done_at        when v(done)={vdd/2} rise=1

* real column to the trip, replica to done and to the trip
.meas tran real_ns        param='(rbl_at - rwl_at)*1e9'
.meas tran replica_ns     param='(done_at - replica_at)*1e9'
.meas tran replica_ratio  param='replica_ns/real_ns'
.meas tran replica_rbl_ns param='(replica_rbl_at - replica_at)*1e9'
.meas tran rbl_ratio      param='replica_rbl_ns/real_ns'

* word-line arrivals from each driver's enable, and the replica's lead
.meas tran rwl_ns         param='(rwl_at - enable_at)*1e9'
.meas tran rwl_replica_ns param='(replica_at - enable_rep_at)*1e9'
.meas tran rwl_lead_ns    param='(rwl_at - replica_at)*1e9'
.end
