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

The table below lists every row of the specification with its figure in this release. Figures come from the schematic with estimated wire loads; no block is drawn yet. Each names the bench and corner of the run that made it.

RESULTS_TABLE

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives the pins, the timing of each port and the figures of every bench.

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
