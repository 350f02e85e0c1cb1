// =============================================================================
// alyra_bist.sv    March C- self-test of the processor port
// =============================================================================

module alyra_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic        mem_en,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [11:0] mem_din,
    input  logic [11:0] mem_dout
);

    // -------------------------------------------------------------------------
    // March elements
    // -------------------------------------------------------------------------

    localparam logic [2:0] WRITE_ZERO = 3'd0;  // any order (w0)
    localparam logic [2:0] UP_R0_W1   = 3'd1;  // up (r0, w1)
    localparam logic [2:0] UP_R1_W0   = 3'd2;  // up (r1, w0)
    localparam logic [2:0] DOWN_R0_W1 = 3'd3;  // down (r0, w1)
    localparam logic [2:0] DOWN_R1_W0 = 3'd4;  // down (r1, w0)
    localparam logic [2:0] READ_ZERO  = 3'd5;  // any order (r0)
    localparam logic [2:0] DRAIN      = 3'd6;  // last read in the macro
    localparam logic [2:0] CHECK      = 3'd7;  // last read compared

    function automatic logic descending(input logic [2:0] step);
        descending = step == DOWN_R0_W1 || step == DOWN_R1_W0;
    endfunction

    logic       running;
    logic [2:0] element;
    logic [3:0] address;
    logic       write_half;

    // -------------------------------------------------------------------------
    // Operation of the current step
    // -------------------------------------------------------------------------

    logic       paired;
    logic       down;
    logic       step_read;
    logic       step_write;
    logic       read_value;
    logic       write_value;
    logic       address_done;
    logic       last_address;
    logic [3:0] next_address;
    logic [2:0] next_element;
    logic [3:0] first_address;

    always_comb begin
        paired       = element >= UP_R0_W1 && element <= DOWN_R1_W0;
        down         = descending(element);
        step_read    = (paired && !write_half) || element == READ_ZERO;
        step_write   = (paired && write_half) || element == WRITE_ZERO;
        read_value   = element == UP_R1_W0 || element == DOWN_R1_W0;
        write_value  = element == UP_R0_W1 || element == DOWN_R0_W1;
        address_done = !(paired && !write_half);

        last_address  = down ? address == 4'd0 : address == 4'd15;
        next_address  = down ? address - 4'd1 : address + 4'd1;
        next_element  = element + 3'd1;
        first_address = descending(next_element) ? 4'd15 : 4'd0;
    end

    // -------------------------------------------------------------------------
    // Sequencer and processor port
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            element    <= WRITE_ZERO;
            address    <= 4'd0;
            write_half <= 1'b0;
            mem_en     <= 1'b0;
            mem_we     <= 1'b0;
            mem_addr   <= 4'd0;
            mem_din    <= 12'd0;
        end else if (!running) begin
            mem_en     <= 1'b0;
            mem_we     <= 1'b0;
            running    <= start;
            element    <= WRITE_ZERO;
            address    <= 4'd0;
            write_half <= 1'b0;
        end else begin
            mem_en     <= step_read || step_write;
            mem_we     <= step_write;
            mem_addr   <= address;
            mem_din    <= {12{write_value}};
            write_half <= paired && !write_half;

            if (element == CHECK) begin
                running <= 1'b0;
            end else if (element >= DRAIN || (address_done && last_address)) begin
                element <= next_element;
                address <= first_address;
            end else if (address_done) begin
                address <= next_address;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Read check
    // -------------------------------------------------------------------------
    // A read leaves the controller at one edge, is taken by the macro at the
    // next and compared at the one after, so two stages follow each read.
    // fail is written as an expression, not an if, so that an unknown read
    // word leaves fail unknown in simulation instead of passing.

    logic issued_read;
    logic issued_value;
    logic taken_read;
    logic taken_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issued_read  <= 1'b0;
            issued_value <= 1'b0;
            taken_read   <= 1'b0;
            taken_value  <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (!running) begin
            issued_read <= 1'b0;
            taken_read  <= 1'b0;
            if (start) begin
                done <= 1'b0;
                fail <= 1'b0;
            end
        end else begin
            issued_read  <= step_read;
            issued_value <= read_value;
            taken_read   <= issued_read;
            taken_value  <= issued_value;
            fail         <= fail | (taken_read & |(mem_dout ^ {12{taken_value}}));
            done         <= element == CHECK;
        end
    end

endmodule
