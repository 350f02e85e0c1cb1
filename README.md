# ALYRA

ALYRA is a 16-word by 12-bit dual-port register file for IHP SG13G2 at 1.2 V. It holds the per-lane equalizer and lane-map coefficients of an optical-link transceiver. The management processor writes and checks words through a read-write port, and the lane datapath reads a word every clock through a read-only port. The bit cell has eight transistors. Its six-transistor core serves the processor on the bitline pair bl and blb, and a two-transistor read stack on a single-ended precharged bitline (rbl) serves the datapath. The read stack draws no current from the storage nodes, so a datapath read cannot disturb a stored bit. Each port times itself from its own clock edge, and the datapath read window is closed by a replica read column. A timed real-number SystemVerilog model takes its stage delays and energies from block runs at each corner, and a March C- self-test controller tests the array through the processor port.

## 1. Block diagram

```
            dp_clk  dp_addr[3:0]
               |         |
   +-----------v---------v------------------------------------------+
   | alyra_control_dp: registers, replica register, window, capture |
   +--+---------+----------------+------------------+---------+-----+
      | pre_d_b | capture        ^ done             | enable  | addr
 +----v---------v----------------+------------------v---------v------------+
 | alyra_array (drawn core)  alyra_replica_row: 12 dummies and its driver  |
 | +-----------+ +---------+ +------------------------------+ +----------+ |
 | | alyra_    | | alyra_  | | 12 x alyra_column:           | | alyra_   | |
 | | decoder_  | | replica_| | 16 x alyra_cell, precharge,  | | decoder_ | |
 | | proc      | | column  | | write driver, both senses    | | dp       | |
 | | wl[15:0] -+-+-> wl  --+-+->                        <----+-+ rwl[15:0]| |
 | +-----------+ +---------+ +------------------------------+ +----------+ |
 +------^------------^--------------^---------------+-------------+--------+
        | addr,      | pre_p_b,     | din[11:0]     |             |
        | enable     | write, read  |               v             v
   +----+------------+--------------+-------+   proc_dout[11:0]  dp_dout[11:0]
   | alyra_control_proc: input buffers,     |
   | registers, data registers, window      |
   +----^-------^-------^---------^---------+
        |       |       |         |
   proc_clk  proc_en  proc_we  proc_addr[3:0], proc_din[11:0]
```

## 2. Results

The table below lists every row of the specification with its figure in this release. Each figure comes from the `signoff run` of `.ci/run` on a clean clone of commit 1709f0a and names its bench and netlist: the flat extraction of the drawn array core (twelve columns, both word-line driver stacks, the replica row and column) in every whole-array bench, the extracted cell for its margins and leakage, schematics for the two control blocks with an estimated wire on every control net, and the model where the row is the model's.

| Row | Limit | Figure | Bench, netlist |
|---|---|---|---|
| Datapath access, ss, 1.08 V, -40 and 105 C | at most 5 ns | 4.05 ns at -40 C, 3.90 ns at 105 C | access, drawn core |
| Processor read margin with rwl open, mean - 3 sigma, 1.08 V, -40 and 105 C | at least 60 mV | 105.7 mV, worst at ff and 105 C | read_margin, 30 samples at every corner, extracted cell |
| Write margin, mean - 3 sigma, 1.08 V, -40 C | at least 100 mV | 275.1 mV, worst at ss | write_margin, 30 samples at every corner, extracted cell |
| Whole-array pattern with collisions, 100 MHz | 0 bit errors | 0 bit errors of 1,308 checked at tt, ss, ff, sf and fs, with partial overwrites by distinct words | pattern, every corner, drawn core |
| Leakage per bit, ff, 1.32 V, 105 C | at most 5 nA | 4.35 nA, every cell at 1 (the worse state) | leakage, extracted cell |
| Supply power, tt, 1.2 V, 27 C, 100 MHz | at most 0.4 mW | 0.334 mW, with toggling data on written rows; the project's 0.36 mW stretch is met | power, drawn core |
| Stretch: whole-macro standby current per bit, ff, 1.32 V, 105 C (printed beside leakage) | at most 5 nA | 17.0 nA per bit, missed; most of it is the kit registers, gates and word-line drivers | standby, drawn core |
| Model datapath access against the extracted transistors, every corner | within 10% | 2.05% (ss) | model, stage runs on the extracted leaves and a whole-macro reference on the drawn core |
| Model supply power, tt (printed beside power) | at most 0.4 mW | 0.334 mW | model_power, model |
| Model leakage per bit, ff, 1.32 V, 105 C (printed beside leakage) | at most 5 nA | 4.35 nA | model_power, model |
| March C- controller against the model, failures | 0 | 0, with all ten planted array faults caught | bist_sim, model at tt |
| Controller outputs unknown after reset | 0 | 0 | bist_sim, Icarus |
| Controller routing and antenna violations | 0 | 0 | bist_flow, OpenROAD flow |
| Controller worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 5.499 ns setup, 0.057 ns hold | bist_flow, OpenROAD flow (single-bench run of the final tree, doc/datasheet.md section 7) |
| Stretch: pattern at 0.96 V, ss, 0 C | 0 bit errors | 0 of 1,308 bits wrong, met | pattern, drawn core |
| Stretch: datapath access | at most 3 ns | 4.05 ns, missed after three recorded attempts | access, drawn core |

The drawn core alyra_array is 110.12 um by 116.58 um, 12,838 um² or 66.9 um² a bit (signoff's figures), DRC and LVS clean, and writes and reads distinct words in its first and last rows on both ports, with a same-row collision, on its own extraction at tt, ss and ff (signoff/alyra_array.toml, row array_function). The project adds rows of its own, all met at every corner of their benches: setup and hold of every input below a kit register's clock to pin, with the control wires in (worst hold at ff 0.076 ns at -40 C and 0.072 ns at 105 C, against 0.1 ns), 0 bit errors with every input launched by a kit register at ff and ss, the control order (decoder and order), a -4 sigma cell writing and reading within the processor windows (proc_timing), a replica at least 1.5 times slower than a -4 sigma read stack on the extracted rbl (replica, on the drawn replica leaves), the datapath control's recovery from every power-up state, with its rbl precharge off before the read word lines rise (control_dp), and a 0.36 mW power stretch beside the power row. The drawn column passes its own bench at tt, ss and ff (signoff/alyra_column.toml). The block benches were also run at eight crossings of the supply, temperature and process ranges on the earlier blocks, before the core was drawn (doc/crossings.md, outside CI).

Six planted faults run in CI, each a patch applied to a copy: a slip in the bit cell's drawing (caught by the kit's DRC), a word-line driver stack's enable line drawn too low (DRC), a via dropped from the replica column's weak stack (LVS), the processor precharge turned back on from the window end instead of its later tap (precharge_after_wordline), the datapath precharge turned off from the first window tap instead of the pending read, which leaves the rbl precharge on as the read word lines rise and makes the replica's done late (dp_precharge_off_first on the control_dp bench), and a March element that counts up instead of down (bist_bench). signoff/pending holds the 3 ns access stretch and the whole-macro standby stretch with their best figures, the CI budget (363 core-minutes against 200 in the clean-clone run of commit 3b010a5, with the moves tried) and a tool row: the kit's KLayout deck does not check a wide line's space against a wide neighbour, so the project's rule script (alyra/rules.py, run by `make test`) stands in for it. The datasheet (doc/datasheet.md) gives the pins with setup and hold, the collisions, every row at each corner, the timing of each port, energy and leakage with the energy of every block and line, the model, the self-test controller, the layout and the run times.

## 3. Building and testing

The project needs the `signoff` sign-off command, which is installed on the design machines and in CI, with ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts under $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending.

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws the column, the word-line driver stacks, the replica row and column and the array core, extracts the column, writes every netlist, then runs the whole-array pattern at the typical corner on the core's extraction |
| `make test` | installs the Python packages, builds the layout and every netlist, runs the rule script and the Python and model tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` checks the tools, installs the Python packages in requirements.txt and runs `make test`. `make crossings` reruns the block benches at the corner crossings and rewrites doc/crossings.md (about 20 minutes on two cores). `make sweep` reruns the cell sizing sweep of doc/cell_sizing.md (about 6 minutes on two cores), and `make stimulus` rewrites the macro benches' input sources from alyra/sequences.py. `make record PARAMS=FILE` runs the model's 100,000-cycle record on a model bench's alyra_params.svh, `make curves` and `make butterfly` redraw the datasheet's access curves and butterfly, and `make bist` and `make bist-flow` run the self-test bench and flow outside signoff.

## 4. Layout of the repository

The sources are arranged as below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the project's MOS symbols that carry junction areas |
| spice/ | the levels above the leaves: the two word-line driver stacks, the replica row and column, the column, the array core, both control blocks, the estimated routes between them and the core, and the top cell alyra |
| layout/ | the Magic Tcl scripts that draw the bit cell, the bit column, the two word-line driver stacks, the replica row and column and the array core, and their shared drawing procedures |
| model/ | the timed real-number SystemVerilog model |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's OpenROAD flow configuration and constraints |
| benches/ | ngspice benches of the specification rows and of the control order; block benches in benches/blocks/, the model's stage runs in benches/model/, the self-test testbench in benches/bist/ |
| alyra/ | Python: waveform measures, bench sequences, butterfly, discharge model, design chart, loads from the extraction, the layout rule script, the model bench and the self-test drivers |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | datasheet, cell sizing, corner crossings, design review and design notes |
| tests/ | pytest tests of the measurement code, the model's own testbenches and the planted faults |
