* =============================================================================
* alyra_replica_row.spice    replica row and its word-line driver, as drawn
* =============================================================================

* leaf cells, netlisted from xschem by make netlists
.include ../build/xschem/alyra_dummy_row.spice
.include ../build/xschem/alyra_wordline_driver.spice

.subckt alyra_replica_row enable rwl_replica vdd vss

* dummy cells over columns 0 to 11, each storing 1
xcell0  rwl_replica vdd vss alyra_dummy_row
xcell1  rwl_replica vdd vss alyra_dummy_row
xcell2  rwl_replica vdd vss alyra_dummy_row
xcell3  rwl_replica vdd vss alyra_dummy_row
xcell4  rwl_replica vdd vss alyra_dummy_row
xcell5  rwl_replica vdd vss alyra_dummy_row
xcell6  rwl_replica vdd vss alyra_dummy_row
xcell7  rwl_replica vdd vss alyra_dummy_row
xcell8  rwl_replica vdd vss alyra_dummy_row
xcell9  rwl_replica vdd vss alyra_dummy_row
xcell10 rwl_replica vdd vss alyra_dummy_row
xcell11 rwl_replica vdd vss alyra_dummy_row

* driver at the right end, a and b tied high
xdriver vdd vdd enable rwl_replica vdd vss alyra_wordline_driver

.ends alyra_replica_row
