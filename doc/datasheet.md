# ALYRA datasheet

ALYRA is a 16-word by 12-bit dual-port register file for IHP SG13G2 at 1.2 V, with a read-write port for the management processor and a read-only port for the lane datapath. Everything that is pitch-matched to the cells is drawn in Magic and tiled into one array core (section 8): twelve bit columns, the processor and datapath word-line driver stacks, and the replica row and column. Every whole-array bench simulates the core's flat extraction, each block bench its own leaf's extraction, and the bit cell's margins and leakage come from the cell's own extraction. The two control blocks are schematics of kit cells and the project's own write-data register. Every net between a control block and the core carries an estimated wire for its route in the floorplan of section 8 (spice/alyra_wires.spice), and every net that leaves a register or gate inside a control block carries one from the block's placement in rows of kit cells, each with its basis beside it. A timed real-number SystemVerilog model (model/alyra.sv) composes stage delays and energies that the model bench measures on those blocks at each corner, and a March C- self-test controller (rtl/alyra_bist.sv) tests the array through the processor port. Every figure below says whether it comes from the model, a schematic or an extracted layout, and names the run that made it.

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

Every input register is clocked from one buffer on its port clock, with no gate. The table below gives setup and hold against the clock pin at half supply, from the setup_hold bench (both control blocks with their loads, schematic) in the `signoff run` of section 9. Each figure is the last passing point of a bisection, so it overstates the true value by at most 22 ps (setup) or 14 ps (hold). A negative setup means that the input may change up to that long after the edge. proc_en is registered like an address bit and has the proc_addr figures.

| Corner | proc_addr, proc_en setup / hold (ns) | proc_din setup / hold (ns) | proc_we setup / hold (ns) | dp_addr setup / hold (ns) | Kit register clock to pin (ns) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.000 / 0.087 | 0.003 / 0.113 | 0.242 / 0.073 | 0.000 / 0.102 | 0.231 |
| ss, 1.08 V, -40 C | 0.027 / 0.168 | 0.010 / 0.194 | 0.422 / 0.141 | 0.005 / 0.185 | 0.380 |
| ff, 1.32 V, -40 C | -0.004 / 0.062 | -0.002 / 0.074 | 0.194 / 0.047 | -0.004 / 0.076 | 0.154 |
| sf, 1.08 V, -40 C | 0.022 / 0.141 | 0.004 / 0.152 | 0.308 / 0.111 | 0.022 / 0.156 | 0.300 |
| fs, 1.08 V, 105 C | 0.004 / 0.115 | 0.007 / 0.141 | 0.332 / 0.101 | 0.003 / 0.131 | 0.297 |

The last column is the clock to pin of a kit register (sg13g2_dfrbp_1 through a sg13g2_buf_1) on the same clock. It exceeds the worst hold at every corner, so a user's register on the port clock needs no hold buffer. The row input_hold_fast holds the worst hold at ff at both temperature ends, with every control net's estimated wire in (section 8): 0.076 ns at -40 C (dp_addr) and 0.072 ns at 105 C (proc_din; dp_addr 0.060, proc_addr 0.060, proc_we 0.046), against 0.1 ns. The proc_addr, proc_en and proc_we pins each pass a kit buffer before their register, which keeps the clock wire's delay out of their hold; the write-data registers (section 2) take proc_din through a select gate 0.25 um long for the same reason.

## 2. Operation

A processor cycle registers the address, enable, write enable and data. The address, enable and write-enable pins each pass a kit buffer before their register, which keeps the clock wire's delay out of their hold (section 1.1). The data registers are the project's own (xschem/alyra_data_register.sch): a transmission-gate master-slave register with a load select in front and no reset, which selects its own Q while proc_we is low and proc_din while it is high, so the word is kept on reads and every register takes the same ungated clock. A replica register toggles on every edge and passes a replica predecoder, and the access window opens on its change, so no word line or write driver acts on the previous cycle's inputs. The window is set by a chain of five kit delay cells. A read opens the set-reset latch behind the two bitline sense inverters, and a write pulls bl or blb to ground. Two more delay cells, the longest of the kit's delay gates, turn precharge back on after the word line has fallen.

A datapath cycle opens its window the same way and closes it when the replica read column trips. The replica is drawn (section 8): its word line rwl_replica runs across a 17th row of dummy cells over the twelve columns, from a word-line driver of its own, to the replica column at the far end of the rwl lines from their drivers. The replica bitline runs over 16 dummy cells, so it carries a real column's rbl load, and is pulled down by a stack of six cell-size devices, which is at least 1.5 times as slow as a real read stack at -4 sigma. A two-stage buffer takes done from the replica's sense inverter. Capture loads the datapath output latches, and the latch is opaque at every other time, so dp_dout changes at most once per cycle.

A datapath read of the row that the processor writes in the same cycle returns an undefined value in the bits that the write changes. Every other bit, the written word and the next read are correct. The processor window holds no state, and the datapath window holds one latch that recovers from either power-up state within one cycle.

### 2.1 Collisions

The two clocks are independent. A datapath read and a processor access collide when they select the same row and the datapath read window (replica word line up to done) overlaps the processor word line. The table gives what each port returns.

| Processor access | Datapath read | proc_dout | dp_dout | Stored word |
|---|---|---|---|---|
| write row A | row B, not A | unchanged | the word of row B | row A takes proc_din |
| write row A | row A, windows overlap | unchanged | undefined in every bit that the write changes; every other bit correct | row A takes proc_din; the next datapath read of A returns it |
| write row A | row A, windows apart | unchanged | the old word if its window closed first, the new word if it opened after the write | row A takes proc_din |
| read row A | row A or any row | the word of row A | the word of its row | unchanged: the read stack draws no current from the storage nodes |
| idle (proc_en low) | any row | held from the last processor read | the word of its row | unchanged |

The pattern bench checks the second line at every corner with partial overwrites of rows 5, 10, 3 and 12 (section 3), and the model returns X in exactly those bits (section 6).

## 3. Characteristics

The table below gives each row of the specification with the worst figure found, where it falls and where it comes from. Every figure comes from the `signoff run` of `.ci/run` on a clean clone of commit 1709f0a (section 9), unless the row says otherwise. "Drawn core" is the flat extraction of alyra_array (section 8).

| Row | Limit | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| dp_access, 1.08 V at ss, -40 / 105 C | at most 5 ns | 4.05 ns (-40 C), 3.90 ns (105 C) | ss, -40 C | access | drawn core, schematic control blocks |
| read_margin, 1.08 V, -40 / 105 C, mean - 3 sigma | at least 60 mV | 105.7 mV | ff, 105 C | read_margin, 30 samples | extracted cell |
| write_margin, 1.08 V, -40 C, mean - 3 sigma | at least 100 mV | 275.1 mV | ss | write_margin, 30 samples | extracted cell |
| pattern, bit errors | 0 | 0 bit errors of 1,308 checked | tt, ss, ff, sf, fs | pattern | drawn core, schematic control blocks |
| function_typical, bit errors | 0 | 0 | tt | pattern | drawn core, schematic control blocks |
| leakage per bit, 1.32 V, 105 C, worst stored state | at most 5 nA | 4.35 nA | ff, every cell at 1 | leakage | extracted cell |
| power, 1.2 V, 27 C | at most 0.4 mW | 0.334 mW | tt | power | drawn core, schematic control blocks |
| model_agreement, datapath access | within 10% | 2.05% | ss | model | model against a whole-macro reference on the drawn core |
| bist_bench, failures | 0 | 0, with 10 of 10 planted array faults caught | tt stage runs | bist_sim | model |
| bist_reset, unknown outputs | 0 | 0 | | bist_sim | controller RTL in Icarus |
| bist_route, violations | 0 | 0 | | bist_flow | OpenROAD flow |
| bist_setup_slack, 5% derate | at least 0 ns | 5.499 ns | slow corner | bist_flow, single-bench run (section 7) | OpenROAD flow |
| bist_hold_slack, 5% derate | at least 0 ns | 0.057 ns | fast corner | bist_flow, single-bench run (section 7) | OpenROAD flow |
| stretch: pattern at 0.96 V, 0 C | 0 | 0 of 1,308 bits wrong, met | ss, 0.96 V, 0 C | pattern | drawn core, schematic control blocks |
| stretch: dp_access | at most 3 ns | 4.05 ns, missed | ss, -40 C | access | drawn core, schematic control blocks |

The project adds the rows below. Each holds at every corner of its bench, and the table gives the worst figure.

| Row (project) | Limit | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| decoder_glitch | at most 0.1 vdd | 0.0227 vdd | ff | decoder | schematic control blocks, extracted driver stacks and replica, lumped column loads |
| precharge_after_wordline | at least 0.01 ns | 0.172 ns | ss | order | schematic control blocks, extracted stacks and replica, one extracted column |
| one_output_change | at most 1 | 1 | tt | order | as above |
| read_after_write_droop | at most 50 mV | 0.21 mV | ss | order | as above |
| replica_margin | at least 1.5 | 1.86 | ss | replica | extracted replica row, replica column and column |
| dp_power_up | at least 1 | 1 | tt, ss, ff | control_dp | schematic control block, extracted datapath stack and replica, kit tristate start drivers |
| dp_precharge_off_first | at least 0.01 ns | 0.146 ns | ff | control_dp | as above |
| write_in_window | at least 0 ns | 1.128 ns | ff | proc_timing | schematic control block, extracted processor stack and column |
| write_completes | at least 1 | 1 | tt | proc_timing | as above |
| read_in_window | at least 0 ns | 0.259 ns | ss | proc_timing | as above |
| input_hold_slack | at least 0 ns | 0.078 ns | ff | setup_hold | schematic control blocks with their wires |
| input_hold_fast, -40 / 105 C | at most 0.1 ns | 0.076 ns (-40 C), 0.072 ns (105 C) | ff | setup_hold | schematic control blocks with their wires |
| kit_register_inputs | 0 bit errors | 0 | ff, ss | kit_inputs | drawn core, schematic control blocks |
| power_margin (stretch, printed beside power) | at most 0.36 mW | 0.334 mW, met | tt | power | drawn core, schematic control blocks |
| model_power (printed beside power) | at most 0.4 mW | 0.334 mW | tt | model_power | model |
| model_leakage (printed beside leakage) | at most 5 nA | 4.35 nA | ff, 105 C | model_power | model |
| column_function, bit errors | 0 | 0 | tt, ss, ff | column (signoff/alyra_column.toml) | extracted column |
| array_function, bit errors | 0 | 0 of 90 | tt, ss, ff | array (signoff/alyra_array.toml) | drawn core alone, driven at its pins through kit buffers |

The pattern checks 1,308 output bits over its 68 cycles. In its inverse phase, rows 5, 10, 3 and 12 are first written with words whose column signatures all differ and then with the inverse, each write during a datapath read of the same row. The first read checks the bits that the distinct word leaves unchanged and the second the bits that it changed, so every bit of each distinct word is read at every corner. The leakage figure is the worse of a column of ones and a column of zeros, each counting the cell supply and the three bitlines. The whole macro's standby current at ff, 1.32 V and 105 C, with both clocks stopped, is printed beside it as the stretch row macro_standby, at most 5 nA, which is missed at 17.0 nA per bit and stands in signoff/pending. Most of it is the kit registers, gates and word-line drivers, which the leakage row does not count.

The proc_timing bench hangs two slow cells on a column's bitlines, driven by the processor control block and row decoder. One has every device 4 sigma against a write, and its flip must come before its word line falls. The other has its access gate and pull-down 4 sigma weak, and its bitline must reach a sense trip lowered by the inverter's own 4 sigma, plus the latch delay, before the read window closes. The replica bench hangs a read stack at -4 sigma on the extracted column's rbl and compares its fall to the sense trip with the replica's.

The 3 ns stretch of the datapath access is missed. It was 3.62 ns while the replica ran on a typed-in word-line load and the control blocks carried no wire; the drawn replica row's real rwl_replica and the estimated wires take it to 4.05 ns at ss and -40 C. The replica stack and its sense trip take about 1.3 ns of it, fixed by the replica margin, and three attempts on the rest of the path are recorded in doc/design_notes.md section 7.

Every block's shortest bench was also run at eight crossings of the specification's process, supply and temperature ranges, outside CI, and met every row there (doc/crossings.md). That run was made at commit 6b5d4a6, before the driver stacks and the replica were drawn, the control wires added and the data registers replaced; it was not made again for this release, so its figures are those of the earlier blocks.

### 3.1 Figures at each corner

The table below gives every row's figure at each corner of the clean-clone run of the final tree, commit 3b010a5 (section 9), written by `python3 scripts/corner_table.py build/signoff/alyra/spec/values.csv`. A mean - 3 sigma row shows its worse end, and a row with two temperatures shows both. The netlists are those of the tables above. That run gave the same figure as the run of commit 1709f0a in every row but bist_hold_slack, 0.057 ns on the final constraints (section 7).

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| dp_access | at most 5 ns |  | 4.049 (-40 C) / 3.903 (105 C) |  |  |  |
| read_margin | at least 60 mV | 197.8 (-40 C) / 143.6 (105 C) | 226 (-40 C) / 182.5 (105 C) | 170 (-40 C) / 105.7 (105 C) | 218.4 (-40 C) / 170.7 (105 C) | 179.9 (-40 C) / 119.3 (105 C) |
| write_margin | at least 100 mV | 330 (-40 C) | 275.1 (-40 C) | 385.1 (-40 C) | 287.4 (-40 C) | 373.3 (-40 C) |
| pattern | at most 0 | 0 | 0 | 0 | 0 | 0 |
| function_typical | at most 0 | 0 |  |  |  |  |
| leakage | at most 5 nA |  |  | 4.347 (105 C) |  |  |
| power | at most 0.4 mW | 0.3335 |  |  |  |  |
| model_agreement | at most 10 % | 1.819 | 2.052 | 1.426 | 1.912 | 1.911 |
| bist_bench | at most 0 | 0 |  |  |  |  |
| bist_reset | at most 0 | 0 |  |  |  |  |
| bist_route | at most 0 | 0 |  |  |  |  |
| bist_setup_slack | at least 0 ns | 5.499 |  |  |  |  |
| bist_hold_slack | at least 0 ns | 0.0573 |  |  |  |  |
| pattern_low_supply | at most 0 |  | 0 (0.96 V, 0 C) |  |  |  |
| dp_access_fast | at most 3 ns |  | 4.049 (-40 C) / 3.903 (105 C) |  |  |  |
| power_margin | at most 0.36 mW | 0.3335 |  |  |  |  |
| decoder_glitch | at most 0.1 vdd | 0.01975 | 0.0174 | 0.02273 |  |  |
| precharge_after_wordline | at least 0.01 ns | 0.2608 | 0.172 | 0.1844 |  |  |
| one_output_change | at most 1 | 1 | 1 | 1 |  |  |
| read_after_write_droop | at most 50 mV | 0.06657 | 0.2051 | 0.1898 |  |  |
| replica_margin | at least 1.5 | 2.019 | 1.856 | 2.14 | 1.935 | 2.032 |
| dp_power_up | at least 1 | 1 | 1 | 1 |  |  |
| dp_precharge_off_first | at least 0.01 ns | 0.2219 | 0.3872 | 0.1457 |  |  |
| write_in_window | at least 0 ns | 1.683 | 2.111 | 1.128 | 1.758 | 2.264 |
| write_completes | at least 1 | 1 | 1 | 1 | 1 | 1 |
| read_in_window | at least 0 ns | 0.6635 | 0.2594 | 0.5088 | 0.4134 | 0.9096 |
| macro_standby | at most 5 nA |  |  | 17.04 (105 C) |  |  |
| input_hold_slack | at least 0 ns | 0.1188 | 0.1859 | 0.07798 | 0.1443 | 0.1564 |
| input_hold_fast | at most 0.1 ns |  |  | 0.07587 (-40 C) / 0.07201 (105 C) |  |  |
| kit_register_inputs | at most 0 |  | 0 | 0 |  |  |
| model_power | at most 0.4 mW | 0.3345 |  |  |  |  |
| model_leakage | at most 5 nA |  |  | 4.353 (105 C) |  |  |

## 4. Port timing

The table below gives the internal timing of both ports at the typical and slow corners, from the control block benches (benches/blocks/control_proc.sp and control_dp.sp: schematic control blocks with their estimated wires, the extracted driver stacks and replica leaves that they drive, their other loads lumped) in single-corner `signoff sim benches/crossings.toml` runs of the final tree.

| Event | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C |
|---|---|---|
| processor window, shortest | 1.70 ns | 2.10 ns |
| processor word line below 10% to precharge on | 0.38 ns | 0.36 ns |
| processor precharge back on after the edge | 3.30 ns | 4.50 ns |
| datapath clock to capture | 2.01 ns | 3.48 ns |
| datapath capture width | 0.86 ns | 1.25 ns |
| datapath rwl below 10% to precharge on | 0.58 ns | 0.71 ns |

The figure below shows datapath reads from the access bench at ss and -40 C (drawn core) in the `signoff run` of `.ci/run` of section 9. Precharge turns off before the enable rises, capture follows the replica's done, and dp_dout changes once in each cycle. It is drawn by `python3 scripts/plot_access.py RUN_FOLDER doc/access_waves.png` from the access run folder.

![Datapath reads](access_waves.png)

The figure below gives the datapath access against supply and temperature at tt and ss, from 18 single-point runs of the access bench (extracted column, schematic control blocks) at commit 9a54d71, when the bench still read each row twice. Those were the earlier blocks, before the core was drawn and the control wires added, which took the worst point from 3.62 to 4.05 ns (section 3); the curves were not run again for this release, so their shape holds and their levels are the earlier blocks'. `make curves` reruns them into doc/access_curves.csv and draws the figure with scripts/plot_access_curves.py. The access falls with supply at every temperature, and the slow corner's worst point is 1.08 V and -40 C, where the replica's slow stack leads.

![Datapath access against supply and temperature](access_curves.png)

The butterfly below is the nominal extracted cell at the corner of the worst read margin (ff, 1.08 V, 105 C) with both word lines open, from the read_margin run that `make butterfly` makes (commit 46c999e, whose cell is this release's). Its 139.2 mV square is the nominal cell's; the read_margin row's 105.7 mV is the mean less three standard deviations of 30 mismatch samples.

![Read butterfly at ff, 1.08 V, 105 C](butterfly.png)

## 5. Energy and leakage

The model bench's power runs (`signoff run` bench model_power, section 9) measure each block's supply charge over one cycle of each operation, less the same block's standby charge over that cycle, and the standby current of every block with both clocks stopped. The figures below come from the tt run and the ff run at 1.32 V and 105 C, with the driver stacks, the replica row and column and two drawn columns from their extractions, and the control blocks from their schematics with their estimated wires. The model composes its supply power from them (section 6).

| Figure | tt, 1.2 V, 27 C | ff, 1.32 V, 105 C | Source |
|---|---|---|---|
| processor write cycle | 1.886 pJ | 2.513 pJ | model_power, schematic control blocks, extracted leaves |
| processor read cycle | 1.720 pJ | 2.232 pJ | model_power, schematic control blocks, extracted leaves |
| processor idle edge (proc_en low) | 0.709 pJ | 0.955 pJ | model_power, schematic control blocks, extracted leaves |
| datapath read cycle | 1.541 pJ | 1.992 pJ | model_power, schematic control blocks, extracted leaves |
| whole macro standby, clocks stopped | 37.6 nA | 3275 nA | model_power, standby deck |
| cells and bitlines of the array, worse stored state | 17.9 nA | 835.8 nA | model_power, extracted column |
| supply power on the power bench's cycles | 0.334 mW | | model (row model_power) |
| leakage per bit, worse stored state | | 4.35 nA | model (row model_leakage) |

The transistor figures beside them are the power row, 0.334 mW at tt (power bench, drawn core), the leakage row, 4.35 nA per bit at ff, 1.32 V and 105 C with every cell at 1 (leakage bench, extracted cell), and the whole macro's standby current per bit at that point, 17.0 nA (standby bench, drawn core), all from the `signoff run` of section 9. Most of the standby current is in the kit registers, gates and word-line drivers, which the leakage row does not count.

### 5.1 Where the energy goes

The table below splits the energy of one 10 ns cycle at tt, with the processor alternating writes and reads and the datapath reading every cycle as on the power bench, by block and by line; its total is the model's 0.334 mW over 10 ns. The model_power run meters the supply of every cell of both control blocks in its stage decks (alyra/energy.py), and of the extracted stacks, replica leaves and columns; a line's driver pays for its wire and the gates on it. It is written by `python3 scripts/energy_table.py build/signoff/alyra/spec/model_power/tt/command.log` from the tt run of section 9. The figures are simulated on the decks' netlists, not read from the kit's Liberty.

| Block | Cells and lines | fJ a cycle | Share |
|---|---|---|---|
| processor control | clock buffer and clock net, 19 register clock pins | 168 | 5.0% |
| processor control | input buffers of the address, enable and write-enable pins | 13 | 0.4% |
| processor control | address, enable and write-enable registers | 183 | 5.5% |
| processor control | twelve data registers and their din routes | 125 | 3.7% |
| processor control | write_data buffer and its route to the load inputs | 25 | 0.8% |
| processor control | replica register and predecoder | 90 | 2.7% |
| processor control | window and precharge delay chain | 164 | 4.9% |
| processor control | window, enable, write, read and precharge gates | 92 | 2.7% |
| processor control | enable line driver, route and the stack's enable inputs | 86 | 2.6% |
| processor control | write line driver and the write drivers' gates | 48 | 1.4% |
| processor control | read line driver and the sense latches' read gates | 30 | 0.9% |
| processor control | pre_p_b line driver and the bitline precharge gates | 65 | 1.9% |
| processor control | tie cells | 0 | 0.0% |
| processor control | rest of the control supply in the stage deck | 0 | 0.0% |
| processor stack | predecoders, word-line drivers and word lines, extracted | 106 | 3.2% |
| columns, processor port | bitline precharge, write drivers, cells and sense, extracted | 609 | 18.2% |
| datapath control | clock buffer and clock net, 5 register clock pins | 64 | 1.9% |
| datapath control | address registers | 174 | 5.2% |
| datapath control | replica register and predecoder | 90 | 2.7% |
| datapath control | done buffer and last-read latch | 54 | 1.6% |
| datapath control | window gate | 29 | 0.9% |
| datapath control | enable line driver, route, the stack's and the replica driver's enable inputs | 94 | 2.8% |
| datapath control | capture and precharge taps | 95 | 2.9% |
| datapath control | capture gate, line driver and the output latches' clock inputs | 127 | 3.8% |
| datapath control | precharge gates, pre_d_b line driver and the rbl precharge gates | 93 | 2.8% |
| datapath control | tie cells | 0 | 0.0% |
| datapath control | rest of the control supply in the stage deck | 0 | 0.0% |
| datapath stack | predecoders, word-line drivers and read word lines, extracted | 151 | 4.5% |
| replica row and column | replica word line, replica rbl, sense and done, extracted | 108 | 3.2% |
| columns, datapath port | rbl precharge, read stacks and datapath sense, extracted | 461 | 13.8% |
| total | | 3345 | 100% |

The columns take 32% of the energy, the two control blocks 57%, the driver stacks 8% and the replica leaves 3%. The processor clock net, whose buffer is not cut because hold rests on it, the address registers and the processor delay chain are the largest control items; the cuts made and left are in doc/design_notes.md section 11.

## 6. Timed model

model/alyra.sv is a real-number SystemVerilog model with the pins of section 1. It stores the array, writes and reads on both ports, holds proc_dout until the next processor read, returns X in the bits that a colliding write changes (section 2.1), and drives each output bit after its own rising or falling access time. It checks setup and hold of every input against the worst figures of section 1.1 and turns the affected register to X on a violation. It sums the energy of each operation (section 5) and the standby current into a mean supply power.

Each port's access is the sum of its stages, each a parameter measured on its own block by the model bench (benches/model/dp_stages.sp and proc_stages.sp through the signoff header and netlist: schematic control blocks with their estimated wires, the extracted driver stacks and replica leaves, and two extracted columns standing for six each):

- datapath: clock and register (dp_clk to the replica register's output), predecoder and driver (to the replica word line at half supply), replica read (to done), capture and output (to each dp_dout pin);
- processor: clock and register, predecoder and driver (to the selected word line), word line window, sense (word line rise to the sense latch), and output (to each proc_dout pin).

The timing, energy and leakage defaults in model/alyra.sv are hand-chosen placeholders, not measured, and miss model_agreement at tt: their datapath access sums to 2.10 ns against the reference's 2.385 ns. The model is run with the measured parameters of the table below and of section 5 for the corner, passed as the model bench passes them: the macro ALYRA_PARAMS in an alyra_params.svh, instantiated as ``alyra #(`ALYRA_PARAMS)``. The table gives the parameters that the model bench measured at each corner in the `signoff run` of section 9, the model's datapath access, and the access of the whole-macro reference transient (benches/model/reference.sp: both control blocks and the flat extraction of the drawn core) on the same cycles. The model bench compares every dp_dout change of the reference's last reads with the model's, and dp_access_error_pct is the largest difference.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| datapath clock and register, ns | 0.364 | 0.577 | 0.235 | 0.439 | 0.461 |
| datapath predecoder and driver, ns | 0.618 | 0.994 | 0.401 | 0.763 | 0.802 |
| datapath replica read, ns | 0.882 | 1.679 | 0.572 | 1.287 | 1.133 |
| datapath capture and output, rising, ns | 0.377 | 0.624 | 0.242 | 0.473 | 0.489 |
| datapath capture and output, falling, ns | 0.480 | 0.801 | 0.305 | 0.610 | 0.601 |
| processor clock and register, ns | 0.412 | 0.669 | 0.267 | 0.502 | 0.530 |
| processor predecoder and driver, ns | 0.714 | 1.172 | 0.467 | 0.900 | 0.924 |
| processor word line window, ns | 1.893 | 2.501 | 1.267 | 2.097 | 2.515 |
| processor sense, ns | 0.423 | 0.753 | 0.267 | 0.565 | 0.527 |
| processor output, rising, ns | 0.281 | 0.498 | 0.179 | 0.404 | 0.369 |
| processor output, falling, ns | 0.483 | 0.753 | 0.308 | 0.617 | 0.645 |
| model datapath access, ns | 2.344 | 4.050 | 1.514 | 3.099 | 2.996 |
| whole-macro reference datapath access, ns | 2.385 | 4.133 | 1.536 | 3.159 | 3.053 |
| dp_access_error_pct, % | 1.82 | 2.05 | 1.43 | 1.91 | 1.91 |
| dp_dout changes compared | 12 | 12 | 12 | 12 | 12 |

The row model_agreement (within 10% at every corner) is met with a worst of 2.05% at ss. The model reads every stage from the leaves while the reference runs the flat core, whose rwl lines carry the couplings between neighbouring rows and the run across the gap beside the replica driver (doc/design_notes.md section 14, item 4); the model is 1.4% to 2.1% early at every corner. The model's own testbenches (tests/model, run by `make test`) check each event time against the sums of the parameters written out in the testbench, on made-up distinct parameters (tests/cases/alyra_params.svh), and check the collision rule, the hold of proc_dout, the setup and hold checks, and the energy of a known sequence against a sum worked out by hand.

The long record, `make record PARAMS=FILE`, runs 100,000 processor cycles of random traffic in ten runs, each with the datapath clock at its own phase from the processor clock, five of them on or 1 ps beside the ends of the collision range and two with a slightly different datapath period, so that the phase sweeps every offset. A reference array in its testbench (tests/model/alyra_record_tb.sv) predicts every output, its value and the time of its change. On the parameters of the tt model_power run of section 9 (commit 1709f0a), it gave 0 errors over 100,000 processor and 99,991 datapath cycles, with 14,463 same-row collisions and 86,934 X bits, in 73 s of one core while the machine was otherwise busy.

## 7. Self-test controller

rtl/alyra_bist.sv is a synthesisable March C- controller on the processor port. doc/bist.md gives its pins, reset, the six March elements and its timing; in short, it has clk (the macro's proc_clk), an asynchronous active-low rst_n, start, and the flags done and fail, and drives proc_en, proc_we, proc_addr and proc_din from its own registers while it compares proc_dout. A run takes 162 cycles from the edge that samples start to done, 1.62 us at 100 MHz, and leaves the array at 0x000.

The self-test rows of the `signoff run` of section 9 are below.

| Row | Limit | Figure | Bench, source |
|---|---|---|---|
| bist_bench: failures | 0 | 0; every one of 10 planted array faults sets fail, and two good runs pass | bist_sim, the model on tt stage runs |
| bist_reset: unknown outputs after reset | 0 | 0 | bist_sim, Icarus |
| bist_route: routing and antenna violations | 0 | 0 | bist_flow, OpenROAD flow |
| bist_setup_slack, slow and fast, 5% derate | at least 0 ns | 5.499 ns | bist_flow, OpenROAD flow |
| bist_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.057 ns | bist_flow, OpenROAD flow |

bist_sim runs its own stage runs at tt, writes the model's parameters from them, and runs the controller against the model with its outputs delayed by a kit register's clock to pin at tt (0.231 ns). bist_flow takes the controller through the kit's stock OpenROAD flow scripts at a 10 ns clock with the slow and fast corners and a 5% derate, its output delays set from the macro's setup and hold (section 1.1) and its input delay from the model's processor stages at ss and ff. The `signoff run` of section 9 gave 0 failures with 10 of 10 faults caught, 5.499 ns of setup slack and 0.056 ns of hold slack, on constraints that still held the setup and hold figures of the run before it, 1 ps off those of section 1.1. With section 1.1's figures entered into the model and flow/alyra_bist.sdc, single-bench `signoff sim signoff/alyra.toml bist_sim` and `bist_flow` runs of the final tree gave the figures in the table: 0 failures with 10 of 10 faults caught, 5.499 ns of setup slack and 0.057 ns of hold slack.

## 8. Layout

Everything that is pitch-matched to the cells is drawn in Magic under the kit's ordinary rules and tiled into one array core, alyra_array. Each part is a leaf of its own, drawn by a short script: layout/alyra_column.tcl draws the bit column (16 cells mirrored in pairs, the precharge of bl, blb and rbl, the write driver and both sense paths); layout/alyra_decoder.tcl draws the processor and datapath word-line driver stacks (16 alyra_wordline_driver at the 3.14 um row pitch, mirrored in pairs, with their two predecoders); layout/alyra_replica.tcl draws the replica row (a 17th row of dummy cells across the twelve columns, with no bitline contact and storage tied so that the lower read device is on, and its own rwl_replica driver) and the replica column (the replica rbl over 16 dummy cells with their stacks off, the six-device weak stack where the replica row ends, the precharge and the sense inverter with the done buffer). layout/alyra_array.tcl places them: the processor stack on the left, then the replica column, columns 0 to 11 and the datapath stack on the right, with the replica row on top, so that the replica column sits at the far end of the rwl lines from their drivers; it adds only the straps that join the leaves' supply bands. Its pins face the control blocks, the processor control below the core and the datapath control above it, which is the floorplan that the estimated wires of spice/alyra_wires.spice and of both control blocks take their lengths from. Every leaf carries its own substrate and well ties, and layout/alyra_draw.tcl holds the procedures that the scripts share.

signoff/alyra_array.toml judges every leaf and the core with the kit's DRC and LVS decks and extracts them, and runs the array bench on the core's flat extraction at tt, ss and ff: driven at its pins through kit buffers, the core writes and reads distinct words in rows 0 and 15 on both ports, with a datapath read during a processor write of the same row (row array_function, 0 of 90 bits wrong at each corner). signoff/alyra_column.toml judges the column alone. signoff/alyra.toml lists alyra_array with its layout, so every whole-array bench (pattern, access, power, standby, kit_inputs and the model's reference) simulates the core's flat extraction, while the block benches simulate their own leaf's extraction. `make rules` measures the latch-up tie distance (LU.b) and the wide-line spacing rules on every drawn leaf and on the core.

The table gives the figures from the build of the `signoff run` of section 9: areas from signoff's figures, the tie distance from `make rules` (alyra/rules.py) and the wiring from the core's extraction.

| Item | Value |
|---|---|
| array core alyra_array, 110.12 um by 116.58 um | 12,838 um² |
| core area per bit (192 bits) | 66.9 um² |
| bit column alyra_column, 16 cells | 457.6 um² |
| area per bit of the column alone | 28.6 um² |
| processor or datapath word-line driver stack | 1,004.2 um² each |
| replica row, 12 dummies and its driver | 392.7 um² |
| replica column | 401.4 um² |
| farthest N+ point from a substrate tie, whole core (LU.b, at most 20 um) | 14.8 um |
| wiring of a real rwl across the core, extracted | 30.2 fF |
| wiring of rwl_replica across the replica row, extracted | 25.3 fF |

The core is about 2.3 times the area of its twelve columns alone: the two driver stacks take 16% of it, and the replica row and column 6%. The figures below are drawn by `python3 scripts/plot_layout.py column|array` from the built GDS.

![Array core](array_layout.png)

![Bit column](column_layout.png)

## 9. Bench run times

The table below gives each bench's time in the `signoff run`s of `.ci/run` on a clean clone of commit 3b010a5, the final tree but for its documents, with nothing else on the machine but one run of the unit tests, over all its corners and samples, from the times of each run folder's deck and log. Every run is one ngspice thread on its own core, so its wall time is its CPU time; signoff runs eight at once on eight cores. The model, model_power and bist_sim runs include their own stage decks, and bist_flow is the OpenROAD flow. The time-out of each bench (minutes in signoff/alyra.toml) is at least 2.4 times its longest run in an earlier whole run with eight to ten runs at once (doc/design_notes.md section 14, item 8).

| Configuration | Bench | Runs | CPU minutes, all runs | Longest run, minutes |
|---|---|---|---|---|
| alyra | pattern | 6 | 191.8 | 34.4 |
| alyra | model | 5 | 21.5 | 4.6 |
| alyra | access | 2 | 15.1 | 7.7 |
| alyra | decoder | 3 | 14.4 | 5.2 |
| alyra | setup_hold | 7 | 13.4 | 2.2 |
| alyra | order | 3 | 11.9 | 4.3 |
| alyra | proc_timing | 5 | 11.6 | 2.9 |
| alyra | control_dp | 3 | 11.1 | 3.7 |
| alyra | kit_inputs | 2 | 10.2 | 5.2 |
| alyra | power | 1 | 9.6 | 9.6 |
| alyra | fault late_dp_precharge_off (control_dp) | 3 | 8.7 | 3.0 |
| alyra | fault early_precharge (order) | 3 | 8.5 | 3.0 |
| alyra_array | array | 3 | 6.9 | 2.4 |
| alyra | model_power | 2 | 5.4 | 2.7 |
| alyra | replica | 5 | 4.7 | 1.1 |
| alyra | read_margin | 300 | 2.4 | under 0.1 |
| alyra_column | column | 3 | 2.4 | 0.9 |
| alyra | write_margin | 150 | 2.4 | under 0.1 |
| alyra | bist_flow | 1 | 2.1 | 2.1 |
| alyra | bist_sim | 1 | 1.5 | 1.5 |
| alyra | fault down_r0_w1_ascends (bist_sim) | 1 | 1.4 | 1.4 |
| alyra | standby | 1 | 1.0 | 1.0 |
| alyra | leakage | 1 | 0.1 | under 0.1 |

The whole `.ci/run` took 56 minutes on 8 cores and 363 core-minutes of user and system time (21,809 s, GNU time), over the project's budget of 200, so a 2-core machine would need an estimated 182 minutes, against the 120 minutes that CI allows; ci_budget stands in signoff/pending with the moves tried (doc/design_notes.md section 14, items 5 and 9). The run of commit 1709f0a, whose figures sections 1 to 8 give, took 323 core-minutes and 52 minutes, and the run at commit c4aee92, before the core was drawn, 175 core-minutes.

One pattern cycle at tt takes 28.2 s of one core in this run (the six pattern runs' 191.8 CPU-minutes over 68 cycles each), against about 16 s at commit c4aee92 on the extracted column with schematic stacks, replica and no control wires. The drawn core itself does not slow it: the pattern deck cut to its first 12 cycles took 352.9 CPU-seconds on the leaves' own extractions (commit b1ab889, before the core) and 351.7 on the core's flat extraction, run side by side, and 290.5 s on the core with three other runs on the machine. The run times of the same decks vary from one run of `.ci/run` to the next on this machine (doc/design_notes.md section 4, item 13, and section 14, item 12), the pattern's by a factor of 1.7 between the two runs below.

The clean-clone `.ci/run` of commit b381374, whose decks are those of commit 3b010a5 and which differs from the final tree only in its documents, exited 0 with SIGNOFF PASS on all three configurations and the model bench's figures of section 6. It took 35 minutes on 8 cores and 216 core-minutes of user and system time (12,939 s, GNU time), with nothing else on the machine: over the budget of 200, and an estimated 108 minutes on a 2-core machine. Its six pattern runs took 112.3 CPU-minutes, from the times of their decks and logs, or 16.5 s a cycle against the 28.2 s of the run of commit 3b010a5.
