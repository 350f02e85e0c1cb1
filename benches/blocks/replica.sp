* replica.sp    replica read time against a slow cell
.include $ROOT/benches/lib/bench_supply.sp

* slow stack, 4 sigma on both devices
.param read_w = 0.30
.param sigma  = {0.027*sqrt(0.16*0.13/(read_w*0.13))}
.param offset = {4*sigma}

* drive
vbench  vbench  0 {vdd}
vpre    pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vrwl    rwl_src 0 pwl(0 0 1n 0 1.1n {vdd})
xbpre   pre_d_b     pre_src vbench 0 sg13g2_buf_1
xbrwl   rwl         rwl_src vbench 0 sg13g2_buf_1
xbrep   rwl_replica rwl_src vbench 0 sg13g2_buf_1
vdd     vdd 0 {vdd}

* extracted column, every read word line off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_d_b pre_d_b 0 0 0 0 proc_dout dp_dout vdd 0 alyra_column

* slow stack on the column's rbl
* It reads in place of a drawn cell, whose storage node is inside the flat
* extraction. Its drain adds one more junction to rbl, so the column is a little
* slower than drawn.
vslow1  rwl slow_rwl {offset}
vslow2  vdd slow_q   {offset}
xtop    xcol.rbl slow_rwl read_mid 0 sg13_lv_nmos w={read_w*1u} l=0.13u as={read_w*0.34p} ad={read_w*0.34p} ps={2*(read_w+0.34)*1u} pd={2*(read_w+0.34)*1u}
xbottom read_mid slow_q 0 0 sg13_lv_nmos w={read_w*1u} l=0.13u as={read_w*0.34p} ad={read_w*0.34p} ps={2*(read_w+0.34)*1u} pd={2*(read_w+0.34)*1u}

* trip of the sense inverter, input tied to output
* Under mismatch samples this probe draws its own offset, so trip_v then
* differs slightly from the trip of the column's own inverter.
xtrip   trip 0 trip_dout vdd 0 alyra_sense_dp
vtrip   xtrip.rbl_low trip 0

* replica
xdut    rwl_replica pre_d_b done vdd 0 alyra_replica
xbdone  done_out done vbench 0 sg13g2_buf_1
cdone   done 0 10f

.tran 10p 4n
* crossings
.meas tran trip_v         find v(trip) at=0.9n
.meas tran rwl_at         when v(rwl)={vdd/2} rise=1
.meas tran replica_at     when v(rwl_replica)={vdd/2} rise=1
.meas tran rbl_at         when v(xcol.rbl)=v(trip) fall=1
.meas tran replica_rbl_at when v(xdut.rbl)=v(trip) fall=1
.meas tran done_at        when v(done)={vdd/2} rise=1

* real column to the trip, replica to done and to the trip
.meas tran real_ns        param='(rbl_at - rwl_at)*1e9'
.meas tran replica_ns     param='(done_at - replica_at)*1e9'
.meas tran replica_ratio  param='replica_ns/real_ns'
.meas tran replica_rbl_ns param='(replica_rbl_at - replica_at)*1e9'
.meas tran rbl_ratio      param='replica_rbl_ns/real_ns'
.end
