* =============================================================================
* alyra_column.spice    one bit column, as drawn
* =============================================================================

* leaf cells, netlisted from xschem by make netlists
.include ../build/xschem/alyra_cell.spice
.include ../build/xschem/alyra_precharge.spice
.include ../build/xschem/alyra_write_driver.spice
.include ../build/xschem/alyra_sense_proc.spice
.include ../build/xschem/alyra_sense_dp.spice

.subckt alyra_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_p_b pre_d_b din write read capture proc_dout dp_dout vdd vss

* cells
xcell0  wl0  rwl0  bl blb rbl vdd vss alyra_cell
xcell1  wl1  rwl1  bl blb rbl vdd vss alyra_cell
xcell2  wl2  rwl2  bl blb rbl vdd vss alyra_cell
xcell3  wl3  rwl3  bl blb rbl vdd vss alyra_cell
xcell4  wl4  rwl4  bl blb rbl vdd vss alyra_cell
xcell5  wl5  rwl5  bl blb rbl vdd vss alyra_cell
xcell6  wl6  rwl6  bl blb rbl vdd vss alyra_cell
xcell7  wl7  rwl7  bl blb rbl vdd vss alyra_cell
xcell8  wl8  rwl8  bl blb rbl vdd vss alyra_cell
xcell9  wl9  rwl9  bl blb rbl vdd vss alyra_cell
xcell10 wl10 rwl10 bl blb rbl vdd vss alyra_cell
xcell11 wl11 rwl11 bl blb rbl vdd vss alyra_cell
xcell12 wl12 rwl12 bl blb rbl vdd vss alyra_cell
xcell13 wl13 rwl13 bl blb rbl vdd vss alyra_cell
xcell14 wl14 rwl14 bl blb rbl vdd vss alyra_cell
xcell15 wl15 rwl15 bl blb rbl vdd vss alyra_cell

* periphery
xprecharge pre_p_b pre_d_b bl blb rbl vdd alyra_precharge
xwrite     din write bl blb vdd vss alyra_write_driver
xsense     bl blb read proc_dout vdd vss alyra_sense_proc
xsense_dp  rbl capture dp_dout vdd vss alyra_sense_dp

.ends alyra_column
