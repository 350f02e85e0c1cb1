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
     - A second pass writes 16 distinct words whose columns all differ, reads
       them on both ports from different rows, then rewrites four bits of
       each row while the datapath reads it, so the unchanged bits of every
       collision are checked.
     - words bench, project row distinct_words at tt.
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
