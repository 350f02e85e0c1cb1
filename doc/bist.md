# ALYRA self-test controller

The self-test controller (module `alyra_bist`, rtl/alyra_bist.sv) runs a March C- test of the whole array through the processor port. It drives proc_en, proc_we, proc_addr and proc_din from its own registers on proc_clk, compares proc_dout with the word that each read should return, and reports the result on two flags. The words written and expected are all zeros (0x000) or all ones (0xFFF). The test overwrites every word, and the array holds 0x000 when it ends.

## 1. Pins

The controller has the pins below. Every output comes straight from a register clocked by clk.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's proc_clk |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a run when sampled high while the controller is idle |
| done | output | 1 | high once a run has finished, until the next start |
| fail | output | 1 | high once any read has mismatched, until the next start |
| mem_en | output | 1 | to proc_en |
| mem_we | output | 1 | to proc_we |
| mem_addr | output | 4 | to proc_addr |
| mem_din | output | 12 | to proc_din |
| mem_dout | input | 12 | from proc_dout |

Reset clears every register, so done, fail, mem_en and mem_we are low and the port is idle. rst_n may fall at any time, and must rise in step with clk like any other input. Nothing else may drive the processor port while a run is in progress.

## 2. Operation

A run starts at the clk edge that samples start high while the controller is idle. That edge clears done and fail. The controller then issues one operation on every edge, in the six March elements below, and the macro takes each operation at the edge after it is issued.

| Element | Address order | Operations at each address | Cycles |
|---|---|---|---|
| 1 | 0 to 15 | write 0x000 | 16 |
| 2 | 0 to 15 | read 0x000, write 0xFFF | 32 |
| 3 | 0 to 15 | read 0xFFF, write 0x000 | 32 |
| 4 | 15 to 0 | read 0x000, write 0xFFF | 32 |
| 5 | 15 to 0 | read 0xFFF, write 0x000 | 32 |
| 6 | 0 to 15 | read 0x000 | 16 |

Each read is compared at the edge after the macro takes it, since proc_dout is valid within that cycle. A mismatch in any bit sets fail, which then stays high until the next start. The last read is compared two edges after it is issued, and done rises at that edge.

The table below gives the run time. Cycles count clk edges from the edge that samples start.

| Event | Edge |
|---|---|
| first operation issued | 1 |
| last operation issued | 160 |
| done high, fail final | 162 |

A run therefore takes 162 cycles, which is 1.62 us at 100 MHz. A start that is still high when done rises starts the next run at the following edge.

## 3. Timing

The controller is taken through the kit's stock OpenROAD flow by `python3 -m alyra.bist_flow RUN_FOLDER`, with flow/alyra_bist.sdc at a 10 ns clock, at the slow and fast corners with 5% early and late derates. The outputs must meet the macro's worst setup (0.422 ns, proc_we) and hold (0.194 ns, proc_din) from datasheet section 1.1. Every port budget counts from the controller's mean register clock arrival, because the macro's proc_clk is a sink of the same tree. The arrival of proc_dout at mem_dout is budgeted at 3.346 ns late and 1.180 ns early, the sums of the model bench's processor stages (clock, decode, sense and output) at ss for a falling bit and at ff for a rising bit, with the control blocks' estimated wires in (the model bench's runs in the `signoff run` of datasheet section 9, commit 1709f0a).

The flow script prints the routing and antenna violations, the worst setup and hold slack over both corners, and the earliest and latest launch of the controller's outputs after their clock.

## 4. Verification

The testbench benches/bist/alyra_bist_tb.sv runs the controller against the timed model in Icarus. The controller's outputs reach the model 0.231 ns after each edge, the clock to pin of a kit register at tt (datasheet section 1.1), so the model's setup and hold checks see the launch of silicon. `python3 -m alyra.bist FOLDER` compiles the testbench with FOLDER/alyra_params.svh, runs each case below from reset, and prints failures (good-macro runs that fail plus faults not caught) and unknown_outputs (output bits found X or Z while reset is held and at every clock cycle after it).

Every fault is planted in the model's array from the testbench, and each fault case ends with a second run without the fault, which must pass. The cases are listed in the table below.

| Case | Array fault or check |
|---|---|
| good | two runs in a row on a good array, done at edge 162, fail never high |
| reset_mid_run | reset asserted between edges in the middle of a run, then a full run |
| stuck_at_0, stuck_at_1 | one bit stuck at 0 (row 6) or at 1 (row 13) |
| transition_rise, transition_fall | one bit that cannot rise (row 0) or fall (row 15) |
| coupling_rise_sets_above, coupling_rise_sets_below | a rising bit sets the same bit of a row above (3 to 9) or below (12 to 4) |
| coupling_fall_clears_above, coupling_fall_clears_below | a falling bit clears the same bit of a row above (2 to 14) or below (12 to 5) |
| coupling_rise_inverts | a rising bit of row 8 inverts the same bit of row 2 |
| row_alias | every write of row 10 also lands in row 11 |

Every fault case must end with fail high and done at edge 162, and done and fail must both hold for five cycles after.
