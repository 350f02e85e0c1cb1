* standby.sp    whole-macro standby current per bit
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/spice/alyra.spice

* idle inputs, clocks stopped low
v_proc_clk   src_proc_clk   0 0
v_proc_en    src_proc_en    0 0
v_proc_we    src_proc_we    0 0
v_proc_addr0 src_proc_addr0 0 0
v_proc_addr1 src_proc_addr1 0 0
v_proc_addr2 src_proc_addr2 0 0
v_proc_addr3 src_proc_addr3 0 0
v_proc_din0  src_proc_din0  0 0
v_proc_din1  src_proc_din1  0 0
v_proc_din2  src_proc_din2  0 0
v_proc_din3  src_proc_din3  0 0
v_proc_din4  src_proc_din4  0 0
v_proc_din5  src_proc_din5  0 0
v_proc_din6  src_proc_din6  0 0
v_proc_din7  src_proc_din7  0 0
v_proc_din8  src_proc_din8  0 0
v_proc_din9  src_proc_din9  0 0
v_proc_din10 src_proc_din10 0 0
v_proc_din11 src_proc_din11 0 0
v_dp_clk     src_dp_clk     0 0
v_dp_addr0   src_dp_addr0   0 0
v_dp_addr1   src_dp_addr1   0 0
v_dp_addr2   src_dp_addr2   0 0
v_dp_addr3   src_dp_addr3   0 0

.save v(vdd) i(vdd)
.tran 1n 230n
.meas tran standby_current avg i(vdd) from=210n to=230n
.meas tran macro_standby_per_bit_na param='-standby_current*1e9/192'
.end
