ALYRA design review
===================

The plan was reviewed against the specification before design work. Each
finding below is a failing case that was worked through the plan, with the
fix that the design carries and the bench that covers it. A second reading of
the plan added cases 9 to 12.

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
     - decoder bench, row decoder_glitch at tt, ss and ff; pattern bench in
       address order at every corner.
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
     - order bench, rows precharge_after_wordline and one_output_change at
       tt, ss and ff; the access bench prints the capture to precharge gap.
   * - 4. The sign-off run does not fit CI.
     - serious
     - A CPU budget per bench, 64 pattern cycles with the collision reads
       inside the write cycles, faults aimed at short benches only.
     - each bench timed once at one corner, with the times and the whole
       run's wall time in doc/datasheet.md.
   * - 5. The access budget does not add up and covers only -40 C.
     - minor
     - The datapath window is closed by a replica read column that tracks
       process, supply and temperature.
     - access bench at ss, -40 C and 105 C, printing the window length and
       the capture to precharge gap.
   * - 6. Leakage per bit has two readings.
     - minor
     - The row reads the cells and their bitlines per bit. The whole macro's
       standby current per bit is to be reported beside it.
     - leakage bench at ff, 105 C, 1.32 V. The whole-macro idle run is not
       built yet and stands in signoff/pending.
   * - 7. The power budget leaves out the kit cells' internal energy.
     - minor
     - The power bench measures the macro's own supply with every kit cell in
       place, and the data registers are clocked only on writes.
     - power bench, which also prints the energy per cycle.
   * - 8. The write margin has no budget.
     - minor
     - Pull-ups at L 0.5 um, and a 200 mV mean asked for at sf and -40 C.
     - write_margin at every corner with 30 samples, and the sizing chart's
       write-margin limit.
   * - 9. The pattern uses two words, so crossed data bits or rows pass.
     - serious
     - The pattern's last eight cycles overwrite rows 5, 10, 3 and 12 with
       words whose twelve column signatures differ, each during a datapath
       read of the same row, and both ports read the new word in the next
       cycle. The separate words pass is retired.
     - pattern bench at every corner; tests/test_checks.py shows that
       crossing rows 3 and 5 fails the pattern.
   * - 10. A datapath replica that fires too early passes every row.
     - serious
     - The replica stack is six cell-size devices in series, and its rbl must
       reach the sense trip at least 1.5 times later than a column's rbl with
       its read stack at -4 sigma. Both loads are still the estimate, because
       the column is not drawn yet.
     - replica block bench, project row replica_margin at every corner. The
       same row on the extracted column load comes with the drawn column.
   * - 11. Input setup and hold times are neither stated nor measured.
     - serious
     - Not fixed yet. Setup and hold of every input are to be stated in the
       datasheet and measured at every corner.
     - listed in signoff/pending as input_setup_hold.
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
     - Not in this release. Every input register is to be clocked from the
       one buffered, ungated port clock, with a recirculating multiplexer
       keeping the data word on reads.
     - listed in signoff/pending as input_setup_hold.
   * - 14. The pattern checks no bit during its collisions, because every
       colliding write changes every bit.
     - serious
     - Four partial overwrites with distinct words (case 9), each changing
       five to seven bits.
     - pattern bench at every corner; tests/test_sequences.py checks that
       each overwrite leaves 5 to 7 defined bits and that the next read is
       fully defined.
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
     - Not in this release. The replica load is to be written by the build
       from the column's extraction.
     - listed in signoff/pending under column_layout.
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
