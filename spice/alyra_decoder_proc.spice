* =============================================================================
* alyra_decoder_proc.spice    processor word-line driver stack, as drawn
* =============================================================================

* leaf cells, netlisted from xschem by make netlists
.include ../build/xschem/alyra_predecoder.spice
.include ../build/xschem/alyra_wordline_driver.spice

.subckt alyra_decoder_proc addr0 addr1 addr2 addr3 enable
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss

* predecoders
xlow  addr0 addr1 low0 low1 low2 low3 vdd vss alyra_predecoder
xhigh addr2 addr3 high0 high1 high2 high3 vdd vss alyra_predecoder

* word-line drivers
xdriver0  low0 high0 enable wl0   vdd vss alyra_wordline_driver
xdriver1  low1 high0 enable wl1   vdd vss alyra_wordline_driver
xdriver2  low2 high0 enable wl2   vdd vss alyra_wordline_driver
xdriver3  low3 high0 enable wl3   vdd vss alyra_wordline_driver
xdriver4  low0 high1 enable wl4   vdd vss alyra_wordline_driver
xdriver5  low1 high1 enable wl5   vdd vss alyra_wordline_driver
xdriver6  low2 high1 enable wl6   vdd vss alyra_wordline_driver
xdriver7  low3 high1 enable wl7   vdd vss alyra_wordline_driver
xdriver8  low0 high2 enable wl8   vdd vss alyra_wordline_driver
xdriver9  low1 high2 enable wl9   vdd vss alyra_wordline_driver
xdriver10 low2 high2 enable wl10  vdd vss alyra_wordline_driver
xdriver11 low3 high2 enable wl11  vdd vss alyra_wordline_driver
xdriver12 low0 high3 enable wl12  vdd vss alyra_wordline_driver
xdriver13 low1 high3 enable wl13  vdd vss alyra_wordline_driver
xdriver14 low2 high3 enable wl14  vdd vss alyra_wordline_driver
xdriver15 low3 high3 enable wl15  vdd vss alyra_wordline_driver
.ends alyra_decoder_proc
