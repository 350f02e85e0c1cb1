ALYRA design review
===================

Each finding below is a failing case, with the fix that the design carries
and the bench, row or test that covers it. Cases 1 to 12 were found on the
design before the first cut, 13 to 23 on the first cut and while the column
was drawn, 24 to 28 in the last whole runs before release, 29 to 36 on the
second release and on the plan of the drawn array core, 37 to 39 in the
whole runs of the drawn core, and 40 in the model's documents.

1. Findings
-----------

The table lists every finding with its status in this release.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1. Word lines fire before the address registers settle, so a pulse on
       the previous row reads wrong bits or writes the new word into the old
       row.
     - serious
     - NAND3 word-line drivers with an enable. The enable, write and read rise
       only after a replica register, loaded like an address bit, has toggled
       and a replica predecoder has passed it on.
     - decoder bench (both control blocks, row decoders and replica, with the
       columns lumped from the column's extraction), row decoder_glitch at
       tt, ss and ff; pattern bench in address order at every corner.
   * - 2. A write enable left over from the previous cycle acts after
       precharge is off, overwriting the read cell.
     - serious
     - Write and read are gated by the same replica-timed window as the enable.
     - order bench, row read_after_write_droop at tt, ss and ff (reads after
       writes of the opposite word on rows of both parities).
   * - 3. Precharge and the equaliser turn on before the word lines fall.
     - serious
     - The window closes enable, write, read and capture first. A later tap
       turns precharge on after the slowest word line is below 10% of vdd.
     - order bench (one extracted column, the others lumped), rows
       precharge_after_wordline and one_output_change at tt, ss and ff; the
       access bench prints the capture to precharge gap. The planted fault
       tests/faults/early_precharge.patch, a precharge tap taken from the
       window end, fails precharge_after_wordline.
   * - 4. The sign-off run does not fit CI.
     - serious
     - A CPU budget per bench, 68 pattern cycles with the collision reads
       inside the write cycles, faults aimed at short benches only, and the
       decoder and order benches run on the control blocks with lumped
       columns instead of the whole macro.
     - the time of every bench and the whole run's user and system time in
       doc/datasheet.md section 9 (case 27).
   * - 5. The access budget does not add up and covers only -40 C.
     - minor
     - The datapath window is closed by a replica read column that tracks
       process, supply and temperature.
     - access bench at ss, -40 C and 105 C (row dp_access), printing the
       window length and the capture to precharge gap.
   * - 6. Leakage per bit has two readings.
     - minor
     - The row reads the cells and their bitlines per bit. The whole macro's
       standby current per bit is reported beside it (case 24).
     - leakage bench at ff, 105 C, 1.32 V, and the standby bench (whole
       macro, clocks stopped) printed beside it as macro_standby.
   * - 7. The power budget leaves out the kit cells' internal energy.
     - minor
     - The power bench measures the macro's own supply with every kit cell in
       place.
     - power bench, which also prints the energy per cycle.
   * - 8. The write margin has no budget.
     - minor
     - Pull-ups at L 0.5 um, and a 200 mV mean asked for at sf and -40 C.
     - write_margin at every corner with 30 samples, and the sizing chart's
       write-margin limit.
   * - 9. The pattern uses two words, so crossed data bits or rows pass.
     - serious
     - The inverse phase writes rows 5, 10, 3 and 12 twice, first with words
       whose twelve column signatures differ and then with the inverse, each
       write during a datapath read of the same row, so that the two reads
       check every bit of the distinct word. The separate words pass is
       retired.
     - pattern bench at every corner; tests/test_checks.py shows that
       crossing rows 3 and 5 fails the pattern.
   * - 10. A datapath replica that fires too early passes every row.
     - serious
     - The replica stack is six cell-size devices in series, and its rbl must
       reach the sense trip at least 1.5 times later than a column's rbl with
       its read stack at -4 sigma. The replica is drawn (cases 29 and 34),
       so both loads come from extractions.
     - replica block bench on the extracted replica leaves and column,
       project row replica_margin at every corner. The planted schematic
       fault that shorted two devices out of the weak stack could no longer
       reach a simulation once the replica was drawn; its drawn counterpart
       tests/faults/replica_stack_open.patch, a via dropped from the weak
       stack, fails LVS in signoff/alyra_array.toml.
   * - 11. Input setup and hold times are neither stated nor measured.
     - serious
     - Setup and hold of every input are stated in the datasheet and
       measured at every corner, with kit registers clocked by the waveform
       recorded at the blocks' own registers.
     - setup_hold bench, rows input_hold_slack at every corner and
       input_hold_fast at ff; tests/test_setup_hold.py holds the probes'
       register wiring equal to the control blocks'.
   * - 12. The datapath's self-timed loop can lock up at power-up.
     - serious
     - The processor window holds no state. The datapath keeps one latch,
       which copies the replica register when done rises, so a window left
       open at power-up fires the replica and closes, and a closed window
       with the replica bitline at 0 V has precharge on.
     - control_dp block bench, started with the latch in both states and the
       replica bitline at 0 V, and once with the bitline precharged; all three
       recover within one cycle at tt, ss and ff (project row dp_power_up).
       Every macro bench ramps the supply from 0 V.
   * - 13. Write data misses hold: the data registers are clocked through a
       clock gate and a buffer, 0.20 to 0.48 ns after proc_clk, so a word
       launched by a kit register on proc_clk is taken one cycle late.
     - serious
     - Every input register is clocked from the one buffered, ungated port
       clock. The data registers, first kit scan registers whose D was their
       own Q, are now the project's own register with a load select in front
       (xschem/alyra_data_register.sch), which takes proc_din while the
       write enable is high and keeps its Q otherwise.
     - kit_inputs bench (8 cycles, every input launched by a kit register
       on its port clock), row kit_register_inputs at ff and ss: 0 of 132
       bits wrong, against 66 with the earlier control block at ff.
   * - 14. The pattern checks no bit during its collisions, because every
       colliding write changes every bit.
     - serious
     - Four partial overwrites with distinct words (case 9), each changing
       five to seven bits.
     - pattern bench at every corner; tests/test_sequences.py checks that
       each overwrite leaves 5 to 7 defined bits and that it and the
       following inverse write together check all twelve.
   * - 15. The power bench never toggles write data, and the datapath reads
       rows never written.
     - serious
     - Writes alternate 0xAAA and 0x555, each is read back by the processor
       in the next cycle, and the datapath alternates between written rows
       of opposite words.
     - power bench at tt; tests/test_sequences.py checks that proc_din,
       proc_dout and dp_dout toggle in every measured cycle.
   * - 16. The replica cannot follow the extracted column, because both
       loads are typed in.
     - serious
     - The replica row and replica column are drawn leaves, so the replica
       rbl runs over 16 dummy cells with a real column's wire, junction and
       coupling load, and the build step that wrote a typed-in load retired.
       replica_margin compares the replica's extraction with the extracted
       column's rbl carrying a -4 sigma read stack.
     - replica bench, row replica_margin at every corner.
   * - 17. Leakage is averaged over stored states.
     - minor
     - The leakage bench holds one column of ones and one of zeros and
       reports the worse (ones).
     - leakage bench at ff, 105 C, 1.32 V.
   * - 18. Nothing shows that a slow cell writes and reads within the
       processor windows.
     - serious
     - A block bench hangs a cell with every device 4 sigma against the
       write, and a cell with a 4 sigma weak access gate and pull-down, on
       a column's bitlines, driven by the real control block and decoder.
     - proc_timing bench, project rows write_in_window, write_completes
       and read_in_window at every corner.
   * - 19. The benches miss loads and set states the design can't hold: no
       wire on the lines that cross the twelve columns, 0.2 um access gates
       in the processor sense bench, and a start-up set by .ic on nodes
       inside kit cells.
     - minor
     - An estimated wire on every control net (case 30), in place of the
       first 10.8 fF lumps on capture, pre_d_b, pre_p_b, read and write;
       0.15 um access gates; and a start-up that holds done high for 0.5 ns
       through kit tristate drivers (case 33).
     - every macro bench; sense_proc and control_dp block benches;
       tests/test_periphery.py holds the block benches' wire loads equal to
       the macro's.
   * - 20. A block could fail where the specification's ranges cross, between
       the locked corners.
     - serious
     - Each block's shortest bench is run outside CI at eight crossings of
       process, supply and temperature.
     - ``make crossings``, table in doc/crossings.md.
   * - 21. The figures rest on estimated loads until the column is drawn.
     - serious
     - The bit column is drawn by layout/alyra_column.tcl under the kit's
       ordinary rules, and every whole-array bench simulates its
       extraction. The cell is extracted alone for the margins and
       leakage.
     - signoff/alyra_column.toml: DRC, LVS and the column bench at tt, ss
       and ff; the planted fault tests/faults/short_endcap.patch fails DRC.
   * - 22. Two kit rules are not judged by the kit's deck as the plan needs
       them: latch-up tie distance and wide-line spacing between two wide
       lines.
     - minor
     - The project's rule script (alyra/rules.py) measures LU.b and the
       wide-line spacing rules on the drawn column.
     - ``make rules`` in CI, with known-answer layouts in
       tests/test_rules.py.
   * - 23. The replica's added load slows the datapath access beyond the
       3 ns stretch.
     - minor
     - A two-stage done buffer. The rest of the gap is set by the replica
       margin, which is not traded.
     - access bench at ss, stretch row dp_access_fast; three attempts in
       doc/design_notes.md section 7.
   * - 24. The leakage row counts only the cells, so nothing shows what the
       whole macro draws with its clocks stopped.
     - minor
     - The standby bench holds the whole macro at ff, 1.32 V and 105 C with
       both clocks stopped and prints its current per bit beside leakage.
     - standby bench, stretch row macro_standby at ff and 105 C: missed at
       19.4 nA per bit against 5 nA, printed and listed in signoff/pending.
   * - 25. The read margin is the thinnest margin and the write margin the
       widest.
     - serious
     - The cell's pull-downs were widened to 0.50 um along the design chart,
       within the worst-state leakage limit (doc/cell_sizing.md).
     - read_margin and write_margin at every corner on the extracted cell,
       leakage with every cell at 1.
   * - 26. Whole-macro runs stop with 'timestep too small' in a bench input
       buffer: the pattern at sf and at 0.96 V with a 500 ps step ceiling,
       and kit_inputs at ff during the supply ramp.
     - serious
     - The pattern keeps the 100 ps ceiling of its tstep, and both benches
       take 50 ps breakpoints through the ramp
       (benches/lib/ramp_breakpoints.sp).
     - pattern at every corner and at 0.96 V, kit_register_inputs at ff and
       ss, all in CI.
   * - 27. CI runs over the project's budget of 200 core-minutes, which keeps
       a 2-core machine inside CI's 120 minutes.
     - serious
     - Decoder and order benches on the control blocks with lumped columns,
       words folded into the pattern, the pattern at reltol 4e-3 (0 bit
       errors at all six points against 2e-3), and power averaged over 10
       cycles. With the model and self-test added, the decoder bench at
       reltol 2e-3, kit_inputs at 4e-3 and control_dp at 1e-3, each checked
       against its earlier setting. Then the pattern at vntol 0.1 mV and
       abstol 1 nA with its distinct words inside the inverse phase (68
       cycles), and the access bench with one read of each row. No row lost
       a corner or a sample, and the pattern still checks every bit of every
       distinct word.
     - user and system time of ``.ci/run`` on a clean clone, recorded in
       doc/datasheet.md section 9.
   * - 28. ``make`` and ``make test`` relied on ``.ci/run`` to install the
       Python packages.
     - minor
     - Both targets depend on a requirements target that installs
       requirements.txt.
     - the Makefile; ``.ci/run`` on a clean clone with an empty HOME.
   * - 29. The replica word line is lighter than a real one: a typed-in
       7.8 fF and eleven gates against about 26 fF of real rwl, both driven
       from unloaded buffers, so the replica may turn on early unseen.
     - moderate
     - A drawn replica row of dummy cells across the twelve columns, driven
       by its own word-line driver, and the replica column at the far end of
       the real rwl lines. The replica bench drives a real rwl over twelve
       extracted columns, its row storing 1, through a real driver, and
       prints both arrivals. rwl_replica still carries about 2 fF less wire
       in the leaf and 4.9 fF less in the core, and arrives 10 to 22 ps
       early; replica_margin holds at 1.86 at ss with that included.
     - replica bench at every corner (replica_margin, and the arrivals
       rwl_ns, rwl_replica_ns and rwl_lead_ns); doc/design_notes.md sections
       12 and 14.
   * - 30. The control blocks carry no wire, and the hold figures rest on
       that.
     - moderate
     - An estimated wire on every route from a control block to the core
       (spice/alyra_wires.spice) and on every net leaving a register or gate
       inside each control block, each with its basis; the 10.8 fF lumps
       retired.
     - power, setup_hold and every whole-array bench; tests/test_periphery.py
       holds the macro and the block benches to one wire file.
   * - 31. Hold under the clock wire: input_hold_fast holds 0.1 ns at ff
       against 0.088 ns, and the clock net's wire adds 15 to 25 ps.
     - serious
     - With the wires in, hold at ff was 0.116 ns (proc_addr). One kit buffer
       between each address, enable and write-enable pin and its register;
       the setup probes carry the same buffers, and the row is judged at
       -40 and 105 C.
     - setup_hold, rows input_hold_fast (ff, -40 and 105 C) and
       input_hold_slack (every corner); tests/test_setup_hold.py holds each
       probe to its block's loads.
   * - 32. The column's periphery has no substrate ties of its own.
     - minor
     - Every leaf drawn for the core (driver stacks, replica row and column)
       carries its own substrate and well ties, checked leaf by leaf and on
       the whole core.
     - ``make rules`` (LU.b) on every drawn cell and on alyra_array; kit DRC
       in signoff/alyra_array.toml.
   * - 33. Ideal switches hold start states in control_dp and the model's
       stage decks.
     - minor
     - control_dp holds done through sg13g2_ebufn_2 drivers. The stage decks
       keep their switches on the column latches, because a kit tristate's
       2 fF slowed the measured output stages by 28 to 195 ps; the reason
       stands beside them.
     - control_dp bench, row dp_power_up at tt, ss and ff.
   * - 34. Replica-row dummies with their read stacks off would load
       rwl_replica with overlap capacitance only, 6 to 8 fF light.
     - moderate
     - The row dummies' storage is tied so that the lower read device is on,
       and the upper device's drain is left uncontacted, so it inverts as in
       a cell storing 1.
     - LVS of alyra_replica_row; replica bench arrivals.
   * - 35. The power margin: with the wires in, the power row was estimated
       at 0.39 to 0.41 mW against 0.4 mW.
     - serious
     - Measured at each step (doc/design_notes.md section 11): 0.389 mW with
       the wires and input buffers, 0.399 mW with the drawn stacks and
       replica. Kit registers without Q_N, buf_2 line drivers where the order
       rows allow, shorter stack wiring, and the project's own data registers
       bring it under the 0.36 mW stretch: 0.334 mW on the drawn core in the
       run of doc/datasheet.md section 9. The model's supply power
       (model_power, 0.334 mW) follows.
     - power bench, rows power and power_margin; model_power; the energy
       table of doc/datasheet.md section 5 (model_power's metered cells,
       scripts/energy_table.py).
   * - 36. The CI budget could not close with the drawn core and the
       variant.
     - serious
     - Not closed. The replica and stacks are leaves of their own, so their
       block benches simulate only their own extraction, and the variant is
       not built. The flat core costs no more per pattern cycle than the
       leaves' extractions, and a coupling threshold saved 1.3%, so none is
       applied. The clean-clone ``.ci/run`` of commit 1709f0a took 323
       core-minutes against 200 (52 minutes on 8 cores), and that of commit
       3b010a5 363 (56 minutes), and that of commit b381374, with the same
       decks, 216 (35 minutes); ci_budget stands in signoff/pending with the
       moves tried.
     - user and system time of ``.ci/run`` on a clean clone and the 12-cycle
       pattern decks side by side, recorded in doc/datasheet.md section 9 and
       doc/design_notes.md section 14, items 5 and 9.
   * - 37. With the drawn stacks and the wires, the processor word lines fall
       later while the precharge tap stays, and precharge came back 23 ps
       before them at ss.
     - serious
     - The tap's second delay cell is sg13g2_dlygate4sd3_1 in place of
       sg13g2_dlygate4sd2_1 (doc/design_notes.md section 14, item 6).
     - order bench, row precharge_after_wordline at tt, ss and ff (0.172 ns
       at ss); the planted fault tests/faults/early_precharge.patch still
       fails it.
   * - 38. A write-data register has no reset, so a probe of the setup_hold
       bench can start between levels and its first edge can't be judged
       (seen at sf).
     - minor
     - The probes start each write-data register low through .ic; the
       macro's registers are loaded before they are read, so the design
       keeps no reset.
     - setup_hold at every corner, rows input_hold_slack and
       input_hold_fast.
   * - 39. Bench time-outs fell under 2.4 times their longest runs as the
       blocks grew, and two control_dp runs stopped at theirs.
     - minor
     - Every time-out is set again to at least 2.4 times the longest run of
       a whole run with eight to ten runs at once (doc/design_notes.md
       section 14, item 8).
     - the bench times of doc/datasheet.md section 9 against the minutes of
       signoff/alyra.toml.
   * - 40. The model's placeholder defaults miss model_agreement at tt (2.10
       against 2.385 ns), unstated in the datasheet.
     - minor
     - Datasheet section 6 says so and how the measured parameters are
       passed (doc/design_notes.md section 8, item 5).
     - model bench, every corner.
