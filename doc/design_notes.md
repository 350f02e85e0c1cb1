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
2. The sense trip of the -4 sigma inverter in the proc_timing bench first came out above the nominal trip (0.606 against 0.580 V at tt), because the NMOS offset source had the sign of a weaker device. A lower trip needs a stronger NMOS and a weaker PMOS, so both gates now sit above the input by their offsets (0.488 V).
3. The whole-macro benches took about 55 s of one core for each 10 ns cycle with reltol 1e-4 and the default solver, which puts the 64-cycle pattern at an hour. KLU and reltol 1e-3 bring it to about 20 s a cycle.
4. With reltol 2e-3 and a 500 ps step ceiling, the 72-cycle pattern passed at all five corners in about 18 minutes a run, but its stretch run at ss, 0.96 V and 0 C stopped with 'timestep too small' at 261 ns on dp_dout0. The stretch point is not measured in this release and stands in signoff/pending.

## 5. Drawn column

1. Magic moved a contact cut drawn half a grid step off the 0.01 um grid out of its enclosure, and the kit deck reported Cnt.c. Every cut edge is now drawn on the grid.
2. The bit cell's vss was open when the cell was extracted alone, because its pieces met only through the column. A Metal3 strap along the cell's top edge now joins them, and it joins the columns side by side as well.
3. A rerun of the drawing script read the previous run's .mag files and kept stale geometry. The Makefile removes the cell and column views before Magic runs.
4. The first drawing of the write driver's inverter missed contacts, Metal2 line ends lacked their end enclosure (M2.c1), and a few small Metal1 landing pads broke M1.d. Each was redrawn to the rule.
5. The well of the rbl precharge device broke an N-well rule (NW.c) near the top row. It now keeps 0.31 um from the top row's rbl contact and touches the array's well.
6. The vss backbone at the top of the column was open between the cells and the periphery, which LVS showed as two vss nets. One Metal1 run now joins them.
7. The first drawing put 21.6 fF on rbl, most of it sidewall coupling to the vss shields on both sides, against the 8.5 fF estimated for the schematic. The cell was widened to 6.0 um, leaving 0.51 and 0.75 um between rbl and its shields, which gave 12.1 fF (signoff extract of signoff/alyra_column.toml).
8. With the extracted 12.1 fF on rbl and the replica still at its typed-in 8.5 fF, the replica would finish early against the real column. The replica's load is now written by the build from the column's extraction (alyra/replica_load.py), and replica_margin compares the replica with the extracted column's rbl and a -4 sigma stack hung on it: 2.05 at ss and -40 C (replica bench, extracted column).
