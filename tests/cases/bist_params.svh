// =============================================================================
// bist_params.svh    model parameters for direct self-test bench runs
// =============================================================================
// Timing figures are plausible for tt, 1.2 V and 27 C and come from no run.
// Setup and hold are the datasheet's worst over its five corners, as the model
// bench writes them, so the controller's launch meets the same hold.
`define ALYRA_PARAMS \
    .VDD_V(1.2), \
    .T_DP_CLOCK_NS(0.40), .T_DP_DECODE_NS(0.55), .T_DP_REPLICA_NS(0.85), \
    .T_DP_OUTPUT_RISE_NS(0.30), .T_DP_OUTPUT_FALL_NS(0.27), \
    .T_PROC_CLOCK_NS(0.39), .T_PROC_DECODE_NS(0.57), .T_PROC_WINDOW_NS(1.67), \
    .T_PROC_SENSE_NS(0.65), .T_PROC_OUTPUT_RISE_NS(0.32), .T_PROC_OUTPUT_FALL_NS(0.28), \
    .SETUP_PROC_ADDR_NS(0.027), .HOLD_PROC_ADDR_NS(0.168), \
    .SETUP_PROC_DIN_NS(0.010), .HOLD_PROC_DIN_NS(0.194), \
    .SETUP_PROC_WE_NS(0.422), .HOLD_PROC_WE_NS(0.141), \
    .SETUP_DP_ADDR_NS(0.022), .HOLD_DP_ADDR_NS(0.185), \
    .E_PROC_WRITE_PJ(1.7), .E_PROC_READ_PJ(1.4), .E_PROC_IDLE_PJ(0.3), .E_DP_READ_PJ(1.6), \
    .I_LEAK_NA(170.0), .I_LEAK_ARRAY_NA(46.0)
