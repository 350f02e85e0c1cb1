# ALYRA

ALYRA is a 16-word by 12-bit dual-port register file for IHP SG13G2 at 1.2 V. It holds the per-lane equalizer and lane-map coefficients of an optical-link transceiver. The management processor writes and checks words through a read-write port, and the lane datapath reads a word every clock through a read-only port. The bit cell has eight transistors. Its six-transistor core serves the processor on the bitline pair bl and blb, and a two-transistor read stack on a single-ended precharged bitline (rbl) serves the datapath. The read stack draws no current from the storage nodes, so a datapath read cannot disturb a stored bit. Each port times itself from its own clock edge, and the datapath read window is closed by a replica read column.

## 1. Block diagram

```
 proc_clk proc_en proc_we proc_addr[3:0] proc_din[11:0]      dp_clk  dp_addr[3:0]
     |       |       |         |              |                 |         |
 +---v-------v-------v---------v--------------v---+     +-------v---------v------+
 | alyra_control_proc                             |     | alyra_control_dp       |
 | registers, replica register, window, precharge |     | registers, window,     |
 +---+-----------+---------+--------+--------+----+     | capture, precharge     |
     | addr,     | pre_p_b | write  | read   | din      +--+--------+-----+----+-+
     | enable    |         |        |        |             | addr,  |     |    ^ done
 +---v---------------+     |        |        |          +--v-----+  |     |  +-+------------+
 | alyra_row_decoder |     |        |        |          | alyra_ |  |     |  | alyra_replica|
 | wl[15:0]          |     |        |        |          | row_   |  |     +--> replica rbl  |
 +---+---------------+     |        |        |          | decoder|  |        +--------------+
     |                     v        v        v          +--+-----+  | pre_d_b, capture
     +------> 12 x alyra_column: 16 x alyra_cell, alyra_precharge, <+---------+
              alyra_write_driver, alyra_sense_proc, alyra_sense_dp
                     |                                  |
              proc_dout[11:0]                     dp_dout[11:0]
```

## 2. Results

The table below lists every row of the specification with its figure in this release. Figures come from the schematic with estimated wire loads, because no block is drawn yet. Each names the bench and corner of the run that made it: a single-corner `signoff sim` run made while settling the cell, or the `signoff run` of `.ci/run` on a clean clone where the row says so.

| Row | Limit | Figure | Bench and run |
|---|---|---|---|
| Datapath access, ss, 1.08 V, -40 and 105 C | at most 5 ns | 3.30 ns (-40 C), 3.20 ns (105 C) | access, ss, `signoff run` of `.ci/run`, schematic |
| Processor read margin with rwl open, mean - 3 sigma, 1.08 V, -40 and 105 C | at least 60 mV | 97.0 mV, worst at ff and 105 C | read_margin, 30 samples at every corner, `signoff run` of `.ci/run`, schematic |
| Write margin, mean - 3 sigma, 1.08 V, -40 C | at least 100 mV | 265.3 mV, worst at ss | write_margin, 30 samples at every corner, `signoff run` of `.ci/run`, schematic |
| Whole-array pattern with collisions, 100 MHz | 0 bit errors | 0 of 1,404 checked bits at tt, ss, ff, sf and fs, with partial overwrites by distinct words | pattern, every corner, `signoff run` of `.ci/run`, schematic |
| Leakage per bit, ff, 1.32 V, 105 C | at most 5 nA | 4.36 nA, every cell at 1 (the worse state) | leakage, ff, `signoff run` of `.ci/run`, schematic |
| Supply power, tt, 1.2 V, 27 C, 100 MHz | at most 0.4 mW | 0.268 mW, with toggling data on written rows | power, tt, `signoff run` of `.ci/run`, schematic |
| Whole-macro standby current per bit, ff, 1.32 V, 105 C (reported beside leakage) | none; printed against 5 nA | 18.4 nA | standby, `signoff sim` at ff, schematic |
| Model access against extracted transistors | within 10% | not built | model bench not built yet |
| Stretch: pattern at 0.96 V, ss, 0 C | 0 bit errors | not measured: the run stopped with 'timestep too small' at 261 ns under the pattern's coarser solver settings | pattern, ss at 0.96 V and 0 C, `signoff run` of `.ci/run`, schematic |
| Stretch: datapath access | at most 3 ns | 3.30 ns, missed | access, ss, -40 C, schematic |

The self-test controller's rows (bist_bench, bist_reset, bist_route and both slacks) wait for the controller, which is not built yet.

The project adds rows of its own for the control order, all met at tt, ss and ff: no unselected word line above 0.006 of vdd on any address step (decoder), precharge on at least 0.26 ns after the last word line falls below 10% of vdd, at most one change of any output in a cycle, and no bitline droop above 0.4 mV before a read that follows a write of the opposite word (order). A cell with every device 4 sigma against it writes within the processor word line and reads past a 4 sigma sense trip before the read window closes, with at least 1.13 ns and 0.67 ns to spare, both at ff (proc_timing, every corner), the replica column is at least 2.04 times slower than a -4 sigma read stack at every corner (replica), and the datapath control recovers from every power-up state (control_dp).

The parts of the specification not built yet are listed in signoff/pending with their reasons: the timed model and its agreement row, the March C- self-test controller and its flow, the drawn column, the four planted faults, the corner crossings, a few bench repairs, and the input setup and hold times. In this release the write data registers are clocked through a clock gate, so write data launched by a register on proc_clk misses hold by up to about 0.5 ns; that repair is listed in signoff/pending as input_setup_hold. The datasheet (doc/datasheet.md) gives the pins, the timing of each port and the figures of every bench.

## 3. Building and testing

The project needs the `signoff` sign-off command, which is installed on the design machines and in CI, with ngspice, xschem and the IHP SG13G2 PDK under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, then runs the whole-array pattern at the typical corner |
| `make test` | builds every netlist, runs the Python tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` installs the Python packages in requirements.txt and runs `make test`. `make sweep` reruns the cell sizing sweep of doc/cell_sizing.md (about 6 minutes on two cores), and `make stimulus` rewrites the macro benches' input sources from alyra/sequences.py.

## 4. Layout of the repository

The sources are arranged as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the project's MOS symbols that carry junction areas |
| spice/ | the levels above the leaves: row decoder, column, both control blocks and the top cell alyra |
| benches/ | ngspice benches of the specification rows and of the control order; block benches in benches/blocks/ |
| alyra/ | Python: waveform measures, bench sequences, butterfly, discharge model and design chart |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, cell sizing, design review and design notes |
| tests/ | pytest tests of the measurement code |
