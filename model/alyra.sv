// =============================================================================
// alyra.sv    timed real-number model of the ALYRA dual-port register file
// =============================================================================
//
// Each event waits for an absolute time from its own clock edge, so an access
// is the exact sum of its stages, rounded once to the 1 ps precision. Windows
// are compared on that grid with their ends included, so windows that touch
// collide.

`timescale 1ns/1ps
`default_nettype none

module alyra #(
    // Placeholder defaults: plausible typical-corner figures (tt, 1.2 V,
    // 27 C) chosen by hand, not from a run. Benches override them through an
    // alyra_params.svh; the model bench writes one from its block runs.
    parameter real VDD_V                 = 1.2,
    parameter real T_DP_CLOCK_NS         = 0.40,   // dp_clk pin to the datapath registers' outputs
    parameter real T_DP_DECODE_NS        = 0.55,   // registers to the replica word line at half supply
    parameter real T_DP_REPLICA_NS       = 0.85,   // replica word line to done
    parameter real T_DP_OUTPUT_RISE_NS   = 0.30,   // done to a rising dp_dout pin
    parameter real T_DP_OUTPUT_FALL_NS   = 0.28,   // done to a falling dp_dout pin
    parameter real T_PROC_CLOCK_NS       = 0.40,   // proc_clk pin to the processor registers' outputs
    parameter real T_PROC_DECODE_NS      = 0.55,   // registers to the selected word line at half supply
    parameter real T_PROC_WINDOW_NS      = 1.67,   // word line open time (rise to fall at half supply)
    parameter real T_PROC_SENSE_NS       = 0.60,   // word line rise to the sense output
    parameter real T_PROC_OUTPUT_RISE_NS = 0.30,   // sense output to a rising proc_dout pin
    parameter real T_PROC_OUTPUT_FALL_NS = 0.28,   // sense output to a falling proc_dout pin
    // Setup and hold: the datasheet's worst figure over its five corners
    // (datasheet section 1.1), not a run's.
    parameter real SETUP_PROC_ADDR_NS    = 0.027,  // proc_addr and proc_en against proc_clk
    parameter real HOLD_PROC_ADDR_NS     = 0.168,
    parameter real SETUP_PROC_DIN_NS     = 0.010,  // proc_din against proc_clk
    parameter real HOLD_PROC_DIN_NS      = 0.194,
    parameter real SETUP_PROC_WE_NS      = 0.422,  // proc_we against proc_clk
    parameter real HOLD_PROC_WE_NS       = 0.141,
    parameter real SETUP_DP_ADDR_NS      = 0.022,  // dp_addr against dp_clk
    parameter real HOLD_DP_ADDR_NS       = 0.185,
    // Energy and leakage (placeholders, as above)
    parameter real E_PROC_WRITE_PJ       = 1.6,    // one processor write cycle
    parameter real E_PROC_READ_PJ        = 1.3,    // one processor read cycle
    parameter real E_PROC_IDLE_PJ        = 0.25,   // one proc_clk edge with proc_en low
    parameter real E_DP_READ_PJ          = 1.5,    // one datapath read cycle
    parameter real I_LEAK_NA             = 150.0,  // whole macro, clocks stopped
    parameter real I_LEAK_ARRAY_NA       = 40.0    // the twelve columns' cells and bitlines alone
) (
    input  logic        proc_clk,
    input  logic        proc_en,
    input  logic        proc_we,
    input  logic [3:0]  proc_addr,
    input  logic [11:0] proc_din,
    output logic [11:0] proc_dout,
    input  logic        dp_clk,
    input  logic [3:0]  dp_addr,
    output logic [11:0] dp_dout
);

    localparam int WORDS = 16;
    localparam int BITS  = 12;

    // -------------------------------------------------------------------------
    // Stage times, from the port's clock edge (ns)
    // -------------------------------------------------------------------------

    // Datapath port
    localparam real DP_REGISTERS_NS     = T_DP_CLOCK_NS;                          // registers show the address
    localparam real DP_WINDOW_OPEN_NS   = DP_REGISTERS_NS + T_DP_DECODE_NS;       // replica word line up: read window opens
    localparam real DP_DONE_NS          = DP_WINDOW_OPEN_NS + T_DP_REPLICA_NS;    // done: read window closes
    localparam real DP_ACCESS_RISE_NS   = DP_DONE_NS + T_DP_OUTPUT_RISE_NS;       // a rising dp_dout pin
    localparam real DP_ACCESS_FALL_NS   = DP_DONE_NS + T_DP_OUTPUT_FALL_NS;       // a falling dp_dout pin

    // Processor port
    localparam real PROC_REGISTERS_NS   = T_PROC_CLOCK_NS;                        // registers show the access
    localparam real PROC_WL_OPEN_NS     = PROC_REGISTERS_NS + T_PROC_DECODE_NS;   // word line up: write stored, read starts
    localparam real PROC_WL_CLOSE_NS    = PROC_WL_OPEN_NS + T_PROC_WINDOW_NS;     // word line down
    localparam real PROC_SENSED_NS      = PROC_WL_OPEN_NS + T_PROC_SENSE_NS;      // sense output
    localparam real PROC_ACCESS_RISE_NS = PROC_SENSED_NS + T_PROC_OUTPUT_RISE_NS; // a rising proc_dout pin
    localparam real PROC_ACCESS_FALL_NS = PROC_SENSED_NS + T_PROC_OUTPUT_FALL_NS; // a falling proc_dout pin

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic [BITS-1:0] mem [0:WORDS-1];  // the array; starts as X
    real energy_pj = 0.0;              // supply energy of every cycle so far

    // The last processor write of each row, for collisions with datapath reads
    realtime         write_open_ns  [0:WORDS-1];  // its word line rise
    realtime         write_close_ns [0:WORDS-1];  // its word line fall
    logic [BITS-1:0] write_old      [0:WORDS-1];  // the word before it
    logic [BITS-1:0] write_changed  [0:WORDS-1];  // 1 in every bit that it changed

    initial begin
        proc_dout = 'x;
        dp_dout   = 'x;
        for (int row = 0; row < WORDS; row++) begin
            mem[row]            = 'x;
            write_open_ns[row]  = -1.0e30;
            write_close_ns[row] = -1.0e30;
            write_old[row]      = 'x;
            write_changed[row]  = '0;
        end
    end

    // -------------------------------------------------------------------------
    // Input registers, with their setup and hold windows
    // -------------------------------------------------------------------------

    logic            proc_en_q, proc_we_q;
    logic [3:0]      proc_addr_q, dp_addr_q;
    logic [BITS-1:0] proc_din_q;

    alyra_input_register #(.WIDTH(1), .SETUP_NS(SETUP_PROC_ADDR_NS), .HOLD_NS(HOLD_PROC_ADDR_NS),
                           .CLOCK_NS(T_PROC_CLOCK_NS))
        proc_en_reg   (.clk(proc_clk), .d(proc_en),   .q(proc_en_q));
    alyra_input_register #(.WIDTH(4), .SETUP_NS(SETUP_PROC_ADDR_NS), .HOLD_NS(HOLD_PROC_ADDR_NS),
                           .CLOCK_NS(T_PROC_CLOCK_NS))
        proc_addr_reg (.clk(proc_clk), .d(proc_addr), .q(proc_addr_q));
    alyra_input_register #(.WIDTH(1), .SETUP_NS(SETUP_PROC_WE_NS), .HOLD_NS(HOLD_PROC_WE_NS),
                           .CLOCK_NS(T_PROC_CLOCK_NS))
        proc_we_reg   (.clk(proc_clk), .d(proc_we),   .q(proc_we_q));
    alyra_input_register #(.WIDTH(BITS), .SETUP_NS(SETUP_PROC_DIN_NS), .HOLD_NS(HOLD_PROC_DIN_NS),
                           .CLOCK_NS(T_PROC_CLOCK_NS))
        proc_din_reg  (.clk(proc_clk), .d(proc_din),  .q(proc_din_q));
    alyra_input_register #(.WIDTH(4), .SETUP_NS(SETUP_DP_ADDR_NS), .HOLD_NS(HOLD_DP_ADDR_NS),
                           .CLOCK_NS(T_DP_CLOCK_NS))
        dp_addr_reg   (.clk(dp_clk),   .d(dp_addr),   .q(dp_addr_q));

    // The word line takes the registers when it opens, so a hold window must
    // close by then for its violation to reach this cycle.
    initial begin
        if (HOLD_PROC_ADDR_NS > PROC_WL_OPEN_NS || HOLD_PROC_WE_NS > PROC_WL_OPEN_NS
            || HOLD_PROC_DIN_NS > PROC_WL_OPEN_NS)
            $warning("alyra: a processor hold ends after the word line opens (%0.3f ns)", PROC_WL_OPEN_NS);
        if (HOLD_DP_ADDR_NS > DP_WINDOW_OPEN_NS)
            $warning("alyra: the dp_addr hold ends after the read window opens (%0.3f ns)", DP_WINDOW_OPEN_NS);
    end

    // -------------------------------------------------------------------------
    // Processor port
    // -------------------------------------------------------------------------

    always @(posedge proc_clk)
        fork
            proc_cycle($realtime);
        join_none

    task automatic proc_cycle(input realtime edge_ns);
        logic            en, we;
        logic [3:0]      addr;
        logic [BITS-1:0] din, word;
        logic            may_write, may_read;

        // Clock and register: the registers show the cycle's inputs
        wait_until(edge_ns + PROC_REGISTERS_NS);

        // Predecoder and word line driver: the word line opens and takes the
        // registers' outputs
        wait_until(edge_ns + PROC_WL_OPEN_NS);
        en   = proc_en_q;
        we   = proc_we_q;
        addr = proc_addr_q;
        din  = proc_din_q;
        energy_pj += proc_energy_pj(en, we);
        may_write = (en !== 1'b0) && (we !== 1'b0);
        may_read  = (en !== 1'b0) && (we !== 1'b1);
        // An unknown enable, write enable or address leaves the word written unknown
        if (may_write)
            proc_write(edge_ns, addr, (en === 1'b1 && we === 1'b1 && known(addr)) ? din : {BITS{1'bx}});
        if (!may_read)
            return;  // proc_dout holds until the next read
        word = (en === 1'b1 && we === 1'b0 && known(addr)) ? mem[addr] : {BITS{1'bx}};

        // Bitline discharge to the sense trip
        wait_until(edge_ns + PROC_SENSED_NS);

        // Sense latch and output, each bit after its own rise or fall
        for (int b = 0; b < BITS; b++)
            proc_dout[b] <= #(edge_ns + proc_access_ns(word[b]) - $realtime) word[b];
    endtask

    // Store a word: into the addressed row, or into every row when the address
    // is unknown (the word is then X). Each row written keeps a note of its
    // write window.
    task automatic proc_write(input realtime edge_ns, input logic [3:0] addr, input logic [BITS-1:0] word);
        for (int row = 0; row < WORDS; row++)
            if (!known(addr) || addr == row) begin
                write_open_ns[row]  = edge_ns + PROC_WL_OPEN_NS;
                write_close_ns[row] = edge_ns + PROC_WL_CLOSE_NS;
                write_old[row]      = mem[row];
                write_changed[row]  = differs(mem[row], word);
                mem[row]            = word;
            end
    endtask

    function automatic real proc_energy_pj(input logic en, input logic we);
        real e;
        if (en === 1'b0)
            return E_PROC_IDLE_PJ;
        if (en === 1'b1 && we === 1'b1)
            return E_PROC_WRITE_PJ;
        if (en === 1'b1 && we === 1'b0)
            return E_PROC_READ_PJ;
        // Unknown: the largest of the cycles that it could be
        e = (we !== 1'b0) ? E_PROC_WRITE_PJ : E_PROC_READ_PJ;
        if (we !== 1'b1 && E_PROC_READ_PJ > e)
            e = E_PROC_READ_PJ;
        if (en !== 1'b1 && E_PROC_IDLE_PJ > e)
            e = E_PROC_IDLE_PJ;
        return e;
    endfunction

    function automatic real proc_access_ns(input logic value);
        if (value === 1'b1)
            return PROC_ACCESS_RISE_NS;
        if (value === 1'b0)
            return PROC_ACCESS_FALL_NS;
        return min_ns(PROC_ACCESS_RISE_NS, PROC_ACCESS_FALL_NS);
    endfunction

    // -------------------------------------------------------------------------
    // Datapath port
    // -------------------------------------------------------------------------

    always @(posedge dp_clk)
        fork
            dp_cycle($realtime);
        join_none

    task automatic dp_cycle(input realtime edge_ns);
        logic [3:0]      addr;
        logic [BITS-1:0] word;

        // Clock and register: the address register shows the cycle's row
        wait_until(edge_ns + DP_REGISTERS_NS);

        // Predecoder, window gate, enable buffer and word line driver: the
        // replica word line rises, the read window opens and the row decoder
        // takes the register's output
        wait_until(edge_ns + DP_WINDOW_OPEN_NS);
        addr = dp_addr_q;
        energy_pj += E_DP_READ_PJ;

        // Replica read and its sense inverter: done closes the window
        wait_until(edge_ns + DP_DONE_NS);
        #0;  // a write whose word line opens at this same instant lands first
        word = dp_read(addr, edge_ns + DP_WINDOW_OPEN_NS, edge_ns + DP_DONE_NS);

        // Capture gate and buffer, output latch and load
        for (int b = 0; b < BITS; b++)
            dp_dout[b] <= #(edge_ns + dp_access_ns(word[b]) - $realtime) word[b];
    endtask

    // The word that a read window [open_ns, done_ns] of row addr returns
    function automatic logic [BITS-1:0] dp_read(input logic [3:0] addr, input realtime open_ns,
                                                 input realtime done_ns);
        logic [BITS-1:0] word;
        if (!known(addr))
            return {BITS{1'bx}};
        word = mem[addr];
        // A write that opens after done is unseen (its word may have landed
        // already when the two round to the same picosecond)
        if (on_grid(write_open_ns[addr]) > on_grid(done_ns))
            word = write_old[addr];
        // Collision: the write window overlaps the read window
        else if (on_grid(write_close_ns[addr]) >= on_grid(open_ns))
            for (int b = 0; b < BITS; b++)
                if (write_changed[addr][b])
                    word[b] = 1'bx;
        return word;
    endfunction

    function automatic real dp_access_ns(input logic value);
        if (value === 1'b1)
            return DP_ACCESS_RISE_NS;
        if (value === 1'b0)
            return DP_ACCESS_FALL_NS;
        return min_ns(DP_ACCESS_RISE_NS, DP_ACCESS_FALL_NS);
    endfunction

    // -------------------------------------------------------------------------
    // Power
    // -------------------------------------------------------------------------

    // Mean supply power over elapsed_ns: the cycles' energy and the standby
    // current (pJ / ns = mW, nA x V = 1e-6 mW)
    function automatic real supply_power_mw(input real elapsed_ns);
        if (elapsed_ns <= 0.0) begin
            $error("alyra: supply_power_mw needs a positive elapsed time, got %g ns", elapsed_ns);
            return 0.0;
        end
        return energy_pj / elapsed_ns + I_LEAK_NA * VDD_V * 1.0e-6;
    endfunction

    // The leakage row's measure: the columns' cells and bitlines, per bit
    function automatic real leakage_per_bit_na();
        return I_LEAK_ARRAY_NA / (WORDS * BITS);
    endfunction

    // The whole macro's standby current, per bit
    function automatic real standby_per_bit_na();
        return I_LEAK_NA / (WORDS * BITS);
    endfunction

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic wait_until(input realtime t_ns);
        if (t_ns > $realtime)
            #(t_ns - $realtime);
    endtask

    function automatic logic known(input logic [3:0] addr);
        return ^addr !== 1'bx;
    endfunction

    function automatic logic [BITS-1:0] differs(input logic [BITS-1:0] a, input logic [BITS-1:0] b);
        for (int i = 0; i < BITS; i++)
            differs[i] = (a[i] !== b[i]);
    endfunction

    // A time in whole picoseconds, the simulation's grid, so that windows that
    // touch are compared exactly
    function automatic real on_grid(input realtime t_ns);
        return $floor(t_ns * 1000.0 + 0.5);
    endfunction

    function automatic real min_ns(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

endmodule


// =============================================================================
// alyra_input_register    an input register with its setup and hold window
// =============================================================================
//
// q takes d's value CLOCK_NS after each rising edge of clk. A bit of d that
// changes within [edge - SETUP_NS, edge + HOLD_NS] (ends included) makes its
// bit of q X for that cycle, from CLOCK_NS or from the change, whichever is
// later. The value taken is d's at the edge, or at the window's start when a
// negative setup puts it after the edge.

module alyra_input_register #(
    parameter int  WIDTH    = 1,
    parameter real SETUP_NS = 0.0,
    parameter real HOLD_NS  = 0.0,
    parameter real CLOCK_NS = 0.0
) (
    input  logic             clk,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    localparam real SAMPLE_NS = (SETUP_NS < 0.0) ? -SETUP_NS : 0.0;

    realtime          edge_ns = -1.0e30;   // the last rising edge
    realtime          changed_ns [WIDTH];  // each bit's last change
    logic [WIDTH-1:0] d_was;
    logic [WIDTH-1:0] violated;            // bits that changed in this cycle's window
    logic             shown;               // q shows this cycle

    initial begin
        q        = 'x;
        d_was    = 'x;
        violated = '0;
        shown    = 1'b0;
        for (int i = 0; i < WIDTH; i++)
            changed_ns[i] = -1.0e30;
        if (HOLD_NS < 0.0)
            $fatal(1, "%m: a negative hold (%0.3f ns) is not modelled", HOLD_NS);
        if (SAMPLE_NS > CLOCK_NS)
            $fatal(1, "%m: the setup window starts after the register's output (%0.3f ns)", CLOCK_NS);
    end

    // Setup side: a change at or after the window's start, up to the edge
    always @(posedge clk) begin
        edge_ns = $realtime;
        shown   = 1'b0;
        for (int i = 0; i < WIDTH; i++)
            violated[i] = (changed_ns[i] >= edge_ns - SETUP_NS);
        fork
            take($realtime);
        join_none
    end

    // Hold side: a change after the edge, up to the window's end
    always @(d) begin
        for (int i = 0; i < WIDTH; i++)
            if (d[i] !== d_was[i]) begin
                changed_ns[i] = $realtime;
                if ($realtime >= edge_ns - SETUP_NS && $realtime <= edge_ns + HOLD_NS) begin
                    violated[i] = 1'b1;
                    if (shown)
                        q[i] = 1'bx;
                end
            end
        d_was = d;
    end

    task automatic take(input realtime t_edge_ns);
        logic [WIDTH-1:0] value;
        if (SAMPLE_NS > 0.0)
            #(SAMPLE_NS);
        value = d;
        #(t_edge_ns + CLOCK_NS - $realtime);
        for (int i = 0; i < WIDTH; i++)
            q[i] = violated[i] ? 1'bx : value[i];
        shown = 1'b1;
    endtask

endmodule

`default_nettype wire
