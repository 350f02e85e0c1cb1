* power.sp    supply power at 100 MHz, both ports busy
.include $ROOT/benches/lib/macro_options.sp
.include $ROOT/benches/lib/macro_harness.sp
.include $ROOT/benches/stimulus/power_stimulus.sp
.include $ROOT/spice/alyra.spice

.param first_edge=10n period=10n
.save v(vdd) i(vdd)
.tran 100p {run_end}
* average over the last 10 cycles
.param power_from={first_edge + 2 * period}
.param power_to={first_edge + 12 * period}
.meas tran supply_current avg i(vdd) from={power_from} to={power_to}
.meas tran supply_power_mw param='-supply_current * vdd * 1e3'
.meas tran energy_per_cycle_pj param='-supply_current * vdd * period * 1e12'
.end
