* =============================================================================
* alyra_replica_column.spice    replica column, as drawn
* =============================================================================

* leaf cells, netlisted from xschem by make netlists
.include ../build/xschem/alyra_dummy_column.spice
.include ../build/xschem/alyra_replica.spice

.subckt alyra_replica_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl_replica pre_d_b done vdd vss

* dummy cells on the real rows, read stacks off
* Mirrored pairs share the open drains of their access devices on the edge
* where a real column has its bitline contacts.
xcell0  wl0  rwl0  rbl bl_drain0  blb_drain0  vdd vss alyra_dummy_column
xcell1  wl1  rwl1  rbl bl_drain1  blb_drain1  vdd vss alyra_dummy_column
xcell2  wl2  rwl2  rbl bl_drain1  blb_drain1  vdd vss alyra_dummy_column
xcell3  wl3  rwl3  rbl bl_drain2  blb_drain2  vdd vss alyra_dummy_column
xcell4  wl4  rwl4  rbl bl_drain2  blb_drain2  vdd vss alyra_dummy_column
xcell5  wl5  rwl5  rbl bl_drain3  blb_drain3  vdd vss alyra_dummy_column
xcell6  wl6  rwl6  rbl bl_drain3  blb_drain3  vdd vss alyra_dummy_column
xcell7  wl7  rwl7  rbl bl_drain4  blb_drain4  vdd vss alyra_dummy_column
xcell8  wl8  rwl8  rbl bl_drain4  blb_drain4  vdd vss alyra_dummy_column
xcell9  wl9  rwl9  rbl bl_drain5  blb_drain5  vdd vss alyra_dummy_column
xcell10 wl10 rwl10 rbl bl_drain5  blb_drain5  vdd vss alyra_dummy_column
xcell11 wl11 rwl11 rbl bl_drain6  blb_drain6  vdd vss alyra_dummy_column
xcell12 wl12 rwl12 rbl bl_drain6  blb_drain6  vdd vss alyra_dummy_column
xcell13 wl13 rwl13 rbl bl_drain7  blb_drain7  vdd vss alyra_dummy_column
xcell14 wl14 rwl14 rbl bl_drain7  blb_drain7  vdd vss alyra_dummy_column
xcell15 wl15 rwl15 rbl bl_drain8  blb_drain8  vdd vss alyra_dummy_column

* precharge, weak stack, sense inverter and done buffer
xreplica rwl_replica pre_d_b rbl done vdd vss alyra_replica

.ends alyra_replica_column
