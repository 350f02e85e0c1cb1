* =============================================================================
* alyra_wires.spice    estimated routes between the control blocks and the core
* =============================================================================
* Lengths are from the control block's edge to the core pin in the floorplan of
* doc/datasheet.md section 8, with the part inside the block from its placement
* in rows of kit cells. Metal2 and Metal3 carry these routes: 0.169 and 0.183
* fF/um in the kit's OpenROAD layer RC, so every length is taken at 0.18 fF/um.

.subckt alyra_wires_proc paddr0 paddr1 paddr2 paddr3 penable pre_p_b write read
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 vss

* processor addresses and enable
* Registers in the left end of the block's fourth and fifth rows, 12 um inside it,
* then 6 um up to the predecoder pins under the processor stack.
cpaddr0    paddr0    vss  3.2f
cpaddr1    paddr1    vss  3.2f
cpaddr2    paddr2    vss  3.2f
cpaddr3    paddr3    vss  3.2f
cpenable   penable   vss  3.2f

* processor window lines
* Buffers at the block's right end, 6 um inside it, then up the channel right of
* column 11 to each band: 14 um to pre_p_b, 11.5 um to write, 4 um to read. The
* run across the twelve columns is in the column extraction.
cpre_p_b   pre_p_b   vss  3.6f
cwrite     write     vss  3.2f
cread      read      vss  1.8f

* write data
* Twelve registers in three rows of four under the columns, each at most 11.5 um
* below and 9 um along from its column's din pin, plus 2 um from Q to the block edge.
cdin0      din0      vss  4.0f
cdin1      din1      vss  4.0f
cdin2      din2      vss  4.0f
cdin3      din3      vss  4.0f
cdin4      din4      vss  4.0f
cdin5      din5      vss  4.0f
cdin6      din6      vss  4.0f
cdin7      din7      vss  4.0f
cdin8      din8      vss  4.0f
cdin9      din9      vss  4.0f
cdin10     din10     vss  4.0f
cdin11     din11     vss  4.0f
.ends alyra_wires_proc

.subckt alyra_wires_dp daddr0 daddr1 daddr2 daddr3 denable pre_d_b capture done vss

* datapath addresses and enable
* Registers at the right end of the datapath block, 10 um inside it, then 10 um
* down to the predecoder pins above the datapath stack; enable runs 5 um more to
* the replica row's driver beside them.
cdaddr0    daddr0    vss  3.6f
cdaddr1    daddr1    vss  3.6f
cdaddr2    daddr2    vss  3.6f
cdaddr3    daddr3    vss  3.6f
cdenable   denable   vss  4.5f

* datapath window lines and done
* Buffers and the done latch at the block's left end, 5 um inside it; pre_d_b and
* capture run 17 um down the channel left of the replica column to their bands,
* done 5 um up from the replica column's top.
cpre_d_b   pre_d_b   vss  4.0f
ccapture   capture   vss  4.0f
cdone      done      vss  1.8f
.ends alyra_wires_dp
