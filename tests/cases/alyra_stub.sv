// =============================================================================
// alyra_stub.sv    fixed-delay stand-in for testing the model testbench
// =============================================================================

`timescale 1ns/1ps

module alyra #(
    parameter real VDD_V               = 1.2,
    parameter real T_DP_CLOCK_NS       = 0.3,
    parameter real T_DP_DECODE_NS      = 0.5,
    parameter real T_DP_REPLICA_NS     = 0.8,
    parameter real T_DP_OUTPUT_RISE_NS = 0.3,
    parameter real T_DP_OUTPUT_FALL_NS = 0.4,
    parameter real E_PROC_WRITE_PJ     = 2.0,
    parameter real E_PROC_READ_PJ      = 1.0,
    parameter real E_PROC_IDLE_PJ      = 0.5,
    parameter real E_DP_READ_PJ        = 1.5,
    parameter real I_LEAK_NA           = 192.0,
    parameter real I_LEAK_ARRAY_NA     = 96.0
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

    localparam real DONE_NS = T_DP_CLOCK_NS + T_DP_DECODE_NS + T_DP_REPLICA_NS;

    logic [11:0] mem [0:15];
    real         energy_pj = 0.0;

    initial begin
        proc_dout = 'x;
        dp_dout   = 'x;
    end

    always @(posedge proc_clk) begin
        energy_pj += !proc_en ? E_PROC_IDLE_PJ : proc_we ? E_PROC_WRITE_PJ : E_PROC_READ_PJ;
        if (proc_en && proc_we)
            mem[proc_addr] = proc_din;
        else if (proc_en)
            proc_dout <= #1 mem[proc_addr];
    end

    always @(posedge dp_clk) begin
        logic [11:0] word;
        energy_pj += E_DP_READ_PJ;
        word = mem[dp_addr];
        for (int index = 0; index < 12; index++)
            dp_dout[index] <= #(DONE_NS + (word[index] ? T_DP_OUTPUT_RISE_NS : T_DP_OUTPUT_FALL_NS)) word[index];
    end

    function automatic real supply_power_mw(input real elapsed_ns);
        return energy_pj / elapsed_ns + I_LEAK_NA * VDD_V * 1.0e-6;
    endfunction

    function automatic real leakage_per_bit_na();
        return I_LEAK_ARRAY_NA / 192;
    endfunction

    function automatic real standby_per_bit_na();
        return I_LEAK_NA / 192;
    endfunction

endmodule
