// Parameters of the model's own tests: made up, plausible for tt, 1.2 V,
// 27 C, and all distinct, so that a parameter used in another's place shows.
// Figures to the picosecond; the hand-computed figures in
// tests/model/alyra_model_tb.sv follow from these.
`define ALYRA_PARAMS \
    .VDD_V(1.2), \
    .T_DP_CLOCK_NS(0.412), .T_DP_DECODE_NS(0.537), .T_DP_REPLICA_NS(0.861), \
    .T_DP_OUTPUT_RISE_NS(0.298), .T_DP_OUTPUT_FALL_NS(0.263), \
    .T_PROC_CLOCK_NS(0.389), .T_PROC_DECODE_NS(0.574), .T_PROC_WINDOW_NS(1.712), \
    .T_PROC_SENSE_NS(0.646), .T_PROC_OUTPUT_RISE_NS(0.317), .T_PROC_OUTPUT_FALL_NS(0.281), \
    .SETUP_PROC_ADDR_NS(-0.021), .HOLD_PROC_ADDR_NS(0.133), \
    .SETUP_PROC_DIN_NS(0.091), .HOLD_PROC_DIN_NS(0.037), \
    .SETUP_PROC_WE_NS(0.262), .HOLD_PROC_WE_NS(0.148), \
    .SETUP_DP_ADDR_NS(0.054), .HOLD_DP_ADDR_NS(0.094), \
    .E_PROC_WRITE_PJ(1.73), .E_PROC_READ_PJ(1.41), .E_PROC_IDLE_PJ(0.27), .E_DP_READ_PJ(1.56), \
    .I_LEAK_NA(172.8), .I_LEAK_ARRAY_NA(46.08)
