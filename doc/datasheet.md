# ALYRA datasheet

ALYRA is a 16-word by 12-bit dual-port register file for IHP SG13G2 at 1.2 V, with a read-write port for the management processor and a read-only port for the lane datapath. Every figure in this datasheet comes from ngspice runs of the schematic with estimated wire loads, through the benches named beside it. No block is drawn yet, so no figure comes from an extracted layout, and the timed model does not exist yet.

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

Setup and hold times of the inputs are not characterised yet, and the benches change every input half a period away from the clock edge. Note that the write data registers are clocked through a clock gate, 0.20 to 0.48 ns after proc_clk, so write data launched by a register on proc_clk needs about 0.5 ns of hold delay in this release.

## 2. Operation

A processor cycle registers the address, enable, write enable and, on writes only, the data. A replica register toggles on every edge and passes a replica predecoder, and the access window opens on its change, so no word line or write driver acts on the previous cycle's inputs. The window is set by a chain of five kit delay cells. A read opens the set-reset latch behind the two bitline sense inverters, and a write pulls bl or blb to ground. Two more delay cells turn precharge back on after the word line has fallen.

A datapath cycle opens its window the same way and closes it when the replica read column trips. The replica bitline carries the load of a real rbl and is pulled down by a stack of six cell-size devices, which is at least twice as slow as a real read stack at -4 sigma. Capture loads the datapath output latches, and the latch is opaque at every other time, so dp_dout changes at most once per cycle.

A datapath read of the row that the processor writes in the same cycle returns an undefined value in the bits that the write changes. Every other bit, the written word and the next read are correct. The processor window holds no state, and the datapath window holds one latch that recovers from either power-up state within one cycle.

## 3. Characteristics

The table below gives each row of the specification and the project's own rows with the worst figure found and where it falls. A row marked "not built" stands in signoff/pending. Every figure comes from the schematic with estimated wire loads.

| Row | Limit | Worst figure | Where | Bench and run |
|---|---|---|---|---|
| dp_access, 1.08 V at ss, -40 / 105 C | at most 5 ns | 3.30 / 3.20 ns | ss, -40 C | access, `signoff run` of `.ci/run` |
| read_margin, 1.08 V, -40 / 105 C, mean - 3 sigma | at least 60 mV | 97.0 mV | ff, 105 C | read_margin, 30 samples, `signoff run` of `.ci/run` |
| write_margin, 1.08 V, -40 C, mean - 3 sigma | at least 100 mV | 265.3 mV | ss | write_margin, 30 samples, `signoff run` of `.ci/run` |
| pattern, bit errors | 0 | 0 of 1,404 checked bits | tt, ss, ff, sf, fs | pattern, `signoff run` of `.ci/run` |
| function_typical, bit errors | 0 | 0 | tt | pattern, `signoff run` of `.ci/run` |
| leakage per bit, 1.32 V, 105 C, worst stored state | at most 5 nA | 4.36 nA | ff, all ones | leakage, `signoff run` of `.ci/run` |
| power, 1.2 V, 27 C | at most 0.4 mW | 0.268 mW | tt | power, `signoff run` of `.ci/run` |
| model_agreement | within 10% | not built | | model |
| bist rows | | not built | | bist_sim, bist_flow |
| stretch: pattern at 0.96 V, 0 C | 0 | not measured: the run stopped with 'timestep too small' at 261 ns | ss, 0.96 V, 0 C | pattern, `signoff run` of `.ci/run` |
| stretch: dp_access | at most 3 ns | 3.30 ns, missed | ss, -40 C | access, `signoff run` of `.ci/run` |
| write_in_window (project) | at least 0 ns | 1.13 ns | ff | proc_timing, `signoff run` of `.ci/run` |
| write_completes (project) | 1 | 1 | every corner | proc_timing, `signoff run` of `.ci/run` |
| macro_standby (project, stretch) | at most 5 nA | 18.4 nA, missed | ff, 105 C | standby, `signoff sim` at ff |
| read_in_window (project) | at least 0 ns | 0.67 ns | ff | proc_timing, `signoff run` of `.ci/run` |

The decoder, order, replica and control_dp rows of the project are listed below per corner. The worst figure of each is the same in the `signoff run` of `.ci/run` for this release; the other corners' figures come from the single-corner runs of the previous release, with the 0.40 um pull-down cell, because the control blocks and the decoder did not change.

| Row (project) | Limit | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|---|
| decoder_glitch | at most 0.1 vdd | 0.0042 | 0.0034 | 0.0050 | | | decoder |
| precharge_after_wordline | at least 0.01 ns | 0.38 ns | 0.39 ns | 0.27 ns | | | order |
| one_output_change | at most 1 | 1 | 1 | 1 | | | order |
| read_after_write_droop | at most 50 mV | 0.35 mV | 0.27 mV | 0.34 mV | | | order |
| replica_margin | at least 1.5 | 2.23 | 2.04 | 2.33 | 2.08 | 2.25 | replica |
| dp_power_up | 1 (recovered) | 1 | 1 | 1 | | | control_dp |

The pattern checks 1,404 output bits over its 72 cycles. Its last eight cycles overwrite rows 5, 10, 3 and 12 with words whose column signatures all differ, each during a datapath read of the same row, so the bits that a colliding write leaves unchanged are checked at every corner. The highest unselected word line stays below 0.006 of vdd at every corner. The leakage figure is the worse of a column of ones (4.36 nA) and a column of zeros (3.52 nA), each counting the cell supply and the three bitlines. The whole macro's standby current at ff, 1.32 V and 105 C, with both clocks stopped, is 18.4 nA per bit over its 192 bits (3.53 uA), from the standby bench in a `signoff sim` run at ff on a clean clone of this release. Most of it is the kit registers, gates and word-line drivers, which the leakage row does not count. It is printed as the stretch row macro_standby against the leakage row's 5 nA, and misses it.

The proc_timing bench hangs two slow cells on a column's bitlines, driven by the processor control block and row decoder. One has every device 4 sigma against a write, and its flip must come before its word line falls. The other has its access gate and pull-down 4 sigma weak, and its bitline must reach a sense trip lowered by the inverter's own 4 sigma, plus the latch delay, before the read window closes.

## 4. Port timing

The table below gives the internal timing of both ports at the typical and slow corners, from the control block benches (benches/blocks/control_proc.sp and control_dp.sp, block loads lumped) and the access bench (whole macro).

| Event | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C |
|---|---|---|
| processor window | 1.68 to 1.79 ns | 2.06 to 2.31 ns |
| processor word line below 10% to precharge on | 0.40 ns | 0.40 ns |
| processor precharge back on after the edge | 3.18 ns | 4.32 ns |
| datapath clock to capture | 1.75 ns | 3.00 ns |
| datapath capture width | 0.81 ns | 1.17 ns |
| datapath rwl below 10% to precharge on | 0.62 ns | 0.79 ns |

The figure below shows two datapath reads from the access bench at tt and -40 C (schematic). Precharge turns off before the enable rises, capture follows the replica's done, and dp_dout changes once in each cycle. It is drawn by `python3 scripts/plot_access.py RUN_FOLDER doc/access_waves.png` from an access run folder.

![Datapath reads](access_waves.png)

## 5. Bench run times

Each bench was timed once at one corner on one thread of this machine, with other runs sharing its eight cores. Each bench's minutes setting in signoff/alyra.toml is about twice its time here.

| Bench | Corner timed | Runs in CI | Time of one run | minutes |
|---|---|---|---|---|
| pattern | tt | 6 (five corners and the 0.96 V stretch) | 18 min (73 cycles, reltol 2e-3 and a 500 ps step ceiling) | 45 |
| proc_timing | tt | 5 | 1.5 min (3 cycles) | 5 |
| control_dp | ss | 3 | 1.5 min | 5 |
| access | ss, -40 C | 2 | 6 min (7 cycles) | 15 |
| power | tt | 1 | 10 min (23 cycles) | 20 |
| decoder | tt | 3 | 7.5 min (18 cycles) | 15 |
| order | tt | 3 | 3.5 min (9 cycles) | 10 |
| read_margin | ff | 300 | 1.8 s | 1 |
| write_margin | ss | 150 | 1.5 s | 1 |
| leakage | ff, 105 C | 1 | 1.8 s | 1 |
| replica | ss | 5 | 1.5 s | 1 |

The macro benches dominate. The whole `.ci/run` on a clean clone of this release took 22.9 minutes of wall time and 176.3 core-minutes (10,530 s user and 49 s system, measured with /usr/bin/time) on eight cores, and ended SIGNOFF OPEN on both configurations with only the items of signoff/pending open. On a machine with two cores that is at least 88 minutes, within CI's 120.
