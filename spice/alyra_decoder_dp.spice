* =============================================================================
* alyra_decoder_dp.spice    datapath word-line driver stack, as drawn
* =============================================================================

* leaf cells, netlisted from xschem by make netlists
.include ../build/xschem/alyra_predecoder.spice
.include ../build/xschem/alyra_wordline_driver.spice

.subckt alyra_decoder_dp addr0 addr1 addr2 addr3 enable
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss

* predecoders
xlow  addr0 addr1 low0 low1 low2 low3 vdd vss alyra_predecoder
xhigh addr2 addr3 high0 high1 high2 high3 vdd vss alyra_predecoder

* word-line drivers
xdriver0  low0 high0 enable rwl0  vdd vss alyra_wordline_driver
xdriver1  low1 high0 enable rwl1  vdd vss alyra_wordline_driver
xdriver2  low2 high0 enable rwl2  vdd vss alyra_wordline_driver
xdriver3  low3 high0 enable rwl3  vdd vss alyra_wordline_driver
xdriver4  low0 high1 enable rwl4  vdd vss alyra_wordline_driver
xdriver5  low1 high1 enable rwl5  vdd vss alyra_wordline_driver
xdriver6  low2 high1 enable rwl6  vdd vss alyra_wordline_driver
xdriver7  low3 high1 enable rwl7  vdd vss alyra_wordline_driver
xdriver8  low0 high2 enable rwl8  vdd vss alyra_wordline_driver
xdriver9  low1 high2 enable rwl9  vdd vss alyra_wordline_driver
xdriver10 low2 high2 enable rwl10 vdd vss alyra_wordline_driver
xdriver11 low3 high2 enable rwl11 vdd vss alyra_wordline_driver
xdriver12 low0 high3 enable rwl12 vdd vss alyra_wordline_driver
xdriver13 low1 high3 enable rwl13 vdd vss alyra_wordline_driver
xdriver14 low2 high3 enable rwl14 vdd vss alyra_wordline_driver
xdriver15 low3 high3 enable rwl15 vdd vss alyra_wordline_driver
.ends alyra_decoder_dp
