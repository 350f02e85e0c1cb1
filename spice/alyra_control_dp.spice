* =============================================================================
* alyra_control_dp.spice    datapath port registers and replica-timed window
* =============================================================================

.subckt alyra_control_dp dp_clk dp_addr0 dp_addr1 dp_addr2 dp_addr3 done
+ addr0 addr1 addr2 addr3 enable pre_d_b capture
+ vdd vss

* clock and ties
xclock       clk         dp_clk                         vdd vss sg13g2_buf_2
xtie_high    high                                       vdd vss sg13g2_tiehi
xtie_low     low                                        vdd vss sg13g2_tielo

* address registers
xaddr0       addr0       addr0_b     clk  dp_addr0    high  vdd vss sg13g2_dfrbp_1
xaddr1       addr1       addr1_b     clk  dp_addr1    high  vdd vss sg13g2_dfrbp_1
xaddr2       addr2       addr2_b     clk  dp_addr2    high  vdd vss sg13g2_dfrbp_1
xaddr3       addr3       addr3_b     clk  dp_addr3    high  vdd vss sg13g2_dfrbp_1

* replica register
* It toggles every cycle and drives a predecoder like an address bit. The capacitor
* stands in for the four driver inputs and the wire of a real predecoded line.
xreplica     replica     replica_b   clk  replica_b   high  vdd vss sg13g2_dfrbp_1
xreplica_pd  replica     low  unused0  replica_pd  unused2  unused3  vdd vss alyra_predecoder
creplica_pd  replica_pd  vss  10f

* last finished read
* The latch follows replica_pd while done is high. Its gate goes through a buffer
* to keep the load off the replica's sense inverter.
xbdone       done_latch  done                           vdd vss sg13g2_buf_1
xlast        last        replica_pd  done_latch         vdd vss sg13g2_dlhq_1

* window
* enable also drives the replica row's word-line driver in the array core.
xwindow      window      replica_pd  last               vdd vss sg13g2_xor2_1
xbenable     enable      window                         vdd vss sg13g2_buf_4

* window taps
xdelay0      window_late window                         vdd vss sg13g2_dlygate4sd3_1
xdelay1      window_tap  window_late                    vdd vss sg13g2_dlygate4sd3_1

* capture
* It is held until the first tap so that it stays at least 0.3 ns wide at ff.
xcapture     capture_b   window  window_late  done      vdd vss sg13g2_o21ai_1
xbcapture    capture     capture_b                      vdd vss sg13g2_inv_4

* precharge off from the clock edge until the rwl is down
xpending     pending     replica  last                  vdd vss sg13g2_xor2_1
xprecharge   pre_d_b_int pending  window_tap            vdd vss sg13g2_or2_1
xbprecharge  pre_d_b     pre_d_b_int                    vdd vss sg13g2_buf_2
* -----------------------------------------------------------------------------
* Estimated wires
* -----------------------------------------------------------------------------
* The block is placed in two rows of kit cells, 3.78 um tall and about 75 um
* long, above the core: the registers along the first row, the latch, gates,
* delay cells and buffers in the second. Every length is taken at 0.18 fF/um,
* Metal2 and Metal3 in the kit's OpenROAD layer RC. Unused QN pins carry no wire.

* clock, fan-out 5: 70 um along the registers and 5 um from the buffer
cwire_clk          clk          vss  13.5f

* ties: high to five reset pins and the replica driver over 75 um; no energy
cwire_high         high         vss  13.5f
cwire_low          low          vss  0.9f

* register outputs, 10 um to their gates
cwire_replica      replica      vss  1.8f
cwire_replica_b    replica_b    vss  0.9f

* latch, gates, delay cells and buffers, neighbouring cells 5 um apart; window
* and last fan out over 10 um
cwire_done_latch   done_latch   vss  0.9f
cwire_last         last         vss  1.8f
cwire_window       window       vss  1.8f
cwire_window_late  window_late  vss  0.9f
cwire_window_tap   window_tap   vss  0.9f
cwire_capture_b    capture_b    vss  0.9f
cwire_pending      pending      vss  0.9f
cwire_pre_d_b_int  pre_d_b_int  vss  0.9f
.ends alyra_control_dp
