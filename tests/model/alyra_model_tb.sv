// =============================================================================
// alyra_model_tb.sv    self-checking unit tests of the timed model
// =============================================================================
//
// Compiled with -I tests/cases, whose alyra_params.svh holds made-up, distinct
// figures. Timing checks use the parameters through the instance, as sums of
// stages written out here; the energy check uses figures computed by hand
// from tests/cases/alyra_params.svh. Every failed check prints a line that
// starts with ERROR, and the last line is the summary
//     alyra_model_tb: N checks, M errors

`timescale 1ns/1ps
`default_nettype none
`include "alyra_params.svh"

module alyra_model_tb;

    localparam real PS = 0.001;    // one picosecond, the tolerance of a time check
    localparam real NEAR = 0.003;  // how far inside or outside a window an input changes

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
    // Checks
    // -------------------------------------------------------------------------

    int checks = 0;
    int errors = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            errors++;
            $display("ERROR: %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_word(input logic [11:0] got, input logic [11:0] want, input string what);
        check(got === want, $sformatf("%s: %b, wanted %b", what, got, want));
    endtask

    task automatic check_time(input realtime got, input realtime want, input string what);
        check(got > want - PS && got < want + PS, $sformatf("%s at %0.4f ns, wanted %0.4f ns", what, got, want));
    endtask

    // -------------------------------------------------------------------------
    // Output monitors: each bit's last change and its number of changes
    // -------------------------------------------------------------------------

    realtime     proc_changed_ns [12];
    int          proc_changes    [12];
    logic [11:0] proc_dout_was = 'x;
    realtime     dp_changed_ns   [12];
    int          dp_changes      [12];
    logic [11:0] dp_dout_was = 'x;

    initial
        for (int b = 0; b < 12; b++) begin
            proc_changed_ns[b] = -1.0;
            proc_changes[b]    = 0;
            dp_changed_ns[b]   = -1.0;
            dp_changes[b]      = 0;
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

    function automatic int proc_changes_total();
        int n = 0;
        for (int b = 0; b < 12; b++)
            n += proc_changes[b];
        return n;
    endfunction

    function automatic int dp_changes_total();
        int n = 0;
        for (int b = 0; b < 12; b++)
            n += dp_changes[b];
        return n;
    endfunction

    task automatic clear_counts();
        for (int b = 0; b < 12; b++) begin
            proc_changes[b] = 0;
            dp_changes[b]   = 0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Stage sums, written out from the parameters
    // -------------------------------------------------------------------------

    real dp_rise_ns, dp_fall_ns, proc_rise_ns, proc_fall_ns;
    real dp_open_ns, dp_done_ns, proc_open_ns, proc_close_ns;

    initial begin
        dp_rise_ns    = dut.T_DP_CLOCK_NS + dut.T_DP_DECODE_NS + dut.T_DP_REPLICA_NS + dut.T_DP_OUTPUT_RISE_NS;
        dp_fall_ns    = dut.T_DP_CLOCK_NS + dut.T_DP_DECODE_NS + dut.T_DP_REPLICA_NS + dut.T_DP_OUTPUT_FALL_NS;
        proc_rise_ns  = dut.T_PROC_CLOCK_NS + dut.T_PROC_DECODE_NS + dut.T_PROC_SENSE_NS + dut.T_PROC_OUTPUT_RISE_NS;
        proc_fall_ns  = dut.T_PROC_CLOCK_NS + dut.T_PROC_DECODE_NS + dut.T_PROC_SENSE_NS + dut.T_PROC_OUTPUT_FALL_NS;
        dp_open_ns    = dut.T_DP_CLOCK_NS + dut.T_DP_DECODE_NS;
        dp_done_ns    = dp_open_ns + dut.T_DP_REPLICA_NS;
        proc_open_ns  = dut.T_PROC_CLOCK_NS + dut.T_PROC_DECODE_NS;
        proc_close_ns = proc_open_ns + dut.T_PROC_WINDOW_NS;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic wait_until(input realtime t_ns);
        if (t_ns > $realtime)
            #(t_ns - $realtime);
    endtask

    // The next free edge time: at least 10 ns after every output has settled
    function automatic realtime next_edge();
        return 10.0 * ($floor($realtime / 10.0) + 2.0);
    endfunction

    // One processor cycle with its edge at edge_ns: inputs 4 ns before, the
    // clock high for 5 ns. Returns at the falling edge.
    task automatic proc_op(input realtime edge_ns, input logic en, input logic we, input logic [3:0] addr,
                           input logic [11:0] din);
        wait_until(edge_ns - 4.0);
        proc_en   = en;
        proc_we   = we;
        proc_addr = addr;
        proc_din  = din;
        wait_until(edge_ns);
        proc_clk = 1'b1;
        wait_until(edge_ns + 5.0);
        proc_clk = 1'b0;
    endtask

    task automatic dp_op(input realtime edge_ns, input logic [3:0] addr);
        wait_until(edge_ns - 4.0);
        dp_addr = addr;
        wait_until(edge_ns);
        dp_clk = 1'b1;
        wait_until(edge_ns + 5.0);
        dp_clk = 1'b0;
    endtask

    task automatic write(input logic [3:0] addr, input logic [11:0] din);
        proc_op(next_edge(), 1'b1, 1'b1, addr, din);
    endtask

    task automatic read(input logic [3:0] addr);
        proc_op(next_edge(), 1'b1, 1'b0, addr, 12'h000);
    endtask

    task automatic idle();
        proc_op(next_edge(), 1'b0, 1'b0, 4'd0, 12'h000);
    endtask

    // Every row to a known word: row r holds fill_word(r)
    function automatic logic [11:0] fill_word(input int row);
        return 12'h111 * (row % 15) ^ (12'h801 << (row % 3));
    endfunction

    task automatic fill();
        for (int row = 0; row < 16; row++)
            write(row, fill_word(row));
    endtask

    // The rows hold fill_word except `row`, which holds `word`
    task automatic check_rows(input int row, input logic [11:0] word, input string what);
        for (int r = 0; r < 16; r++)
            check_word(dut.mem[r], (r == row) ? word : fill_word(r), $sformatf("%s: row %0d", what, r));
    endtask

    task automatic check_all_rows_x(input string what);
        for (int r = 0; r < 16; r++)
            check_word(dut.mem[r], 12'hxxx, $sformatf("%s: row %0d", what, r));
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------

    // Energy and power of a known sequence from time 0:
    // 3 writes x 1.73 + 2 reads x 1.41 + 4 idle edges x 0.27 + 9 datapath reads x 1.56
    //   = 5.19 + 2.82 + 1.08 + 14.04 = 23.13 pJ;
    // over 100 ns: 23.13 / 100 + 172.8 nA x 1.2 V = 0.2313 + 0.00020736 = 0.23150736 mW;
    // leakage per bit 46.08 / 192 = 0.24 nA; standby per bit 172.8 / 192 = 0.9 nA.
    task automatic test_energy();
        fork
            begin
                proc_op(10.0, 1'b1, 1'b1, 4'd1, 12'h123);
                proc_op(20.0, 1'b1, 1'b1, 4'd2, 12'h456);
                proc_op(30.0, 1'b1, 1'b1, 4'd3, 12'h789);
                proc_op(40.0, 1'b1, 1'b0, 4'd1, 12'h000);
                proc_op(50.0, 1'b1, 1'b0, 4'd2, 12'h000);
                proc_op(60.0, 1'b0, 1'b0, 4'd1, 12'h000);
                proc_op(70.0, 1'b0, 1'b1, 4'd2, 12'hfff);
                proc_op(80.0, 1'b0, 1'b0, 4'd3, 12'h000);
                proc_op(90.0, 1'b0, 1'b1, 4'd4, 12'h000);
            end
            for (int k = 0; k < 9; k++)
                dp_op(5.0 + 10.0 * k, k);
        join
        wait_until(100.0);
        check(dut.energy_pj > 23.13 - 1e-9 && dut.energy_pj < 23.13 + 1e-9,
              $sformatf("energy %0.6f pJ, wanted 23.13 pJ", dut.energy_pj));
        check(dut.supply_power_mw(100.0) > 0.23150736 - 1e-12 && dut.supply_power_mw(100.0) < 0.23150736 + 1e-12,
              $sformatf("supply power %0.9f mW, wanted 0.23150736 mW", dut.supply_power_mw(100.0)));
        check(dut.leakage_per_bit_na() > 0.24 - 1e-12 && dut.leakage_per_bit_na() < 0.24 + 1e-12,
              $sformatf("leakage per bit %0.6f nA, wanted 0.24 nA", dut.leakage_per_bit_na()));
        check(dut.standby_per_bit_na() > 0.9 - 1e-12 && dut.standby_per_bit_na() < 0.9 + 1e-12,
              $sformatf("standby per bit %0.6f nA, wanted 0.9 nA", dut.standby_per_bit_na()));
        $display("energy_pj = %0.6f", dut.energy_pj);
        $display("supply_power_mw = %0.9f", dut.supply_power_mw(100.0));
        // A cycle with proc_we unknown counts as the larger of a write and a read
        begin : unknown_we
            real energy_before;
            energy_before = dut.energy_pj;
            proc_op(next_edge(), 1'b1, 1'bx, 4'd0, 12'h000);
            check(dut.energy_pj - energy_before > 1.73 - 1e-9 && dut.energy_pj - energy_before < 1.73 + 1e-9,
                  $sformatf("energy of an unknown proc_we cycle %0.6f pJ, wanted 1.73 pJ", dut.energy_pj - energy_before));
        end
    endtask

    // Write, then read on both ports: each bit at its own access time
    task automatic test_access();
        logic [11:0] first, second, rising, falling;
        realtime edge_ns;
        first   = 12'h0f3;
        second  = 12'ha5c;
        rising  = second & ~first;
        falling = first & ~second;
        fill();
        write(1, first);
        write(2, second);
        check_word(dut.mem[1], first, "row 1 written");
        check_word(dut.mem[2], second, "row 2 written");

        // Processor
        read(1);
        check_word(proc_dout, first, "processor read of row 1");
        edge_ns = next_edge();
        clear_counts();
        proc_op(edge_ns, 1'b1, 1'b0, 4'd2, 12'h000);
        check_word(proc_dout, second, "processor read of row 2");
        for (int b = 0; b < 12; b++)
            if (rising[b]) begin
                check(proc_changes[b] == 1, $sformatf("proc_dout[%0d] rose %0d times", b, proc_changes[b]));
                check_time(proc_changed_ns[b] - edge_ns, proc_rise_ns, $sformatf("proc_dout[%0d] rise", b));
            end else if (falling[b]) begin
                check(proc_changes[b] == 1, $sformatf("proc_dout[%0d] fell %0d times", b, proc_changes[b]));
                check_time(proc_changed_ns[b] - edge_ns, proc_fall_ns, $sformatf("proc_dout[%0d] fall", b));
            end else
                check(proc_changes[b] == 0, $sformatf("proc_dout[%0d] changed, its bit did not", b));
        $display("measured proc_access_rise_ns = %0.4f", proc_changed_ns[2] - edge_ns);
        $display("measured proc_access_fall_ns = %0.4f", proc_changed_ns[0] - edge_ns);

        // Datapath
        dp_op(next_edge(), 4'd1);
        check_word(dp_dout, first, "datapath read of row 1");
        edge_ns = next_edge();
        clear_counts();
        dp_op(edge_ns, 4'd2);
        check_word(dp_dout, second, "datapath read of row 2");
        for (int b = 0; b < 12; b++)
            if (rising[b]) begin
                check(dp_changes[b] == 1, $sformatf("dp_dout[%0d] rose %0d times", b, dp_changes[b]));
                check_time(dp_changed_ns[b] - edge_ns, dp_rise_ns, $sformatf("dp_dout[%0d] rise", b));
            end else if (falling[b]) begin
                check(dp_changes[b] == 1, $sformatf("dp_dout[%0d] fell %0d times", b, dp_changes[b]));
                check_time(dp_changed_ns[b] - edge_ns, dp_fall_ns, $sformatf("dp_dout[%0d] fall", b));
            end else
                check(dp_changes[b] == 0, $sformatf("dp_dout[%0d] changed, its bit did not", b));
        $display("measured dp_access_rise_ns = %0.4f", dp_changed_ns[2] - edge_ns);
        $display("measured dp_access_fall_ns = %0.4f", dp_changed_ns[0] - edge_ns);
    endtask

    // proc_dout holds across writes, idle cycles and datapath reads
    task automatic test_proc_hold();
        read(2);
        check_word(proc_dout, 12'ha5c, "processor read before the hold");
        clear_counts();
        write(2, 12'h3e1);                                   // the row just read
        write(9, 12'h7b2);
        idle();
        proc_op(next_edge(), 1'b0, 1'b1, 4'd2, 12'hfff);     // proc_we high but proc_en low
        dp_op(next_edge(), 4'd2);
        idle();
        write(2, 12'h0c4);
        check(proc_changes_total() == 0, $sformatf("proc_dout changed %0d times without a read", proc_changes_total()));
        check_word(proc_dout, 12'ha5c, "proc_dout held");
        check_word(dut.mem[2], 12'h0c4, "row 2 after the writes");
        check_word(dut.mem[9], 12'h7b2, "row 9 after the writes");
        read(2);
        check_word(proc_dout, 12'h0c4, "processor read after the hold");
    endtask

    // dp_dout: each bit changes at most once a cycle, at its access time
    task automatic test_dp_once();
        logic [11:0] want, was;
        realtime edge_ns;
        int row;
        fill();
        dp_op(next_edge(), 4'd0);
        was = fill_word(0);
        for (int k = 0; k < 12; k++) begin
            row = (k * 7 + 3) % 16;
            if (k == 5)
                row = (4 * 7 + 3) % 16;  // the same row twice: no change
            want = fill_word(row);
            edge_ns = next_edge();
            clear_counts();
            dp_op(edge_ns, row);
            check_word(dp_dout, want, $sformatf("datapath read %0d of row %0d", k, row));
            for (int b = 0; b < 12; b++) begin
                check(dp_changes[b] == (want[b] !== was[b]),
                      $sformatf("dp_dout[%0d] changed %0d times in cycle %0d", b, dp_changes[b], k));
                if (want[b] !== was[b])
                    check_time(dp_changed_ns[b] - edge_ns, want[b] ? dp_rise_ns : dp_fall_ns,
                               $sformatf("dp_dout[%0d] in cycle %0d", b, k));
            end
            was = want;
        end
        // Back to back at 10 ns: one change per bit and cycle
        clear_counts();
        edge_ns = next_edge();
        fork
            for (int k = 0; k < 6; k++)
                dp_op(edge_ns + 10.0 * k, (k % 2) ? 4'd5 : 4'd10);
        join
        for (int b = 0; b < 12; b++)
            check(dp_changes[b] <= 6, $sformatf("dp_dout[%0d] changed %0d times in 6 cycles", b, dp_changes[b]));
        check_word(dp_dout, fill_word(5), "last of six back to back datapath reads");
    endtask

    // A processor write of row 5 with its edge at proc_ns and a datapath read
    // of read_row at dp_ns; returns what the read gave, then reads row 5 again.
    task automatic collide(input realtime proc_ns, input realtime dp_ns, input int read_row,
                           output logic [11:0] got, output logic [11:0] next);
        fork
            proc_op(proc_ns, 1'b1, 1'b1, 4'd5, 12'h35a);
            dp_op(dp_ns, read_row);
        join
        wait_until((proc_ns > dp_ns ? proc_ns : dp_ns) + 5.0);
        got = dp_dout;
        dp_op(next_edge(), 4'd5);
        next = dp_dout;
    endtask

    task automatic test_collision();
        logic [11:0] old_word, new_word, changed, blurred, got, next;
        realtime t;
        real   offset_ns   [10];
        bit    overlap     [10];
        bit    write_first [10];
        string name        [10];
        old_word = 12'h3c6;
        new_word = 12'h35a;
        changed  = old_word ^ new_word;
        for (int b = 0; b < 12; b++)
            blurred[b] = changed[b] ? 1'bx : old_word[b];

        // The cases: the dp edge's offset from the proc edge, whether the
        // windows overlap (proc [open, close] and dp [open, done], each from
        // its edge), and whether the write opens before the read window
        offset_ns[0] = 0.0;                                 overlap[0] = 1; write_first[0] = 0;
        name[0] = "same edge: the write opens inside the read window";
        offset_ns[1] = 1.0;                                 overlap[1] = 1; write_first[1] = 1;
        name[1] = "the write window open when the read window opens";
        offset_ns[2] = proc_close_ns - dp_open_ns - NEAR;   overlap[2] = 1; write_first[2] = 1;
        name[2] = "the read window opens just before the write window closes";
        offset_ns[3] = proc_close_ns - dp_open_ns + NEAR;   overlap[3] = 0; write_first[3] = 1;
        name[3] = "the read window opens just after the write window closes";
        offset_ns[4] = proc_open_ns - dp_done_ns + NEAR;    overlap[4] = 1; write_first[4] = 0;
        name[4] = "done just after the write window opens";
        offset_ns[5] = proc_open_ns - dp_done_ns - NEAR;    overlap[5] = 0; write_first[5] = 0;
        name[5] = "done just before the write window opens";
        offset_ns[6] = 5.0;                                 overlap[6] = 0; write_first[6] = 1;
        name[6] = "windows apart, the read after";
        offset_ns[7] = -5.0;                                overlap[7] = 0; write_first[7] = 0;
        name[7] = "windows apart, the read before";
        offset_ns[8] = proc_close_ns - dp_open_ns;          overlap[8] = 1; write_first[8] = 1;
        name[8] = "the read window opens as the write window closes (ends included)";
        offset_ns[9] = proc_open_ns - dp_done_ns;           overlap[9] = 1; write_first[9] = 0;
        name[9] = "done as the write window opens (ends included)";

        for (int c = 0; c < 10; c++) begin
            fill();
            write(5, old_word);
            t = next_edge() + 10.0;
            collide(t, t + offset_ns[c], 5, got, next);
            if (overlap[c])
                check_word(got, blurred, $sformatf("collision, %s", name[c]));
            else
                check_word(got, write_first[c] ? new_word : old_word, $sformatf("no collision, %s", name[c]));
            check_word(next, new_word, $sformatf("next read after: %s", name[c]));
            check_rows(5, new_word, $sformatf("array after: %s", name[c]));
            // The same timing on another row reads cleanly
            write(5, old_word);
            t = next_edge() + 10.0;
            collide(t, t + offset_ns[c], 6, got, next);
            check_word(got, fill_word(6), $sformatf("another row: %s", name[c]));
        end
        read(5);
        check_word(proc_dout, new_word, "processor read of the written word");
    endtask

    // -------------------------------------------------------------------------
    // Setup and hold: each input just inside and just outside its window
    // -------------------------------------------------------------------------

    // A processor cycle at edge_ns whose inputs go from (en, we, addr, din) to
    // (en2, we2, addr2, din2) at edge_ns + change_ns.
    task automatic proc_change(input realtime edge_ns, input real change_ns,
                               input logic en, input logic we, input logic [3:0] addr, input logic [11:0] din,
                               input logic en2, input logic we2, input logic [3:0] addr2, input logic [11:0] din2);
        fork
            proc_op(edge_ns, en, we, addr, din);
            begin
                wait_until(edge_ns + change_ns);
                proc_en   = en2;
                proc_we   = we2;
                proc_addr = addr2;
                proc_din  = din2;
            end
        join
    endtask

    task automatic test_setup_hold();
        real s, h;
        logic [11:0] held;

        // proc_din: a change of bits 3:0 turns only those bits of the word to X
        s = dut.SETUP_PROC_DIN_NS;
        h = dut.HOLD_PROC_DIN_NS;
        fill();
        proc_change(next_edge(), -s - NEAR, 1, 1, 6, 12'haaa, 1, 1, 6, 12'haa5);
        check_rows(6, 12'haa5, "proc_din setup just met");
        fill();
        proc_change(next_edge(), -s + NEAR, 1, 1, 6, 12'haaa, 1, 1, 6, 12'haa5);
        check_rows(6, 12'haax, "proc_din setup just missed");
        fill();
        proc_change(next_edge(), h - NEAR, 1, 1, 6, 12'haaa, 1, 1, 6, 12'haa5);
        check_rows(6, 12'haax, "proc_din hold just missed");
        fill();
        proc_change(next_edge(), h + NEAR, 1, 1, 6, 12'haaa, 1, 1, 6, 12'haa5);
        check_rows(6, 12'haaa, "proc_din hold just met");
        write(6, 12'h5a5);
        check_rows(6, 12'h5a5, "proc_din clean in the next cycle");

        // proc_we: unknown write enable makes the word and proc_dout X
        s = dut.SETUP_PROC_WE_NS;
        h = dut.HOLD_PROC_WE_NS;
        fill();
        read(0);
        held = fill_word(0);
        clear_counts();
        proc_change(next_edge(), -s - NEAR, 1, 0, 7, 12'h3c3, 1, 1, 7, 12'h3c3);
        check_rows(7, 12'h3c3, "proc_we setup just met");
        check(proc_changes_total() == 0, "proc_dout changed on a write whose proc_we setup was met");
        proc_change(next_edge(), -s + NEAR, 1, 0, 7, 12'h3c3, 1, 1, 7, 12'h3c3);
        check_rows(7, 12'hxxx, "proc_we setup just missed");
        check_word(proc_dout, 12'hxxx, "proc_dout after a missed proc_we setup");
        fill();
        read(0);
        clear_counts();
        proc_change(next_edge(), h - NEAR, 1, 1, 7, 12'h3c3, 1, 0, 7, 12'h3c3);
        check_rows(7, 12'hxxx, "proc_we hold just missed");
        check_word(proc_dout, 12'hxxx, "proc_dout after a missed proc_we hold");
        fill();
        read(0);
        clear_counts();
        proc_change(next_edge(), h + NEAR, 1, 1, 7, 12'h3c3, 1, 0, 7, 12'h3c3);
        check_rows(7, 12'h3c3, "proc_we hold just met");
        check(proc_changes_total() == 0, "proc_dout changed on a write whose proc_we hold was met");
        read(7);
        check_word(proc_dout, 12'h3c3, "proc_we clean in the next cycle");

        // proc_addr, setup negative: the window starts after the edge
        s = dut.SETUP_PROC_ADDR_NS;
        h = dut.HOLD_PROC_ADDR_NS;
        check(s < 0.0, "the test parameters give proc_addr a negative setup");
        fill();
        proc_change(next_edge(), -s - NEAR, 1, 1, 2, 12'h6d6, 1, 1, 9, 12'h6d6);
        check_rows(9, 12'h6d6, "proc_addr setup just met (a change after the edge)");
        fill();
        proc_change(next_edge(), -s + NEAR, 1, 1, 2, 12'h6d6, 1, 1, 9, 12'h6d6);
        check_all_rows_x("proc_addr setup just missed: every row");
        fill();
        proc_change(next_edge(), h - NEAR, 1, 1, 9, 12'h6d6, 1, 1, 2, 12'h6d6);
        check_all_rows_x("proc_addr hold just missed: every row");
        fill();
        proc_change(next_edge(), h + NEAR, 1, 1, 9, 12'h6d6, 1, 1, 2, 12'h6d6);
        check_rows(9, 12'h6d6, "proc_addr hold just met");
        read(9);
        check_word(proc_dout, 12'h6d6, "proc_addr clean in the next cycle");
        // A read with a missed address hold: proc_dout X, the array kept
        proc_change(next_edge(), h - NEAR, 1, 0, 9, 12'h000, 1, 0, 3, 12'h000);
        check_word(proc_dout, 12'hxxx, "proc_dout after a read with a missed proc_addr hold");
        check_rows(9, 12'h6d6, "array after a read with a missed proc_addr hold");

        // proc_en: the proc_addr figures
        fill();
        read(0);
        clear_counts();
        proc_change(next_edge(), -s - NEAR, 0, 1, 4, 12'h999, 1, 1, 4, 12'h999);
        check_rows(4, 12'h999, "proc_en setup just met (a change after the edge)");
        fill();
        proc_change(next_edge(), -s + NEAR, 0, 1, 4, 12'h999, 1, 1, 4, 12'h999);
        check_rows(4, 12'hxxx, "proc_en setup just missed on a write");
        fill();
        proc_change(next_edge(), h - NEAR, 1, 1, 4, 12'h999, 0, 1, 4, 12'h999);
        check_rows(4, 12'hxxx, "proc_en hold just missed on a write");
        check(proc_changes_total() == 0, "proc_dout changed on writes with proc_en missing its window");
        fill();
        proc_change(next_edge(), h + NEAR, 1, 1, 4, 12'h999, 0, 1, 4, 12'h999);
        check_rows(4, 12'h999, "proc_en hold just met");
        proc_change(next_edge(), h - NEAR, 1, 0, 4, 12'h000, 0, 0, 4, 12'h000);
        check_word(proc_dout, 12'hxxx, "proc_dout after a read with a missed proc_en hold");
        check_rows(4, 12'h999, "array after a read with a missed proc_en hold");
        read(4);
        check_word(proc_dout, 12'h999, "proc_en clean in the next cycle");

        // dp_addr: dp_dout X for that cycle only
        s = dut.SETUP_DP_ADDR_NS;
        h = dut.HOLD_DP_ADDR_NS;
        fill();
        dp_change(next_edge(), -s - NEAR, 3, 11);
        check_word(dp_dout, fill_word(11), "dp_addr setup just met");
        dp_change(next_edge(), -s + NEAR, 3, 11);
        check_word(dp_dout, 12'hxxx, "dp_addr setup just missed");
        dp_op(next_edge(), 11);
        check_word(dp_dout, fill_word(11), "dp_addr clean in the next cycle");
        dp_change(next_edge(), h - NEAR, 11, 3);
        check_word(dp_dout, 12'hxxx, "dp_addr hold just missed");
        dp_change(next_edge(), h + NEAR, 11, 3);
        check_word(dp_dout, fill_word(11), "dp_addr hold just met");
        check_rows(-1, 12'h000, "array after the dp_addr cases");
    endtask

    task automatic dp_change(input realtime edge_ns, input real change_ns, input logic [3:0] addr,
                             input logic [3:0] addr2);
        fork
            dp_op(edge_ns, addr);
            begin
                wait_until(edge_ns + change_ns);
                dp_addr = addr2;
            end
        join
    endtask

    // -------------------------------------------------------------------------

    initial begin
        test_energy();
        test_access();
        test_proc_hold();
        test_dp_once();
        test_collision();
        test_setup_hold();
        $display("alyra_model_tb: %0d checks, %0d errors", checks, errors);
        $finish(0);
    end

endmodule

`default_nettype wire
