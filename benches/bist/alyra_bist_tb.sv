// =============================================================================
// alyra_bist_tb.sv    self-test controller on the timed model
// =============================================================================

`timescale 1ns/1ps
`include "alyra_params.svh"

module alyra_bist_tb;

    localparam real PERIOD_NS    = 10.0;
    localparam real LAUNCH_NS    = `KIT_CLOCK_TO_OUTPUT_NS;
    localparam int  CYCLE_LIMIT  = 400;
    localparam int  HOLD_CYCLES  = 5;

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        done;
    logic        fail;
    logic        mem_en;
    logic        mem_we;
    logic [3:0]  mem_addr;
    logic [11:0] mem_din;
    logic [11:0] proc_dout;
    logic [11:0] dp_dout;

    // The controller's outputs reach the macro one kit register's clock to
    // output after the edge, so the model's hold check sees what silicon would.
    wire         proc_en;
    wire         proc_we;
    wire [3:0]   proc_addr;
    wire [11:0]  proc_din;

    assign #(LAUNCH_NS) proc_en   = mem_en;
    assign #(LAUNCH_NS) proc_we   = mem_we;
    assign #(LAUNCH_NS) proc_addr = mem_addr;
    assign #(LAUNCH_NS) proc_din  = mem_din;

    alyra_bist bist (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .done     (done),
        .fail     (fail),
        .mem_en   (mem_en),
        .mem_we   (mem_we),
        .mem_addr (mem_addr),
        .mem_din  (mem_din),
        .mem_dout (proc_dout)
    );

    alyra #(`ALYRA_PARAMS) dut (
        .proc_clk  (clk),
        .proc_en   (proc_en),
        .proc_we   (proc_we),
        .proc_addr (proc_addr),
        .proc_din  (proc_din),
        .proc_dout (proc_dout),
        .dp_clk    (1'b0),
        .dp_addr   (4'd0),
        .dp_dout   (dp_dout)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Array faults
    // -------------------------------------------------------------------------
    // Every row is watched, and the enabled fault acts on the array as soon as
    // a row changes. The last known value of each bit is kept, so a write
    // that passes through X still counts as a transition.

    localparam int NONE       = 0;
    localparam int STUCK      = 1;
    localparam int TRANSITION = 2;
    localparam int COUPLING   = 3;
    localparam int INVERSION  = 4;
    localparam int ALIAS      = 5;

    int          fault_kind      = NONE;
    int          fault_row       = 0;
    int          fault_bit       = 0;
    logic        fault_value     = 1'b0;
    int          aggressor_row   = 0;
    logic        aggressor_rises = 1'b1;
    logic [11:0] last_known [0:15];

    task automatic on_change(input int row);
        logic [11:0] word;
        logic        previous;
        logic        present;
        word     = dut.mem[row];
        previous = last_known[row][fault_bit];
        present  = word[fault_bit];

        case (fault_kind)
            STUCK:
                if (row == fault_row && present !== fault_value)
                    dut.mem[row][fault_bit] = fault_value;
            TRANSITION:
                if (row == fault_row && previous === ~fault_value && present === fault_value)
                    dut.mem[row][fault_bit] = ~fault_value;
            COUPLING:
                if (row == aggressor_row && previous === ~aggressor_rises && present === aggressor_rises)
                    dut.mem[fault_row][fault_bit] = fault_value;
            INVERSION:
                if (row == aggressor_row && previous === ~aggressor_rises && present === aggressor_rises)
                    dut.mem[fault_row][fault_bit] = ~dut.mem[fault_row][fault_bit];
            ALIAS:
                if (row == aggressor_row)
                    dut.mem[fault_row] = word;
            default: ;
        endcase

        word = dut.mem[row];
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (word[bit_index] === 1'b0 || word[bit_index] === 1'b1)
                last_known[row][bit_index] = word[bit_index];
    endtask

    for (genvar row = 0; row < 16; row++) begin : watch
        always @(dut.mem[row]) on_change(row);
    end

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;

    function automatic int unknown_bits();
        logic [19:0] outputs;
        outputs      = {done, fail, mem_en, mem_we, mem_addr, mem_din};
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits++;
    endfunction

    function automatic logic at_reset_state();
        at_reset_state = done === 1'b0 && fail === 1'b0 && mem_en === 1'b0 && mem_we === 1'b0;
    endfunction

    // Sampled mid-cycle, from the first reset to the end.
    logic checking = 1'b0;

    always @(negedge clk)
        if (checking)
            unknown_outputs += unknown_bits();

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic launch_after_edge();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    // Reset is asserted asynchronously between edges, and released like any
    // register output.
    task automatic reset(input string name);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #(PERIOD_NS / 20);
        unknown_outputs += unknown_bits();
        checking = 1'b1;
        $display("reset case=%s idle=%0d unknown=%0d", name, at_reset_state(), unknown_bits());
        repeat (2) launch_after_edge();
        rst_n = 1'b1;
        repeat (2) launch_after_edge();
    endtask

    // One March C- run. cycles counts the edges from the one that samples
    // start to the first with done high.
    task automatic run(input string name);
        int cycles;
        int first_fail;
        int held;
        logic final_fail;
        launch_after_edge();
        start = 1'b1;
        launch_after_edge();
        start = 1'b0;

        cycles     = -1;
        first_fail = -1;
        for (int edge_count = 0; edge_count <= CYCLE_LIMIT && cycles < 0; edge_count++) begin
            @(negedge clk);
            if (done === 1'b1)
                cycles = edge_count;
            else if (fail !== 1'b0 && first_fail < 0)
                first_fail = edge_count;
        end

        final_fail = fail;
        held       = 1;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (done !== 1'b1 || fail !== final_fail)
                held = 0;
        end
        $display("run case=%s cycles=%0d fail=%b first_fail=%0d held=%0d", name, cycles, final_fail, first_fail, held);
    endtask

    task automatic inject(input int kind, input int row, input int bit_index, input logic value,
                          input int aggressor = 0, input logic rises = 1'b1);
        fault_kind      = kind;
        fault_row       = row;
        fault_bit       = bit_index;
        fault_value     = value;
        aggressor_row   = aggressor;
        aggressor_rises = rises;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // A fault case runs once with the fault and once more without it, so the
    // next start must clear fail.

    string name;

    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            $display("error: no +case=NAME given");
            $fatal(1);
        end
        reset(name);

        if (name == "good") begin
            run(name);
            run(name);
        end else if (name == "reset_mid_run") begin
            launch_after_edge();
            start = 1'b1;
            launch_after_edge();
            start = 1'b0;
            repeat (60) @(posedge clk);
            reset(name);
            run(name);
        end
        // fault, row, bit, value, aggressor row, aggressor rises
        else if (name == "stuck_at_0")                  inject(STUCK,      6,  9,  1'b0);
        else if (name == "stuck_at_1")                  inject(STUCK,      13, 2,  1'b1);
        else if (name == "transition_rise")             inject(TRANSITION, 0,  11, 1'b1);
        else if (name == "transition_fall")             inject(TRANSITION, 15, 0,  1'b0);
        else if (name == "coupling_rise_sets_above")    inject(COUPLING,   9,  4,  1'b1, 3,  1'b1);
        else if (name == "coupling_rise_sets_below")    inject(COUPLING,   4,  4,  1'b1, 12, 1'b1);
        else if (name == "coupling_fall_clears_above")  inject(COUPLING,   14, 7,  1'b0, 2,  1'b0);
        else if (name == "coupling_fall_clears_below")  inject(COUPLING,   5,  7,  1'b0, 12, 1'b0);
        else if (name == "coupling_rise_inverts")       inject(INVERSION,  2,  8,  1'b0, 8,  1'b1);
        else if (name == "row_alias")                   inject(ALIAS,      11, 0,  1'b0, 10, 1'b0);
        else begin
            $display("error: unknown case %s", name);
            $fatal(1);
        end

        if (fault_kind != NONE) begin
            run(name);
            inject(NONE, 0, 0, 1'b0);
            run(name);
        end

        $display("end case=%s unknown_outputs=%0d", name, unknown_outputs);
        $finish;
    end

endmodule
