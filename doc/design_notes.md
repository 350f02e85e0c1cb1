# ALYRA design notes

Each entry is a design failure met on the way, with its cause and the fix that the design now carries. Every figure here comes from a run of the bench named beside it, or of the block bench of the same block in benches/blocks/, on the netlist given there, and is schematic where no extraction is named.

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
4. With reltol 2e-3 and a 500 ps step ceiling, the 72-cycle pattern passed at all five corners in about 18 minutes a run, but its stretch run at ss, 0.96 V and 0 C stopped with 'timestep too small' at 261 ns on dp_dout0. Item 9 gives the settings that replaced it.
5. Write data missed hold. The data registers were clocked through sg13g2_lgcp_1 and a buffer, 0.20, 0.31 and 0.48 ns after proc_clk at ff, tt and ss, while a kit register on proc_clk moves a pin 0.15 to 0.37 ns after the edge, so the registers took the next cycle's word: 66 of 132 bits wrong at ff in the kit_inputs run with the earlier control block. The benches had moved every input half a period away from the edge, so none of them saw it. Every input register now takes the one buffered, ungated port clock, and the data registers are sg13g2_sdfrbp_1 with D tied to their own Q and proc_din on the scan input, selected by the registered write enable. The setup_hold bench gives a worst hold of 0.088 ns at ff against a 0.154 ns kit-register launch, and kit_inputs gives 0 of 132 bits wrong at ff and ss (single-corner `signoff sim` runs, schematic control blocks).
6. The control_dp bench set its start-up with .ic on nodes inside kit cells, which would break silently with a change of the kit's netlists. Each done is now held high by a switch for the first 0.5 ns, as a replica rbl at 0 V holds it at power-up, and two extra copies get a clock edge while it is held, so that both last-read states are reached through the block's own pins. The shunt on every node had to drop from 1 Tohm to 10 Gohm for the operating point to settle at sf.
7. The decoder and order benches simulated the whole macro and took 5.5 and 2.8 CPU-minutes a corner at tt. They now drive the real control blocks, row decoders and replica (benches/lib/periphery.sp), with the twelve columns lumped from the column's extraction by the build (alyra/column_loads.py), and the order bench keeps one extracted column with the other eleven lumped. They take 2.6 and 1.8 CPU-minutes at tt with the same rows met (decoder_glitch 0.019 vdd, precharge_after_wordline 0.30 ns). A lumped gate load first had its drain and source at vdd, which leaves an NMOS gate load without its channel charge and lightens the word lines, so its drain and source are now tied to its body. A test holds the periphery's wiring and wire loads equal to the macro's.
8. A window taken from the replica register itself, one net ahead of its predecoder copy, was tried as the planted control fault, but the decoder bench did not catch it: the enable path (gate, AND and buffer) is still slower than the predecoder, so no unselected word line opened (0.0064 of vdd at tt). The planted fault is instead a precharge tap taken from the window end, which the order bench catches (precharge_after_wordline -0.43 ns at tt).
9. After the input timing repair and the settled cell, three whole-macro runs stopped with 'timestep too small' in a bench input buffer: the pattern at sf (234 ns, proc_din0) and at ss, 0.96 V and 0 C (21 ns, the proc_clk buffer), and kit_inputs at ff during the supply ramp (0.78 ns). The same decks stopped at the same instant with gmin 1e-15, itl4 50 or the sparse solver, and trap integration stopped later in the run. The pattern now keeps the 100 ps step ceiling that its tstep sets, instead of 500 ps, which cost no more time. The ramp breakpoints that the pattern used are now shared (benches/lib/ramp_breakpoints.sp), and kit_inputs at ff passes with them (0 of 132 bits wrong, `signoff sim signoff/alyra.toml kit_inputs --corner ff`).
10. With the pattern at six points (five corners and the 0.96 V stretch) taking about 24 CPU-minutes each, `.ci/run` came to about 228 core-minutes, above the project's budget of 200, which keeps a 2-core CI machine inside 120 minutes. The pattern judges function only, so it now runs at reltol 4e-3, which gave 0 bit errors at all six points in 18 to 20 CPU-minutes a run (single ngspice runs of the CI decks). The power bench averages over 10 cycles instead of 20. One run of the old stimulus that measured both windows gave 0.37694 and 0.37647 mW at tt, and the shorter stimulus gives 0.373 mW in the `signoff run` of `.ci/run` at commit c7592b2, where the whole run took 184 core-minutes.
11. A clean-clone `.ci/run` of commit 3b46d82, made while other simulations and a placement on eight threads shared the machine, stopped four of five proc_timing runs and one control_dp run at their wall-clock time-outs. Its CPU time (181 core-minutes) was no higher than that of the run alone, so the runs were starved of cores rather than slower. CI runs on a machine of its own, and the figures of section 9 of the datasheet come from such a run.
12. The timed model, its power runs and the self-test add about 19 core-minutes to `.ci/run`, which would bring it to about 203. Three benches were run at looser solver tolerances against their CI settings, both at once under the same load: control_dp at reltol 1e-3 instead of 1e-4 took 60 s against 116 s at tt, every edge within 15 ps and dp_power_up met at tt, ss and ff; decoder at 2e-3 instead of 1e-3 took 149 s against 187 s at tt, with decoder_glitch 0.0190, 0.0152 and 0.0210 vdd at tt, ss and ff against 0.0189, 0.0163 and 0.0216; kit_inputs, which judges function only, at the pattern's 4e-3 took 196 s against 259 s at ff, with 0 of 132 bits wrong at ff and ss. All three were kept. The order bench at 2e-3 gained 10% and moved precharge_after_wordline by 4.5 ps at ss, and proc_timing at 1e-3 gained 10%, so both keep their settings. Dropping KLU made the decoder bench slower (173 s against 144 s at tt), and a 50 ps step instead of 20 ps gained 7% on control_dp.
13. The `signoff run` of `.ci/run` on a clean clone of commit 5b093ae took 215 core-minutes (12,896 s of user and system time), over the 200 allowed, although item 12 had estimated 203. The whole-macro benches ran 14 to 36% longer per run than at commit c7592b2 with the same decks (pattern 21.4 against 18.8 minutes a run, access 6.2 against 4.6, power 6.4 against 4.7), while the block benches did not. Settings were tried on 13-cycle runs of the pattern at tt, eight at once, all with 0 bit errors: trap integration saved nothing, a 200 ps step ceiling 4%, trtol 10 6%, reltol 6e-3 3%, a 500 ps ceiling 11% (it had stopped runs before, item 9) and trap with a 200 ps ceiling 14%. On 4-cycle runs, vntol 0.1 mV with abstol 1 nA cut the Newton iterations by 5% and the transient time by 12%, with the pattern's other settings unchanged. Three changes were kept. The pattern runs at vntol 1e-4 and abstol 1e-9. Its four overwrite rows now take the distinct word and then the inverse inside the inverse phase, each write during a datapath read of the same row, so the two reads check every bit of the distinct word and the pattern has 68 cycles instead of 72. The processor port no longer reads the distinct word itself, and 1,308 bits are checked instead of 1,404. The access bench reads each row once instead of twice (4 cycles instead of 6), which gave 3.62198 ns at ss and -40 C against 3.62199 and the same 3.4818 ns at 105 C. In single-bench `signoff sim` runs of the new decks, the pattern gave 0 bit errors at all six points in 90.6 CPU-minutes against 128.5, and the access bench took 6.7 against 12.3.

## 5. Drawn column

1. Magic moved a contact cut drawn half a grid step off the 0.01 um grid out of its enclosure, and the kit deck reported Cnt.c. Every cut edge is now drawn on the grid.
2. The bit cell's vss was open when the cell was extracted alone, because its pieces met only through the column. A Metal3 strap along the cell's top edge now joins them, and it joins the columns side by side as well.
3. A rerun of the drawing script read the previous run's .mag files and kept stale geometry. The Makefile removes the cell and column views before Magic runs.
4. The first drawing of the write driver's inverter missed contacts, Metal2 line ends lacked their end enclosure (M2.c1), and a few small Metal1 landing pads broke M1.d. Each was redrawn to the rule.
5. The well of the rbl precharge device broke an N-well rule (NW.c) near the top row. It now keeps 0.31 um from the top row's rbl contact and touches the array's well.
6. The vss backbone at the top of the column was open between the cells and the periphery, which LVS showed as two vss nets. One Metal1 run now joins them.
7. The first drawing put 21.6 fF on rbl, most of it sidewall coupling to the vss shields on both sides, against the 8.5 fF estimated for the schematic. The cell was widened to 6.0 um, leaving 0.44 and 0.75 um between rbl and its shields, which gave 12.1 fF (signoff extract of signoff/alyra_column.toml).
8. With the extracted 12.1 fF on rbl and the replica still at its typed-in 8.5 fF, the replica would finish early against the real column. The replica's load is now written by the build from the column's extraction (alyra/replica_load.py), and replica_margin compares the replica with the extracted column's rbl and a -4 sigma stack hung on it: 2.05 at ss and -40 C (replica bench, extracted column).

## 6. Corner crossings

1. The first crossing table gave a read margin of 162 mV at ff, 1.08 V and 105 C, while the locked ff corner gave 97.0 mV at the same point. The samples had been simulated, and the supply, temperature and model corner were right. The script read spec/values.csv into a table keyed by row name, and a row with the 3sigma statistic has two lines there, mean - 3 sigma and then mean + 3 sigma, so the last line won and both cell rows were reported as mean + 3 sigma at every crossing. One schematic run of the locked row shows both ends, 96.99 mV and 161.98 mV (`signoff sim signoff/alyra.toml read_margin --corner ff --schematic`). The script now takes the worst value against the row's limit out of all of the row's values and checks it against the worst that signoff prints. It also checks that every value lies at the crossing's own supply and temperature and is the row's own statistic over its own samples. Where a crossing repeats a point of a locked row, that row is run again at its own corners in the same invocation, and the values must be equal. All 11 such points agree, read_margin at ff_low_hot among them with 105.6669 mV on the extracted cell in both runs. The extracted cell is 8.7 mV better than the 97.0 mV of the schematic cell at that point.
2. The limit on processor precharge back on was loosened from 5 to 7 ns after the control block gave 5.093 ns at ss, 1.08 V and 105 C, on a working tree with unreleased control changes. The row is back at 5 ns, the time that the block was designed to, and item 5 gives how it is met after the input timing repair.
3. The first table was made on the schematic netlists, before the column was drawn, with the replica's typed-in 8.5 fF rbl load. benches/crossings.toml includes signoff/alyra.toml, so signoff now gives every bench that instantiates alyra_cell or alyra_column its extraction. The script reads each run's cells.spice and fails a run in which a drawn cell is simulated from its schematic. It also compares the replica's C1 with the rbl wiring summed from build/extracted/alyra_column.spice (12.127 fF), so a stale replica netlist fails the run. With the extracted column, replica_margin is 2.10 to 2.41 over the crossings.
4. The first script judged a run by the status that signoff printed and took the figure from the values table only when it was there. A row that was never printed went unnoticed, and a row printed as met with no value was shown as "none" and counted as passing. Every row whose figure belongs to the bench must now be printed, hold a value, and carry a status that agrees with that value, or the run fails and the script exits with status 2.
5. The first crossing run after the input timing repair gave 5.015 ns for processor precharge back on at ss, 1.08 V and 105 C, against 5 ns, because the one port clock buffer now also drives the twelve data registers and every edge of the window comes later. The last cell of the precharge tap is now a shorter delay cell (dlygate4sd2_1), which gives 4.74 ns there and leaves 0.32 ns between the word line falling below 10% and precharge turning on (control_proc at ss_low_hot, `signoff sim benches/crossings.toml`). The order bench gives 0.085 ns at ff and 0.053 ns at ss against 0.01 (one extracted column, `signoff run` of section 9 of the datasheet). The shortest cell (dlygate4sd1_1) gave 4.66 ns but only 0.046 ns at ff, so it was not used.
6. The control_dp bench found no operating point at sf, 1.08 V and 105 C in the same run, with a 10 Gohm or a 1 Gohm shunt on every node. Both supplies now ramp up in the first 0.1 ns, so the operating point is the trivial one at 0 V and the block powers up as it would in silicon. Its first measured cycle now starts at 1.9 ns, after the block has settled from whatever state it powered up in.

## 7. Datapath access against the 3 ns stretch

The 3 ns stretch is missed, and every attempt below kept the replica stack and its margin. The slow corner at -40 C splits the 3.60 ns of the best design as follows (access bench at ss, extracted column, `signoff sim signoff/alyra.toml access --corner ss`): 1.16 ns from dp_clk through the clock buffer, the replica register, its predecoder, the window gate and the enable buffer; 0.21 ns along the replica word line; 0.95 ns for the replica stack to pull rbl to half supply and 0.34 ns more for the sense inverter to trip on that slow edge; 0.43 ns through the done buffer and the capture gate and driver; and 0.52 ns from capture to dp_dout inside the column. The replica's 1.3 ns is set by replica_margin (2.05 at ss, against 1.5), which is not traded for speed, so the 3 ns target leaves about 0.4 ns for the rest of the path, which takes 2.3 ns.

1. With the extracted rbl load, the replica's sense inverter drove done, the capture gate and the latch buffer directly, and its slow output edge gave 3.84 ns at ss and -40 C. A two-stage buffer (0.3/0.15 um, then 1.2/0.6 um) now takes done from the inverter, which gives 3.60 ns at -40 C and 3.46 ns at 105 C. replica_margin stays at 2.05.
2. A larger clock buffer (buf_4), a stronger replica register (dfrbp_2) and a larger enable buffer (buf_8) each loaded the stage before them more than they sped up their own, and the access grew to 3.63 ns. They were not kept.
3. A larger capture driver (inv_8) loaded the capture gate (o21ai_1) and gave 3.62 ns. It was not kept.

## 8. Timed model and its stage runs

1. With KLU, the stage decks (two control blocks, two row decoders, the replica, two extracted columns and ten lumped ones) took about 19 Newton iterations a time point against 3.5 without it, so they run without KLU. The whole-macro reference keeps KLU, which ran it in 149 s against 188 s.
2. The standby deck stopped with 'timestep too small' in a bench input buffer at 0.55 ns, during the supply ramp. It now includes the pattern's ramp breakpoints (benches/lib/ramp_breakpoints.sp), as do the other stage decks. trtol 4 on the reference stopped it the same way, so every deck keeps the default.
3. The stage decks and the reference run with a 200 ps step ceiling, which was checked once against finer runs. The datapath chain of stages read 1.8% long at tt and 0.9% at ss against a 5 ps step, every stage within 60 ps, and the reference read 1.1% long against the access bench's 20 ps.
4. The model testbench's strict reader rejected the line that a plain `$finish` prints, and `before` is a keyword of SystemVerilog in Icarus 13. The testbench ends with `$finish(0)`, and any unexpected line from the model, a `$warning` among them, fails the bench.
5. The timing, energy and leakage defaults of model/alyra.sv are hand-chosen placeholders. Their datapath access sums to 0.40 + 0.55 + 0.85 + 0.30 = 2.10 ns against the whole-macro reference's 2.385 ns at tt (datasheet section 6, from the run of its section 9), 12% early and outside model_agreement, and their standby current (150 nA) and energies are not the measured ones (37.6 nA at tt). The datasheet described the model as composing the measured stages but did not say that the defaults are placeholders, so a user who instantiated the file as it stands got a model outside the row. Datasheet section 6 now says so and how the measured parameters are passed; the model, its parameters and the benches are unchanged.

## 9. Self-test controller and its flow

1. Global placement of the 148-cell controller on eight threads of a loaded machine took about 50 s of wall time and 135 s of CPU time for each placement stage, against 0.2 s on one thread. Both placement stages now run on one thread (flow/place_threads.tcl), and the whole flow takes about 80 s of CPU time.
2. A `case` on a text variable in the Icarus bench failed at run time with a VVP ERROR line while vvp still exited 0. The bench uses an if/else chain instead, and alyra/bist.py fails a run on any VVP ERROR line or any output on stderr.
3. The reset test's check word was 18 bits wide against 20 output bits, so an X on done and fail went uncounted. The word is now sized with `$bits` of the outputs.
4. OpenSTA reports outputs without an output delay only as a warning ("output ports missing set_output_delay"), which the first flow script did not read. Any warning of that check now fails the run.

## 10. Wire loads and input hold

1. With an estimated wire on every control net (spice/alyra_wires.spice and the wire sections of both control blocks), the processor clock net alone carries 46 fF, and the worst hold at ff rose from 0.088 to 0.116 ns at -40 C and 0.114 ns at 105 C (proc_addr), with proc_we at 0.108 ns, against the 0.1 ns of input_hold_fast (`signoff sim signoff/alyra.toml setup_hold --corner ff --at temp=-40,105`, schematic control blocks). One sg13g2_buf_1 now sits between each address, enable and write-enable pin and its register, and the worst hold at ff is 0.076 ns at -40 C and 0.075 ns at 105 C, set by dp_addr. The setup probes carry the same buffers and the write-data wire, and a test holds each probe to its block's loads.
2. The setup_hold bench could not record the processor clock at ss once the clock net carried its wire: the recorded period started 0.4 ns into the run, when the buffered clock was still 19 mV off the rail after the supply ramp, and it ended while the falling edge was 40 mV off it. The first edge moved from 0.7 to 0.9 ns and the period from 1.3 to 1.5 ns.
3. The kit's registers without Q_N (sg13g2_dfrbpq_1) on the datapath address gave a hold of 0.131 ns at ff and 105 C against 0.075 ns for sg13g2_dfrbp_1 in the same bench, although the typical and fast Liberty give both cells the same hold. The datapath address registers, which have no input buffer, stay sg13g2_dfrbp_1.

## 11. Power against the 0.36 mW stretch

The wire loads took the power row from 0.373 to 0.386 mW at tt, and the input buffers of section 10 to 0.389 mW (power bench, `signoff sim signoff/alyra.toml power --corner tt`, schematic control blocks, extracted column). The cuts below follow the order of the plan's lever table, each measured on the same bench. The energy table of the datasheet (section 5) comes from the model_power run's metered cells.

1. Processor read bitline swing, not built. In the stage deck at tt a nominal cell pulls blb through the 0.6 V sense trip 0.35 ns after the word line rises and to 0.1 V at 0.60 ns, while the word line stays open 1.86 ns. A read costs 58 fJ a column, about 24 fJ of it the bitline's full swing. A window closed by a processor replica must still hold a -4 sigma cell with margin at ss, where read_in_window has 0.26 ns to spare, so at tt it would close well after a nominal bitline has reached ground and the swing would stay. A window closed by the set sense latch needs a signal out of the drawn column, which is left for a later drawing.
2. Register clock energy, kit cells. The typical Liberty gives the kit registers with and without Q_N the same clock energy (about 21 fJ a cycle with D steady), so only Q_N's own switching can be saved. The processor address, enable and data registers, whose Q_N is unused, became sg13g2_dfrbpq_1 and sg13g2_sdfrbpq_1, and the power fell from 0.389 to 0.384 mW with the datapath address registers changed too. Those four went back to sg13g2_dfrbp_1 for hold (section 10, item 3).
3. Delay chains and line drivers. The window chains were not cut, because the window rows set their length and sg13g2_dlygate4sd3_1 already gives the kit's longest delay for its energy (158 fJ a cycle for the processor chain, 96 fJ for the datapath's two cells). With buf_2 in place of buf_4 on the processor's enable, write, read and precharge lines the power was 0.379 mW, but precharge came back 11 ps before the word lines fell at ss (precharge_after_wordline, order bench). With enable back on its buf_4 every order and window row is met at tt, ss and ff and the power is 0.382 mW, which is kept.
4. Register energy, own registers. Once the drawn driver stacks and replica were in, their real wire took the power row to 0.399 mW and the model's supply power to 0.404 mW, over the 0.4 mW of model_power, and the twelve kit scan registers still drew 686 fJ a cycle. The data registers are now the project's own (xschem/alyra_data_register.sch): a transmission-gate master-slave register with a load select in front and no reset, minimum devices except its 0.3/0.6 um output. With it the power fell to 0.333 mW. Its first version had a hold of 0.088 ns at ff, and a larger clock inverter did not help (0.100 ns at 105 C). A 0.25 um long select gate on d slows d into the master and gives 0.074 ns at ff and -40 C and 0.072 ns at 105 C, with the worst input hold at ff set by dp_addr at 0.076 ns; a 0.5 um gate gave 0.060 ns at -40 C but 0.129 ns at 105 C, where the output's push-out failed the bench's 10% bound.

With the fourth cut and the shorter stack wiring of section 12 the stretch is met (section 5 of the datasheet has the figure of the release run). The largest items left are the columns, the processor clock net, whose buffer is not cut because hold rests on it, and the address registers.

## 12. Drawn driver stacks and replica

1. The gate contacts' 0.30 um poly lands sat 0.04 um from the fingers they feed, which the kit deck flagged 56 times in each stack as a poly notch (Gat.b). Each land and its bar to the finger are now one 0.30 um block.
2. The pinned Metal2 tracks of the stacks stopped at the bottom rail's via, with no Metal2 end past it (M2.c1). They now run 0.15 um past the edge, where the pins are labelled.
3. The predecoders take ten rows, 31.4 um, so each stack reaches about 19 um past the column's ends, and the first drawing's enable line carried 39.4 fF against the 8.5 fF of the schematic estimate, its predecoded lines 12.8 to 27.2 fF each. Enable now climbs from its pin at the stack's far edge and crosses below row 0 to a track of its own over the drivers, the lines that serve only the predecoders stop there, and the tracks over the drivers stand 0.7 um apart: enable carries 20.2 fF and the predecoded lines 8.0 to 21.8 fF, 31% less in all, and the power row fell from 0.399 to 0.391 mW. Folding the predecoders into about four rows needs a new routing plan, because two gates side by side leave no room for the tracks that pass through a row, and was not done.
4. The replica column failed LVS (95 nets against 109), because mirrored dummies share their open access drains on the bitline edge. The column dummy has bl_drain and blb_drain ports, joined in pairs. The dummy alone cannot pass LVS, since a label on diffusion becomes a net of its own, so it is judged inside the replica column only.
5. The replica bench stalled at ss and -40 C and was stopped after 7 minutes: the dummies' open drains float, and PSP adds no gmin. A 1 Tohm shunt on every node (`.option rshunt=1e12`) brought the run to 41 s.
6. The access bench stopped with 'device already exists', because the dummies' xschem netlists hold top-level devices and signoff drops only the includes of the cells it lists. The dummies and alyra_replica are listed in signoff/alyra.toml.
7. done's track beside the replica rbl coupled 0.585 fF into it. The done buffer's output now climbs 2.2 um away from rbl, which leaves 0.11 fF.
8. rwl_replica first carried 3.8 fF less wiring than a real rwl, because it picked up only 0.22 fF in the replica column where a real rwl picks up 1.97 fF. The band now crosses the whole replica column beside a vss band and picks up 1.90 fF. It is still about 2 fF (8%) lighter than a real rwl, mostly because the dummies lack the bitline contacts and lands beside the band, so it arrives 10 to 22 ps ahead of a real rwl at its far column (replica bench).
9. replica_margin fell from 2.05 to 1.86 at ss and -40 C once the real rwl was driven by a real driver over twelve extracted columns instead of an unloaded kit buffer: the real read went from 0.448 to 0.556 ns. The drawn replica's sense and done nets carry their real wiring, so the datapath access at ss rose from 3.62 to 3.90 ns, within the 5 ns limit.

## 13. Planted faults after the drawing

1. The replica's weak stack became drawn, so a slip in its schematic no longer reached any simulation. The circuit fault that moves a model figure is now a slip in the datapath control (the precharge turned off from the first window tap instead of the pending read), caught by dp_precharge_off_first on the control_dp bench. Taking precharge off from the window itself was tried first and left the row met at 0.014 ns at tt, because the enable path is as slow as the or2 and buf_2; it was not kept as the fault.
2. A kit tristate buffer in place of the ideal switches that set the stage decks' column latches before the timed edges added about 2 fF to those nodes and slowed the measured output stages by 28 to 195 ps at tt. The stage decks keep their switches, with the reason beside them; the control_dp bench holds done through sg13g2_ebufn_2 drivers.

## 14. Array core

1. In headless Magic, `findlabel` does nothing without a box in a window, and the placement script kept the previous box, so the replica row and the datapath stack landed 12 and 40 um off and DRC showed several hundred errors. The script selects the top cell before `findlabel` and stops when the box has not moved.
2. The replica column's done-buffer vdd rail lay 0.10 um from column 0's clocked-inverter vss band at their shared edge (M1.b), although each leaf is clean alone. The rail now stops 0.30 um short of the replica column's right edge.
3. Metal1 band extensions ended 0.13 um past their via centres, which left 0.035 um of end cover (V1.c1). They end 0.15 um past.
4. In the core's extraction a real rwl carries 30.2 fF of wiring and rwl_replica 25.3 fF, mostly the 3.9 fF that a real rwl has to its neighbouring rwl and the 7.7 um run across the gap beside the replica driver. replica_margin runs on the leaves' own extractions and does not see this; the replica bench prints the arrival of both lines.
5. With alyra_array listed in signoff/alyra.toml, the whole-array benches simulate the core's flat extraction (2,701 devices and 9,276 capacitors, against 10,089 capacitors in the leaves' own extractions together). One pattern cycle costs the same on it: the pattern deck at tt cut to its first 12 cycles took 352.9 CPU-seconds on the leaves' extractions (commit b1ab889) and 351.7 on the flat core, run side by side while a `.ci/run` shared the machine, about 29 s a cycle. Dropping the flat core's 4,073 capacitors under 0.01 fF, 15.9 fF in all, saved 1.3% (347.0 s) in the same runs, so no threshold is applied and the core is simulated as Magic extracts it.
6. In the first whole run with the core, precharge_after_wordline failed at ss with -0.023 ns against its 0.01 ns (order bench), where the release run had 0.053 ns: the drawn decoder stacks' extraction and the estimated wires made the processor word lines fall later, while the precharge tap, set from the replica register by two delay cells, did not move. The tap's second cell is now sg13g2_dlygate4sd3_1 in place of sg13g2_dlygate4sd2_1, and the row gives 0.172 ns at ss (`signoff sim signoff/alyra.toml order --corner ss`). Precharge still has more than half of the 10 ns cycle.
7. In the same run the setup_hold bench stopped at sf: proc_we failed its setup at the safe end of the bracket. The probe's write-data register, which has no reset, sat at 0.57 V after the operating point, between levels, so its first edge could not be judged. The probes now start each write-data register low through .ic, and sf gives 0.308 ns of setup and 0.110 ns of hold on proc_we (`signoff sim signoff/alyra.toml setup_hold --corner sf`).
8. The clean-clone `.ci/run` of commit c1b44cc, run on six cores while three 12-cycle pattern decks and a second `.ci/run` on two cores shared the machine, stopped two of the three control_dp runs at their 5-minute wall-clock time-out. The kit tristate start drivers had taken its longest run from 1.1 to 4.1 minutes in the run before, and several benches' time-outs had fallen under 2.4 times their longest run. The time-outs of pattern, access, power, control_dp, proc_timing, kit_inputs and model are now 2.4 times the longest run of that earlier whole run, which had eight to ten runs at once on eight cores, rounded up.
9. The clean-clone `.ci/run` of commit 1709f0a passed every configuration and took 323 core-minutes (19,361 s of user and system time) and 52 minutes on 8 cores, over the budget of 200; ci_budget stands in signoff/pending. The pattern's six runs took 167.6 of them at 24.6 CPU-seconds a cycle, against about 16 at commit c4aee92, and every other bench ran about 1.5 times as long as then. Item 5 shows that the flat core costs no more per cycle than the leaves' extractions, so the growth was put down to the drawn stacks and replica, the control wires, the input buffers and the new data registers, which were not split further; item 12 shows that most of it did not come with the design. The coupling threshold of item 5 (1.3%) was not kept. The same 12-cycle deck took 290.5 CPU-seconds with three other runs on the machine against 351.7 with eleven, so the CPU time depends on how many runs share the machine, and a 2-core machine, which runs two at once, would likely need fewer core-minutes than this run; no 2-core run was completed.
10. scripts/plot_access.py still read rwl5 and rwl6 by their names in the periphery, which the whole-array benches no longer save, and stopped when the datasheet's access figure was redrawn from the access run of item 9. It now reads them inside the core (xdut.xcore).
11. The clean-clone `.ci/run` of commit 3b010a5, the final tree but for its documents, passed every configuration and took 363 core-minutes (21,809 s) and 56 minutes on 8 cores, with the pattern at 28.2 CPU-seconds a cycle; it gave the same figure in every row as the run of item 9 but bist_hold_slack (0.057 ns, on the final constraints). The 12% between the two runs of the same decks is within the spread of item 13 of section 4.
12. The clean-clone `.ci/run` of commit b381374, whose decks are those of commit 3b010a5 (it changed only documents), passed every configuration in 216 core-minutes (12,939 s) and 35 minutes on 8 cores, with nothing else on the machine. Its pattern ran at 16.5 CPU-seconds a cycle against 28.2 in the run of item 11, on the same decks and eight runs at once in both, so most of the growth that item 9 put down to the drawn stacks, replica, wires and registers did not come with the design; what made the runs of items 9 and 11 slower was not measured. The run is still 8% over the budget of 200, so ci_budget stays pending.
