# ALYRA datasheet

ALYRA is a 16-word by 12-bit dual-port register file for IHP SG13G2 at 1.2 V, with a read-write port for the management processor and a read-only port for the lane datapath. The bit column is drawn in Magic and every whole-array bench simulates its extraction. The bit cell's margins and leakage come from the cell's own extraction. The control blocks, row decoders and replica column are schematics, and the lines that cross the twelve columns carry estimated wire loads. The timed model does not exist yet, so no figure comes from a model.

## 1. Pins

The macro has the pins below. Inputs are sampled on the rising edge of their port's clock, and each port times itself from that edge, so neither duty cycle nor a stopped clock changes what it does.

| Pin | Direction | Function |
|---|---|---|
| proc_clk | input | processor port clock, 100 MHz or slower |
| proc_en | input | processor access in this cycle |
| proc_we | input | 1 writes proc_din, 0 reads |
| proc_addr[3:0] | input | processor row address |
| proc_din[11:0] | input | write data |
| proc_dout[11:0] | output | read data, held until the next processor read |
| dp_clk | input | datapath clock, a read every cycle |
| dp_addr[3:0] | input | datapath row address |
| dp_dout[11:0] | output | read data, held for the whole cycle |
| vdd, vss | supply | 1.08 V to 1.32 V |

### 1.1 Setup and hold

Every input register is clocked from one buffer on its port clock, with no gate. The table below gives setup and hold against the clock pin at half supply, from the setup_hold bench (both control blocks with their loads, schematic) in single-corner `signoff sim` runs at commit dd4a623. Each figure is the last passing point of a bisection, so it overstates the true value by at most 22 ps (setup) or 14 ps (hold). A negative setup means that the input may change up to that long after the edge. proc_en is registered like an address bit and has the proc_addr figures.

| Corner | proc_addr, proc_en setup / hold (ns) | proc_din setup / hold (ns) | proc_we setup / hold (ns) | dp_addr setup / hold (ns) | Kit register clock to pin (ns) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | -0.020 / 0.129 | 0.087 / 0.033 | 0.258 / 0.136 | 0.044 / 0.089 | 0.233 |
| ss, 1.08 V, -40 C | -0.013 / 0.209 | 0.135 / 0.045 | 0.414 / 0.204 | 0.047 / 0.129 | 0.380 |
| ff, 1.32 V, -40 C | -0.023 / 0.088 | 0.039 / 0.020 | 0.169 / 0.079 | 0.018 / 0.062 | 0.154 |
| sf, 1.08 V, -40 C | -0.018 / 0.180 | 0.110 / 0.043 | 0.325 / 0.173 | 0.045 / 0.112 | 0.302 |
| fs, 1.08 V, 105 C | -0.037 / 0.155 | 0.111 / 0.019 | 0.304 / 0.150 | 0.047 / 0.090 | 0.298 |

The last column is the clock to pin of a kit register (sg13g2_dfrbp_1 through a sg13g2_buf_1) on the same clock. It exceeds the worst hold at every corner, so a user's register on the port clock needs no hold buffer. The worst hold at ff is 0.088 ns.

## 2. Operation

A processor cycle registers the address, enable, write enable and data. The data registers are scan registers whose D input is their own Q, with proc_din on the scan input, so the word is kept on reads and every register takes the same ungated clock. A replica register toggles on every edge and passes a replica predecoder, and the access window opens on its change, so no word line or write driver acts on the previous cycle's inputs. The window is set by a chain of five kit delay cells. A read opens the set-reset latch behind the two bitline sense inverters, and a write pulls bl or blb to ground. Two more delay cells turn precharge back on after the word line has fallen.

A datapath cycle opens its window the same way and closes it when the replica read column trips. The replica bitline carries the extracted column's rbl load, which the build writes into the replica from the extraction, and is pulled down by a stack of six cell-size devices, which is at least 1.5 times as slow as a real read stack at -4 sigma. A two-stage buffer takes done from the replica's sense inverter. Capture loads the datapath output latches, and the latch is opaque at every other time, so dp_dout changes at most once per cycle.

A datapath read of the row that the processor writes in the same cycle returns an undefined value in the bits that the write changes. Every other bit, the written word and the next read are correct. The processor window holds no state, and the datapath window holds one latch that recovers from either power-up state within one cycle.

## 3. Characteristics

The table below gives each row of the specification with the worst figure found, where it falls and where it comes from. A row marked "not built" stands in signoff/pending. Every figure comes from the `signoff run` of `.ci/run` on a clean clone of commit c7592b2 (section 6), unless the row says otherwise.

| Row | Limit | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| dp_access, 1.08 V at ss, -40 / 105 C | at most 5 ns | 3.62 ns (-40 C), 3.48 ns (105 C) | ss, -40 C | access | extracted column |
| read_margin, 1.08 V, -40 / 105 C, mean - 3 sigma | at least 60 mV | 105.7 mV | ff, 105 C | read_margin, 30 samples | extracted cell |
| write_margin, 1.08 V, -40 C, mean - 3 sigma | at least 100 mV | 275.1 mV | ss | write_margin, 30 samples | extracted cell |
| pattern, bit errors | 0 | 0 bit errors of 1,404 checked | tt, ss, ff, sf, fs | pattern | extracted column |
| function_typical, bit errors | 0 | 0 | tt | pattern | extracted column |
| leakage per bit, 1.32 V, 105 C, worst stored state | at most 5 nA | 4.35 nA | ff, every cell at 1 | leakage | extracted cell |
| power, 1.2 V, 27 C | at most 0.4 mW | 0.373 mW | tt | power | extracted column |
| model_agreement | within 10% | not built | | model | |
| bist rows | | not built | | bist_sim, bist_flow | |
| stretch: pattern at 0.96 V, 0 C | 0 | 0 of 1,404 bits wrong, met | ss, 0.96 V, 0 C | pattern | extracted column |
| stretch: dp_access | at most 3 ns | 3.62 ns | ss, -40 C | access | extracted column |

The project adds the rows below. Each holds at every corner of its bench, and the table gives the worst figure.

| Row (project) | Limit | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| decoder_glitch | at most 0.1 vdd | 0.0216 vdd | ff | decoder | schematic control blocks, lumped column loads |
| precharge_after_wordline | at least 0.01 ns | 0.053 ns | ss | order | schematic control blocks, one extracted column |
| one_output_change | at most 1 | 1 | tt | order | schematic control blocks, one extracted column |
| read_after_write_droop | at most 50 mV | 0.40 mV | ff | order | schematic control blocks, one extracted column |
| replica_margin | at least 1.5 | 2.05 | ss | replica | schematic replica, extracted rbl |
| dp_power_up | at least 1 | 1 | tt | control_dp | schematic |
| write_in_window | at least 0 ns | 1.117 ns | ff | proc_timing | schematic |
| write_completes | at least 1 | 1 | tt | proc_timing | schematic |
| read_in_window | at least 0 ns | 0.228 ns | ss | proc_timing | schematic |
| input_hold_slack | at least 0 ns | 0.066 ns | ff | setup_hold | schematic control blocks |
| input_hold_fast | at most 0.1 ns | 0.088 ns | ff | setup_hold | schematic control blocks |
| kit_register_inputs | 0 bit errors | 0 | ff, ss | kit_inputs | extracted column |
| column_function, bit errors | 0 | 0 | tt, ss, ff | column (signoff/alyra_column.toml) | extracted column |

The pattern checks 1,404 output bits over its 72 cycles. Its last eight cycles overwrite rows 5, 10, 3 and 12 with words whose column signatures all differ, each during a datapath read of the same row, so the bits that a colliding write leaves unchanged are checked at every corner. The leakage figure is the worse of a column of ones and a column of zeros, each counting the cell supply and the three bitlines. The whole macro's standby current at ff, 1.32 V and 105 C, with both clocks stopped, is printed beside it as macro_standby. Most of it is the kit registers, gates and word-line drivers, which the leakage row does not count.

The proc_timing bench hangs two slow cells on a column's bitlines, driven by the processor control block and row decoder. One has every device 4 sigma against a write, and its flip must come before its word line falls. The other has its access gate and pull-down 4 sigma weak, and its bitline must reach a sense trip lowered by the inverter's own 4 sigma, plus the latch delay, before the read window closes. The replica bench hangs a read stack at -4 sigma on the extracted column's rbl and compares its fall to the sense trip with the replica's.

The 3 ns stretch of the datapath access is missed. The replica stack and its sense trip take 1.3 ns of the 3.6 ns at ss and -40 C, fixed by the replica margin, and three attempts on the rest of the path are recorded in doc/design_notes.md section 7.

Every block's shortest bench was also run at eight crossings of the specification's process, supply and temperature ranges, outside CI, and meets every row there (doc/crossings.md).

## 4. Port timing

The table below gives the internal timing of both ports at the typical and slow corners, from the control block benches (benches/blocks/control_proc.sp and control_dp.sp, schematic, block loads lumped) in single-corner `signoff sim benches/crossings.toml` runs at commit 6b5d4a6.

| Event | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C |
|---|---|---|
| processor window, shortest | 1.67 ns | 2.06 ns |
| processor word line below 10% to precharge on | 0.22 ns | 0.20 ns |
| processor precharge back on after the edge | 3.03 ns | 4.17 ns |
| datapath clock to capture | 1.76 ns | 3.05 ns |
| datapath capture width | 0.82 ns | 1.19 ns |
| datapath rwl below 10% to precharge on | 0.62 ns | 0.79 ns |

The figure below shows datapath reads from the access bench at ss and -40 C (extracted column) in the `signoff run` of `.ci/run` of section 6. Precharge turns off before the enable rises, capture follows the replica's done, and dp_dout changes once in each cycle. It is drawn by `python3 scripts/plot_access.py RUN_FOLDER doc/access_waves.png` from the access run folder.

![Datapath reads](access_waves.png)

## 5. Layout

The bit column is drawn by layout/alyra_column.tcl under the kit's ordinary rules: 16 cells mirrored in pairs, the precharge of bl, blb and rbl, the write driver, both sense paths, and substrate and well ties. The cell is its own subcell, 6.0 um wide. signoff/alyra_column.toml judges it with the kit's DRC and LVS decks and runs the column bench on its extraction at tt, ss and ff, and `make rules` measures the latch-up tie distance (LU.b) and the wide-line spacing rules on it. The figure below is drawn by `python3 scripts/plot_layout.py` from the built GDS.

| Item | Value |
|---|---|
| column area | 457.6 um² |
| area per bit | 28.6 um² |
| farthest N+ point from a substrate tie (LU.b, at most 20 um) | 14.8 um |
| rbl load, extracted | 12.1 fF |

![Bit column](column_layout.png)

## 6. Bench run times

The table below gives each bench's time in the `signoff run` of `.ci/run` on a clean clone of commit c7592b2, over all its corners and samples. Every run is one ngspice thread on its own core, so its wall time is its CPU time. The time-out of each bench (minutes in signoff/alyra.toml) is at least 1.9 times its longest run.

| Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|
| pattern | 6 | 112.6 | 20.0 |
| decoder | 3 | 9.8 | 3.4 |
| kit_inputs | 2 | 9.5 | 5.1 |
| access | 2 | 9.1 | 4.6 |
| proc_timing | 5 | 8.0 | 2.0 |
| setup_hold | 5 | 6.2 | 1.4 |
| fault early_precharge (order) | 3 | 6.1 | 2.2 |
| control_dp | 3 | 6.0 | 2.1 |
| order | 3 | 5.6 | 2.0 |
| power | 1 | 4.7 | 4.7 |
| read_margin | 300 | 1.6 | under 0.1 |
| write_margin | 150 | 1.0 | under 0.1 |
| standby | 1 | 0.6 | 0.6 |
| replica | 5 | 0.2 | under 0.1 |
| leakage | 1 | 0.0 | under 0.1 |

The whole `.ci/run` took 28 minutes on 8 cores and 184 core-minutes of user and system time (GNU time), so a 2-core machine would need an estimated 92 minutes, against the 120 minutes that CI allows. One pattern cycle on the extracted column takes about 16 s of one core at tt.
