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
xtie_low     low                                        vdd vss sg13g2_tielo

* input delay
* One buffer between each address, enable and write-enable pin and its register.
* With the clock net's wire the clock reaches these registers about 25 ps later at
* ff, and the hold of proc_addr rose to 0.116 ns; the buffer takes it back under a
* user register's clock to pin with room to spare.
xdelay_addr0 addr0_d     proc_addr0                     vdd vss sg13g2_buf_1
xdelay_addr1 addr1_d     proc_addr1                     vdd vss sg13g2_buf_1
xdelay_addr2 addr2_d     proc_addr2                     vdd vss sg13g2_buf_1
xdelay_addr3 addr3_d     proc_addr3                     vdd vss sg13g2_buf_1
xdelay_en    en_d        proc_en                        vdd vss sg13g2_buf_1
xdelay_we    we_d        proc_we                        vdd vss sg13g2_buf_1

* input registers
* Those whose Q_N is unused are the kit's cells without it, which draw about 5 fJ
* less on each change of Q.
xaddr0       addr0       clk  addr0_d     high  vdd vss sg13g2_dfrbpq_1
xaddr1       addr1       clk  addr1_d     high  vdd vss sg13g2_dfrbpq_1
xaddr2       addr2       clk  addr2_d     high  vdd vss sg13g2_dfrbpq_1
xaddr3       addr3       clk  addr3_d     high  vdd vss sg13g2_dfrbpq_1
xen          en_q        clk  en_d        high  vdd vss sg13g2_dfrbpq_1
xwe          we_q        we_b        clk  we_d        high  vdd vss sg13g2_dfrbp_1

* replica register
* It toggles every cycle and drives a predecoder like an address bit, so replica_pd
* changes together with the slowest predecoded line. The capacitor stands in for the
* four driver inputs and the wire of a real predecoded line.
xreplica     replica     replica_b   clk  replica_b   high  vdd vss sg13g2_dfrbp_1
xreplica_pd  replica     low  unused0  replica_pd  unused2  unused3  vdd vss alyra_predecoder
creplica_pd  replica_pd  vss  10f

* data registers
* Each is the project's own register (xschem/alyra_data_register.sch): it keeps
* its word by selecting its own Q, loads proc_din while write_data is high, and
* takes the ungated clock. A clock gate in front of them adds 0.2 to 0.48 ns, more
* than a user register's clock to pin, and the next cycle's word is then written.
* The kit's scan register in its place drew about four times the energy a cycle.
* The word loads whenever proc_we is high, so proc_en has one register to meet. A
* word loaded without proc_en is never written. The buffer keeps the twelve load
* inputs off the pin.
xwrite_data  write_data  we_d                           vdd vss sg13g2_buf_2
xdin0        proc_din0   write_data  clk  din0   vdd vss alyra_data_register
xdin1        proc_din1   write_data  clk  din1   vdd vss alyra_data_register
xdin2        proc_din2   write_data  clk  din2   vdd vss alyra_data_register
xdin3        proc_din3   write_data  clk  din3   vdd vss alyra_data_register
xdin4        proc_din4   write_data  clk  din4   vdd vss alyra_data_register
xdin5        proc_din5   write_data  clk  din5   vdd vss alyra_data_register
xdin6        proc_din6   write_data  clk  din6   vdd vss alyra_data_register
xdin7        proc_din7   write_data  clk  din7   vdd vss alyra_data_register
xdin8        proc_din8   write_data  clk  din8   vdd vss alyra_data_register
xdin9        proc_din9   write_data  clk  din9   vdd vss alyra_data_register
xdin10       proc_din10  write_data  clk  din10  vdd vss alyra_data_register
xdin11       proc_din11  write_data  clk  din11  vdd vss alyra_data_register

* window chain, five cells set the window and two more the precharge tap
* The tap's second cell was a dlygate4sd2: with the drawn decoder stacks and the
* estimated wires the word lines fell later, and precharge came back 23 ps before
* them at ss. The sd3 puts the tap about 0.18 ns later at tt; precharge still has
* most of the 10 ns cycle.
xdelay0      delay0      replica_pd                     vdd vss sg13g2_dlygate4sd3_1
xdelay1      delay1      delay0                         vdd vss sg13g2_dlygate4sd3_1
xdelay2      delay2      delay1                         vdd vss sg13g2_dlygate4sd3_1
xdelay3      delay3      delay2                         vdd vss sg13g2_dlygate4sd3_1
xdelay4      replica_end delay3                         vdd vss sg13g2_dlygate4sd3_1
xdelay5      delay5      replica_end                    vdd vss sg13g2_dlygate4sd3_1
xdelay6      replica_tap delay5                         vdd vss sg13g2_dlygate4sd3_1

* window and its enables
xwindow      window      replica_pd  replica_end        vdd vss sg13g2_xor2_1
xenable      enable_int  window  en_q                   vdd vss sg13g2_and2_1
xwrite       write_int   window  en_q  we_q             vdd vss sg13g2_and3_1
xread        read_int    window  en_q  we_b             vdd vss sg13g2_and3_1

* line drivers
* enable keeps a buf_4, because with a buf_2 the word lines fell late enough at ss
* for precharge to come back 11 ps before them. The other three lines take buf_2,
* which saves about 2 uW at tt and leaves every order and window row met.
xbenable     enable      enable_int                     vdd vss sg13g2_buf_4
xbwrite      write       write_int                      vdd vss sg13g2_buf_2
xbread       read        read_int                       vdd vss sg13g2_buf_2

* precharge off from the clock edge to the tap
xprecharge   pre_p_b_int replica     replica_tap        vdd vss sg13g2_xor2_1
xbprecharge  pre_p_b     pre_p_b_int                    vdd vss sg13g2_buf_2

* -----------------------------------------------------------------------------
* Estimated wires
* -----------------------------------------------------------------------------
* The block is placed in six rows of kit cells, 3.78 um tall, under the core's
* 102 um width: the data registers in rows 1 to 3 under the columns, four to a
* row, the other registers, delay chain, gates and buffers in rows 4 to 6 and at
* the row ends. Every length is taken at 0.18 fF/um, Metal2 and Metal3 in the
* kit's OpenROAD layer RC. Unused QN pins carry no wire.

* clock, fan-out 19: 20 um trunk, 55 um along each data register row, 70 um along
* the other registers
cwire_clk          clk          vss  46f

* tie: high to seven reset pins over 100 um; no energy, as it never switches
cwire_high         high         vss  18f
cwire_low          low          vss  0.9f

* write_data to twelve load inputs in rows 1 to 3, 170 um
cwire_write_data   write_data   vss  31f

* input buffers, each beside its register, 5 um
cwire_addr0_d      addr0_d      vss  0.9f
cwire_addr1_d      addr1_d      vss  0.9f
cwire_addr2_d      addr2_d      vss  0.9f
cwire_addr3_d      addr3_d      vss  0.9f
cwire_en_d         en_d         vss  0.9f
cwire_we_d         we_d         vss  1.8f

* register outputs: each data register's Q back to its own D, 10 um; en_q to three
* gates, 15 um; the others 10 um to their gates
cwire_din0         din0         vss  1.8f
cwire_din1         din1         vss  1.8f
cwire_din2         din2         vss  1.8f
cwire_din3         din3         vss  1.8f
cwire_din4         din4         vss  1.8f
cwire_din5         din5         vss  1.8f
cwire_din6         din6         vss  1.8f
cwire_din7         din7         vss  1.8f
cwire_din8         din8         vss  1.8f
cwire_din9         din9         vss  1.8f
cwire_din10        din10        vss  1.8f
cwire_din11        din11        vss  1.8f
cwire_en_q         en_q         vss  2.7f
cwire_we_q         we_q         vss  1.8f
cwire_we_b         we_b         vss  1.8f
cwire_replica      replica      vss  1.8f
cwire_replica_b    replica_b    vss  0.9f

* delay chain and gates, neighbouring cells 5 um apart; window fans out to three
* gates over 15 um, replica_end to the window gate 10 um back along the chain
cwire_delay0       delay0       vss  0.9f
cwire_delay1       delay1       vss  0.9f
cwire_delay2       delay2       vss  0.9f
cwire_delay3       delay3       vss  0.9f
cwire_replica_end  replica_end  vss  1.8f
cwire_delay5       delay5       vss  0.9f
cwire_replica_tap  replica_tap  vss  0.9f
cwire_window       window       vss  2.7f
cwire_enable_int   enable_int   vss  0.9f
cwire_write_int    write_int    vss  0.9f
cwire_read_int     read_int     vss  0.9f
cwire_pre_p_b_int  pre_p_b_int  vss  0.9f
.ends alyra_control_proc
