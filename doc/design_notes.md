# ALYRA design notes

Each entry is a design failure met on the way, with its cause and the fix that the design now carries. Every figure here comes from a schematic run of the bench named beside it, or of the block bench of the same block in benches/blocks/.

## 1. Bit cell and sizing

1. The first sweep looked for the worst read margin at sf and fs only, as the plan suggested, and chose access 0.20 um with pull-down 0.30 um. The sign-off bench then showed ff at 105 C as the worst corner, at 67.8 mV against the 60 mV limit. The sweep now covers all five processes at 105 C, and the chart chose access 0.15 um with pull-down 0.40 um (77.6 mV at ff and 105 C).
2. A square-law fit of whole device curves gave 9% rms error, and a fit of the output curve alone pushed VT to 0.70 V through velocity saturation. VT is now taken from the transfer curve, and K' and gamma are fitted over the bitline swing only (1.7% rms error).
3. The chart's limit lines folded back when drawn for each pull-down width, because narrow access gates carry more current per micron in this kit. The chart now draws one line for each access width.

4. The read margin of the 0.40 um pull-down (77.6 mV at ff and 105 C) was the thinnest of the cell's margins, while the write margin had 173 mV to spare. Along the chart's 0.15 um access line, 0.50 um of pull-down moved the read margin to 97.0 mV and the write margin at ss to 265.3 mV, with the worst-state leakage at 4.36 nA against the 4.5 nA allowed for it (read_margin at ff and fs, write_margin at ss and sf, 30 samples, and leakage at ff, 105 C, all schematic).

## 2. Column periphery

1. The replica margin was hidden by the slow edge of done. With three and four series devices the ratio of done times looked ample, while the ratio of replica rbl to a -4 sigma cell's rbl, both at the sense trip, was only 1.06 at ss. The replica bench now prints the rbl ratio, and the weak stack has six devices in series (2.04 or more at every corner).
2. The processor sense latch reset twice as slowly as it set with L 0.5 um pull-ups, and with L 0.13 um pull-ups a 0.25 um stack could not flip it at sf. Pull-ups at L 0.2 um with 0.4 um set and reset stacks balance speed and margin.
3. The datapath latch looked transparent at ss in its bench, because the measure window opened while the slowed capture edge was still closing. The windows now start at precharge, and capture is 300 ps wide in that bench.

## 3. Decoders and control

1. The operating point of both control blocks failed at ss and -40 C. Stack nodes inside kit cells float at DC and the PSP devices add no gmin, so those nodes were numerically undefined. Every control and macro bench sets rshunt to 1 Tohm.
2. Precharge turned on 57 ps after the word line fell below 10% of vdd with a one-cell later tap. The tap now has two delay cells, which gives 0.40 ns at tt and 0.28 ns at ff.

## 4. Benches

1. The project's xschem symbols were reported missing when the kit's xschemrc was sourced from the project's rc file, because the kit's rc resets the library path. The project rc sets XSCHEM_USER_LIBRARY_PATH before sourcing it, and the Makefile rejects a netlist that names a missing symbol.
3. The sense trip of the -4 sigma inverter in the proc_timing bench first came out above the nominal trip (0.606 against 0.580 V at tt), because the NMOS offset source had the sign of a weaker device. A lower trip needs a stronger NMOS and a weaker PMOS, so both gates now sit above the input by their offsets (0.488 V).
2. The whole-macro benches took about 55 s of one core for each 10 ns cycle with reltol 1e-4 and the default solver, which puts the 64-cycle pattern at an hour. KLU and reltol 1e-3 bring it to about 20 s a cycle.
4. With reltol 2e-3 and a 500 ps step ceiling, the 72-cycle pattern passed at all five corners in about 18 minutes a run, but its stretch run at ss, 0.96 V and 0 C stopped with 'timestep too small' at 261 ns on dp_dout0. The stretch point is not measured in this release and stands in signoff/pending.
