// =============================================================================
// model_tb.sv    ALYRA model on a cycle list
// =============================================================================

`timescale 1ns/1ps
`include "alyra_params.svh"

module model_tb;

    localparam int MAX_CYCLES = 1024;

    // cycle words: proc_en, proc_we, proc_addr[3:0], proc_din[11:0], dp_addr[3:0]
    logic [21:0] words [0:MAX_CYCLES-1];
    int          count;
    real         first_edge, period, power_from, power_to;
    bit          power;

    logic        proc_clk = 0, proc_en = 0, proc_we = 0, dp_clk = 0;
    logic [3:0]  proc_addr = 0, dp_addr = 0;
    logic [11:0] proc_din = 0;
    wire  [11:0] proc_dout, dp_dout;

    alyra #(`ALYRA_PARAMS) dut (
        .proc_clk(proc_clk), .proc_en(proc_en), .proc_we(proc_we), .proc_addr(proc_addr),
        .proc_din(proc_din), .proc_dout(proc_dout),
        .dp_clk(dp_clk), .dp_addr(dp_addr), .dp_dout(dp_dout)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Inputs change half a period before the edge that samples them, as in
    // the transistor benches' sources, and hold cycle 0's values from time 0.
    task automatic apply(input int index);
        {proc_en, proc_we, proc_addr, proc_din, dp_addr} = words[index];
    endtask

    task automatic clocks();
        #(first_edge);
        for (int index = 0; index < count; index++) begin
            {proc_clk, dp_clk} = 2'b11;
            #(period / 2);
            {proc_clk, dp_clk} = 2'b00;
            if (index + 1 < count)
                apply(index + 1);
            #(period / 2);
        end
    endtask

    // supply_power_mw averages all energy since time 0, so the energy before
    // the window is taken off.
    task automatic measure_power();
        real opening;
        #(power_from);
        opening = dut.energy_pj;
        #(power_to - power_from);
        $display("figure supply_power_mw %.6e", dut.supply_power_mw(power_to - power_from) - opening / (power_to - power_from));
        $display("figure leakage_per_bit_na %.6e", dut.leakage_per_bit_na());
        $display("figure standby_per_bit_na %.6e", dut.standby_per_bit_na());
    endtask

    initial begin
        string file;
        if (!$value$plusargs("cycles=%s", file) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("first_edge=%f", first_edge) || !$value$plusargs("period=%f", period)) begin
            $display("model_tb: needs +cycles, +count, +first_edge and +period");
            $fatal(1);
        end
        if (count < 1 || count > MAX_CYCLES) begin
            $display("model_tb: %0d cycles, not 1 to %0d", count, MAX_CYCLES);
            $fatal(1);
        end
        power = $value$plusargs("power_from=%f", power_from) && $value$plusargs("power_to=%f", power_to);
        $readmemh(file, words, 0, count - 1);
        apply(0);
        fork
            clocks();
            if (power)
                measure_power();
        join
        #1;
        $display("finished");
        $finish(0);
    end

    // -------------------------------------------------------------------------
    // dp_dout changes, against the latest dp_clk edge
    // -------------------------------------------------------------------------
    int          cycle = -1;
    real         edge_time = 0;
    logic [11:0] previous = 'x;

    always @(posedge dp_clk) begin
        cycle = cycle + 1;
        edge_time = $realtime;
    end

    always @(dp_dout) begin
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (dp_dout[bit_index] !== previous[bit_index])
                $display("change %0d %0d %.4f %b", cycle, bit_index, $realtime - edge_time, dp_dout[bit_index]);
        previous = dp_dout;
    end

endmodule
