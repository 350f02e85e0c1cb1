// =============================================================================
// alyra_record_tb.sv    the long record: random dual-port traffic on the model
// =============================================================================
//
// Ten runs of processor cycles at 10 ns (100 MHz), each with the datapath
// clock at its own fixed phase from the processor clock, two of them with a
// slightly different datapath period so that the phase sweeps every offset.
// Five phases sit on or 1 ps beside the two ends of the collision range worked
// out from the parameters (windows that touch collide). A processor cycle is idle, a write or a
// read, and 40% of the accesses take the row that the nearest datapath read
// takes, so that same-row collisions are frequent.
//
// A reference array in this bench predicts every output: each write is noted
// with its window and the word before it, and a datapath read returns the row
// as of its done, with X in the bits that a same-row write changes when the
// write's window [open, close] overlaps the read's [open, done] (on the 1 ps
// grid, ends included). Each output
// bit is checked after its access time, for its value, for the time of its
// change (the sum of the stages, to the picosecond) and for changing at most
// once a cycle, and proc_dout for holding between reads.
//
// Plusargs: +cycles=N processor cycles in all (default 100000, split evenly
// over the runs), +seed=S (default 1). The last lines are
//     cycles = N
//     errors = N

`timescale 1ns/1ps
`default_nettype none
`include "alyra_params.svh"

module alyra_record_tb;

    localparam real PROC_PERIOD_NS = 10.0;
    localparam int  RUNS           = 10;
    localparam int  MAX_DP_CYCLES  = 1 << 20;
    localparam int  HISTORY        = 4;       // writes noted per row
    localparam int  SHOWN_ERRORS   = 20;      // error lines printed

    logic        proc_clk = 1'b0, proc_en = 1'b0, proc_we = 1'b0;
    logic [3:0]  proc_addr = 4'd0;
    logic [11:0] proc_din = 12'd0;
    wire  [11:0] proc_dout;
    logic        dp_clk = 1'b0;
    logic [3:0]  dp_addr = 4'd0;
    wire  [11:0] dp_dout;

    alyra #(`ALYRA_PARAMS) dut (
        .proc_clk(proc_clk), .proc_en(proc_en), .proc_we(proc_we), .proc_addr(proc_addr),
        .proc_din(proc_din), .proc_dout(proc_dout),
        .dp_clk(dp_clk), .dp_addr(dp_addr), .dp_dout(dp_dout)
    );

    // -------------------------------------------------------------------------
    // The parameters' windows and access times, from each edge
    // -------------------------------------------------------------------------

    real dp_open_ns, dp_done_ns, dp_rise_ns, dp_fall_ns;
    real proc_open_ns, proc_close_ns, proc_rise_ns, proc_fall_ns;

    initial begin
        dp_open_ns    = dut.T_DP_CLOCK_NS + dut.T_DP_DECODE_NS;
        dp_done_ns    = dp_open_ns + dut.T_DP_REPLICA_NS;
        dp_rise_ns    = dp_done_ns + dut.T_DP_OUTPUT_RISE_NS;
        dp_fall_ns    = dp_done_ns + dut.T_DP_OUTPUT_FALL_NS;
        proc_open_ns  = dut.T_PROC_CLOCK_NS + dut.T_PROC_DECODE_NS;
        proc_close_ns = proc_open_ns + dut.T_PROC_WINDOW_NS;
        proc_rise_ns  = proc_open_ns + dut.T_PROC_SENSE_NS + dut.T_PROC_OUTPUT_RISE_NS;
        proc_fall_ns  = proc_open_ns + dut.T_PROC_SENSE_NS + dut.T_PROC_OUTPUT_FALL_NS;
    end

    function automatic real max_ns(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real access_ns(input logic value, input real rise_ns, input real fall_ns);
        if (value === 1'b1)
            return rise_ns;
        if (value === 1'b0)
            return fall_ns;
        return (rise_ns < fall_ns) ? rise_ns : fall_ns;
    endfunction

    // -------------------------------------------------------------------------
    // Random numbers: xorshift32, the same on every simulator
    // -------------------------------------------------------------------------

    logic [31:0] rng = 32'd1;

    function automatic logic [31:0] next_random();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return rng;
    endfunction

    // -------------------------------------------------------------------------
    // Reference array
    // -------------------------------------------------------------------------

    logic [11:0] ref_word [16];                 // each row after every write issued
    realtime     note_open_ns  [16][HISTORY];   // the row's last writes, newest first
    realtime     note_close_ns [16][HISTORY];
    logic [11:0] note_old      [16][HISTORY];
    logic [11:0] note_new      [16][HISTORY];
    int          notes         [16];

    initial
        for (int r = 0; r < 16; r++) begin
            ref_word[r] = 'x;
            notes[r]    = 0;
        end

    // A write issued at its clock edge
    task automatic ref_write(input realtime edge_ns, input int row, input logic [11:0] word);
        for (int h = HISTORY - 1; h > 0; h--) begin
            note_open_ns[row][h]  = note_open_ns[row][h - 1];
            note_close_ns[row][h] = note_close_ns[row][h - 1];
            note_old[row][h]      = note_old[row][h - 1];
            note_new[row][h]      = note_new[row][h - 1];
        end
        note_open_ns[row][0]  = edge_ns + proc_open_ns;
        note_close_ns[row][0] = edge_ns + proc_close_ns;
        note_old[row][0]      = ref_word[row];
        note_new[row][0]      = word;
        if (notes[row] < HISTORY)
            notes[row]++;
        ref_word[row] = word;
    endtask

    // What a datapath read window [open_ns, done_ns] of row returns: the row
    // as of done, X in the bits changed by a write whose window overlaps
    int collisions = 0;
    int x_bits     = 0;

    // Times compared in whole picoseconds, the simulation's grid
    function automatic real on_grid(input realtime t_ns);
        return $floor(t_ns * 1000.0 + 0.5);
    endfunction

    function automatic logic [11:0] ref_read(input int row, input realtime open_ns, input realtime done_ns);
        logic [11:0] word;
        logic        found;
        word  = ref_word[row];
        found = 1'b0;
        for (int h = 0; h < notes[row]; h++)
            if (!found) begin
                if (on_grid(note_open_ns[row][h]) <= on_grid(done_ns)) begin
                    word  = note_new[row][h];
                    found = 1'b1;
                end else
                    word = note_old[row][h];
            end
        for (int h = 0; h < notes[row]; h++)
            if (on_grid(note_open_ns[row][h]) <= on_grid(done_ns)
                && on_grid(note_close_ns[row][h]) >= on_grid(open_ns)) begin
                collisions++;
                for (int b = 0; b < 12; b++)
                    if (note_old[row][h][b] !== note_new[row][h][b]) begin
                        word[b] = 1'bx;
                        x_bits++;
                    end
            end
        return word;
    endfunction

    // -------------------------------------------------------------------------
    // Output monitors
    // -------------------------------------------------------------------------

    realtime     proc_changed_ns [12];
    int          proc_changes    [12];
    logic [11:0] proc_dout_was = 'x;
    realtime     dp_changed_ns   [12];
    int          dp_changes      [12];
    logic [11:0] dp_dout_was = 'x;

    initial
        for (int b = 0; b < 12; b++) begin
            proc_changes[b] = 0;
            dp_changes[b]   = 0;
        end

    always @(proc_dout) begin
        for (int b = 0; b < 12; b++)
            if (proc_dout[b] !== proc_dout_was[b]) begin
                proc_changed_ns[b] = $realtime;
                proc_changes[b]++;
            end
        proc_dout_was = proc_dout;
    end

    always @(dp_dout) begin
        for (int b = 0; b < 12; b++)
            if (dp_dout[b] !== dp_dout_was[b]) begin
                dp_changed_ns[b] = $realtime;
                dp_changes[b]++;
            end
        dp_dout_was = dp_dout;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int errors     = 0;
    int run_errors = 0;

    task automatic error(input string what);
        errors++;
        run_errors++;
        if (errors <= SHOWN_ERRORS)
            $display("ERROR: %0.3f ns: %s", $realtime, what);
    endtask

    // The port's output after a cycle: its value, and each bit changed once
    // at its access time if it differs from the last cycle's, else not at all
    logic [11:0] dp_last  = 'x;
    logic [11:0] proc_last = 'x;
    int          dp_cycles = 0;

    task automatic check_dp(input realtime edge_ns, input int row);
        logic [11:0] want;
        wait_until(edge_ns + max_ns(dp_rise_ns, dp_fall_ns) + 0.001);
        want = ref_read(row, edge_ns + dp_open_ns, edge_ns + dp_done_ns);
        if (dp_dout !== want)
            error($sformatf("dp read of row %0d at %0.3f: %b, wanted %b", row, edge_ns, dp_dout, want));
        for (int b = 0; b < 12; b++)
            if (want[b] !== dp_last[b]) begin
                if (dp_changes[b] != 1)
                    error($sformatf("dp_dout[%0d] changed %0d times in the cycle at %0.3f", b, dp_changes[b], edge_ns));
                else if (dp_changed_ns[b] - edge_ns < access_ns(want[b], dp_rise_ns, dp_fall_ns) - 0.0005
                         || dp_changed_ns[b] - edge_ns > access_ns(want[b], dp_rise_ns, dp_fall_ns) + 0.0005)
                    error($sformatf("dp_dout[%0d] changed %0.4f ns after the edge at %0.3f", b,
                                    dp_changed_ns[b] - edge_ns, edge_ns));
            end else if (dp_changes[b] != 0)
                error($sformatf("dp_dout[%0d] changed in the cycle at %0.3f, its bit did not", b, edge_ns));
        for (int b = 0; b < 12; b++)
            dp_changes[b] = 0;
        dp_last = want;
        dp_cycles++;
    endtask

    task automatic check_proc(input realtime edge_ns, input logic is_read, input logic [11:0] read_word);
        logic [11:0] want;
        wait_until(edge_ns + max_ns(proc_rise_ns, proc_fall_ns) + 0.001);
        want = is_read ? read_word : proc_last;
        if (proc_dout !== want)
            error($sformatf("proc_dout after the %s at %0.3f: %b, wanted %b", is_read ? "read" : "cycle",
                            edge_ns, proc_dout, want));
        for (int b = 0; b < 12; b++)
            if (want[b] !== proc_last[b]) begin
                if (proc_changes[b] != 1)
                    error($sformatf("proc_dout[%0d] changed %0d times in the cycle at %0.3f", b, proc_changes[b], edge_ns));
                else if (proc_changed_ns[b] - edge_ns < access_ns(want[b], proc_rise_ns, proc_fall_ns) - 0.0005
                         || proc_changed_ns[b] - edge_ns > access_ns(want[b], proc_rise_ns, proc_fall_ns) + 0.0005)
                    error($sformatf("proc_dout[%0d] changed %0.4f ns after the edge at %0.3f", b,
                                    proc_changed_ns[b] - edge_ns, edge_ns));
            end else if (proc_changes[b] != 0)
                error($sformatf("proc_dout[%0d] changed in the cycle at %0.3f without a read of it", b, edge_ns));
        for (int b = 0; b < 12; b++)
            proc_changes[b] = 0;
        proc_last = want;
    endtask

    // -------------------------------------------------------------------------
    // Drivers
    // -------------------------------------------------------------------------

    task automatic wait_until(input realtime t_ns);
        if (t_ns > $realtime)
            #(t_ns - $realtime);
    endtask

    logic [3:0] dp_rows [MAX_DP_CYCLES];  // the datapath addresses of the run

    // Processor cycles from start_ns; the first `fills` write every row in turn
    task automatic drive_proc(input realtime start_ns, input int cycles, input realtime dp_start_ns,
                              input real dp_period_ns, input int dp_count, input int fills);
        logic [31:0] r;
        logic        en, we;
        logic [3:0]  addr;
        logic [11:0] din;
        realtime     edge_ns;
        int          nearest;
        for (int n = 0; n < cycles; n++) begin
            wait_until(start_ns + n * PROC_PERIOD_NS - PROC_PERIOD_NS / 2.0);
            r    = next_random();
            en   = (r % 100) >= 10;               // 10% idle
            we   = ((r >> 8) % 100) < 55;         // of the rest, 55% writes
            addr = next_random();
            din  = next_random();
            nearest = $rtoi((start_ns + n * PROC_PERIOD_NS - dp_start_ns) / dp_period_ns + 0.5);
            if (((r >> 16) % 100) < 40 && nearest >= 0 && nearest < dp_count)
                addr = dp_rows[nearest];          // the nearest datapath read's row
            if (n < fills) begin
                en   = 1'b1;
                we   = 1'b1;
                addr = n;
            end
            proc_en   = en;
            proc_we   = we;
            proc_addr = addr;
            proc_din  = din;
            wait_until(start_ns + n * PROC_PERIOD_NS);
            proc_clk = 1'b1;
            edge_ns  = $realtime;
            if (en && we)
                ref_write(edge_ns, addr, din);
            fork
                check_proc(edge_ns, en && !we, ref_word[addr]);
            join_none
            wait_until(start_ns + n * PROC_PERIOD_NS + PROC_PERIOD_NS / 2.0);
            proc_clk = 1'b0;
        end
    endtask

    task automatic drive_dp(input realtime start_ns, input real period_ns, input int count);
        realtime edge_ns;
        for (int m = 0; m < count; m++) begin
            wait_until(start_ns + m * period_ns - period_ns / 2.0);
            dp_addr = dp_rows[m];
            wait_until(start_ns + m * period_ns);
            dp_clk  = 1'b1;
            edge_ns = $realtime;
            fork
                check_dp(edge_ns, dp_rows[m]);
            join_none
            wait_until(start_ns + m * period_ns + period_ns / 2.0);
            dp_clk = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    real run_phase_ns  [RUNS];   // first datapath edge after the run's first processor edge
    real run_period_ns [RUNS];   // datapath period
    string run_name    [RUNS];

    initial begin
        int      total, per_run, seed, dp_count, dp_before, coll_before, x_before;
        realtime start_ns;
        real     phase;

        if (!$value$plusargs("cycles=%d", total))
            total = 100000;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        per_run = total / RUNS;
        #0;  // the windows above are set

        run_period_ns[0] = 10.0;   run_phase_ns[0] = 0.0;    run_name[0] = "same edge";
        run_period_ns[1] = 10.0;   run_phase_ns[1] = 0.7;    run_name[1] = "dp 0.7 ns after";
        run_period_ns[2] = 10.0;   run_phase_ns[2] = proc_close_ns - dp_open_ns;
        run_name[2] = "read opens as the write closes";
        run_period_ns[3] = 10.0;   run_phase_ns[3] = proc_open_ns - dp_done_ns - 0.001;
        run_name[3] = "done 1 ps before the write opens";
        run_period_ns[4] = 10.0;   run_phase_ns[4] = -0.6;   run_name[4] = "dp 0.6 ns before";
        run_period_ns[5] = 10.0;   run_phase_ns[5] = proc_close_ns - dp_open_ns - 0.001;
        run_name[5] = "read opens 1 ps before the write closes";
        run_period_ns[6] = 10.0;   run_phase_ns[6] = proc_close_ns - dp_open_ns + 0.001;
        run_name[6] = "read opens 1 ps after the write closes";
        run_period_ns[7] = 10.0;   run_phase_ns[7] = proc_open_ns - dp_done_ns;
        run_name[7] = "done as the write opens";
        run_period_ns[8] = 10.013; run_phase_ns[8] = 0.0;    run_name[8] = "dp period 10.013 ns";
        run_period_ns[9] = 9.989;  run_phase_ns[9] = 0.0;    run_name[9] = "dp period 9.989 ns";

        start_ns = 20.0;
        for (int k = 0; k < RUNS; k++) begin
            rng = 32'h9e3779b9 ^ (seed * 32'h85ebca6b) ^ (k * 32'hc2b2ae35);
            if (rng == 0)
                rng = 1;
            phase = run_phase_ns[k];
            while (phase < 0.0)
                phase += run_period_ns[k];
            dp_count = $rtoi((per_run * PROC_PERIOD_NS - phase) / run_period_ns[k]);
            if (dp_count > MAX_DP_CYCLES)
                $fatal(1, "too many datapath cycles in a run: %0d", dp_count);
            for (int m = 0; m < dp_count; m++)
                dp_rows[m] = next_random();
            dp_before   = dp_cycles;
            coll_before = collisions;
            x_before    = x_bits;
            run_errors  = 0;
            fork
                drive_proc(start_ns, per_run, start_ns + phase, run_period_ns[k], dp_count, (k == 0) ? 16 : 0);
                drive_dp(start_ns + phase, run_period_ns[k], dp_count);
            join
            wait_until($realtime + 10.0);  // the last checks
            $display("run %0d (%s): dp phase %0.3f ns, dp period %0.3f ns, %0d processor cycles, %0d datapath cycles, %0d collisions, %0d X bits, %0d errors",
                     k, run_name[k], phase, run_period_ns[k], per_run, dp_cycles - dp_before,
                     collisions - coll_before, x_bits - x_before, run_errors);
            start_ns = PROC_PERIOD_NS * ($floor($realtime / PROC_PERIOD_NS) + 2.0);
        end

        $display("dp_cycles = %0d", dp_cycles);
        $display("collisions = %0d", collisions);
        $display("x_bits = %0d", x_bits);
        $display("cycles = %0d", per_run * RUNS);
        $display("errors = %0d", errors);
        $finish(0);
    end

endmodule

`default_nettype wire
