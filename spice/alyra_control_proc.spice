* =============================================================================
* alyra_control_proc.spice    processor port registers and access window
* =============================================================================

.subckt alyra_control_proc proc_clk proc_en proc_we proc_addr0 proc_addr1 proc_addr2 proc_addr3
+ proc_din0 proc_din1 proc_din2 proc_din3 proc_din4 proc_din5 proc_din6 proc_din7 proc_din8 proc_din9 proc_din10 proc_din11
+ addr0 addr1 addr2 addr3 enable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ vdd vss

* clock and ties
* buf_4 because nineteen registers load the clock, and its delay adds to the hold of
* every input.
xclock       clk         proc_clk                       vdd vss sg13g2_buf_4
xtie_high    high                                       vdd vss sg13g2_tiehi
xtie_data    high_data                                  vdd vss sg13g2_tiehi
xtie_low     low                                        vdd vss sg13g2_tielo

* input registers
xaddr0       addr0       addr0_b     clk  proc_addr0  high  vdd vss sg13g2_dfrbp_1
xaddr1       addr1       addr1_b     clk  proc_addr1  high  vdd vss sg13g2_dfrbp_1
xaddr2       addr2       addr2_b     clk  proc_addr2  high  vdd vss sg13g2_dfrbp_1
xaddr3       addr3       addr3_b     clk  proc_addr3  high  vdd vss sg13g2_dfrbp_1
xen          en_q        en_b        clk  proc_en     high  vdd vss sg13g2_dfrbp_1
xwe          we_q        we_b        clk  proc_we     high  vdd vss sg13g2_dfrbp_1

* replica register
* It toggles every cycle and drives a predecoder like an address bit, so replica_pd
* changes together with the slowest predecoded line. The capacitor stands in for the
* four driver inputs and the wire of a real predecoded line.
xreplica     replica     replica_b   clk  replica_b   high  vdd vss sg13g2_dfrbp_1
xreplica_pd  replica     low  unused0  replica_pd  unused2  unused3  vdd vss alyra_predecoder
creplica_pd  replica_pd  vss  10f

* data registers
* Each keeps its word through D, loads proc_din through its scan input on a write,
* and takes the ungated clock. A clock
* gate in front of them adds 0.2 to 0.48 ns, more than a user register's clock to
* pin, and the next cycle's word is then written.
* The word loads whenever proc_we is high, so proc_en has one register to meet. A
* word loaded without proc_en is never written. The buffer keeps the twelve scan
* enables off the pin.
xwrite_data  write_data  proc_we                        vdd vss sg13g2_buf_2
xdin0        din0        din0_b      clk  din0        high_data  proc_din0   write_data vdd vss sg13g2_sdfrbp_1
xdin1        din1        din1_b      clk  din1        high_data  proc_din1   write_data vdd vss sg13g2_sdfrbp_1
xdin2        din2        din2_b      clk  din2        high_data  proc_din2   write_data vdd vss sg13g2_sdfrbp_1
xdin3        din3        din3_b      clk  din3        high_data  proc_din3   write_data vdd vss sg13g2_sdfrbp_1
xdin4        din4        din4_b      clk  din4        high_data  proc_din4   write_data vdd vss sg13g2_sdfrbp_1
xdin5        din5        din5_b      clk  din5        high_data  proc_din5   write_data vdd vss sg13g2_sdfrbp_1
xdin6        din6        din6_b      clk  din6        high_data  proc_din6   write_data vdd vss sg13g2_sdfrbp_1
xdin7        din7        din7_b      clk  din7        high_data  proc_din7   write_data vdd vss sg13g2_sdfrbp_1
xdin8        din8        din8_b      clk  din8        high_data  proc_din8   write_data vdd vss sg13g2_sdfrbp_1
xdin9        din9        din9_b      clk  din9        high_data  proc_din9   write_data vdd vss sg13g2_sdfrbp_1
xdin10       din10       din10_b     clk  din10       high_data  proc_din10  write_data vdd vss sg13g2_sdfrbp_1
xdin11       din11       din11_b     clk  din11       high_data  proc_din11  write_data vdd vss sg13g2_sdfrbp_1

* window chain, five cells set the window and two more the precharge tap
xdelay0      delay0      replica_pd                     vdd vss sg13g2_dlygate4sd3_1
xdelay1      delay1      delay0                         vdd vss sg13g2_dlygate4sd3_1
xdelay2      delay2      delay1                         vdd vss sg13g2_dlygate4sd3_1
xdelay3      delay3      delay2                         vdd vss sg13g2_dlygate4sd3_1
xdelay4      replica_end delay3                         vdd vss sg13g2_dlygate4sd3_1
xdelay5      delay5      replica_end                    vdd vss sg13g2_dlygate4sd3_1
xdelay6      replica_tap delay5                         vdd vss sg13g2_dlygate4sd2_1

* window and its enables
xwindow      window      replica_pd  replica_end        vdd vss sg13g2_xor2_1
xenable      enable_int  window  en_q                   vdd vss sg13g2_and2_1
xwrite       write_int   window  en_q  we_q             vdd vss sg13g2_and3_1
xread        read_int    window  en_q  we_b             vdd vss sg13g2_and3_1
xbenable     enable      enable_int                     vdd vss sg13g2_buf_4
xbwrite      write       write_int                      vdd vss sg13g2_buf_4
xbread       read        read_int                       vdd vss sg13g2_buf_4

* precharge off from the clock edge to the tap
xprecharge   pre_p_b_int replica     replica_tap        vdd vss sg13g2_xor2_1
xbprecharge  pre_p_b     pre_p_b_int                    vdd vss sg13g2_buf_4
.ends alyra_control_proc
