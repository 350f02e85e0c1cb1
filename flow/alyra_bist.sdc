# =============================================================================
# alyra_bist.sdc    self-test controller on the processor port clock
# =============================================================================

current_design alyra_bist

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------
# Setup and hold are the datasheet's worst over its five corners (proc_we
# setup, proc_din hold), and done and fail are held to them as well. start
# and rst_n come from registers on the same clock and may take a fifth of the
# period.

set clk_period           10.0
set macro_setup_ns       0.422
set macro_hold_ns        0.194
set start_launch_max_ns  2.0
set output_load_pf       0.010

# The macro's proc_clk to proc_dout, the sum of the model bench's processor
# stages at ss (late, a falling bit) and at ff (early, a rising bit)
set dout_launch_max_ns   3.346
set dout_launch_min_ns   1.180

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Budgets count from the registers' mean clock arrival, because the macro's
# proc_clk is a sink of the same tree.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set controller_outputs [get_ports {done fail mem_en mem_we mem_addr[*] mem_din[*]}]
set_load $output_load_pf $controller_outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {start rst_n mem_dout[*]}]

set_input_delay  {*}$outside -max $dout_launch_max_ns [get_ports {mem_dout[*]}]
set_input_delay  {*}$outside -min $dout_launch_min_ns [get_ports {mem_dout[*]}]
set_input_delay  {*}$outside -max $start_launch_max_ns [get_ports {start rst_n}]
set_input_delay  {*}$outside -min 0.0 [get_ports {start rst_n}]
set_output_delay {*}$outside -max $macro_setup_ns $controller_outputs
set_output_delay {*}$outside -min [expr {-$macro_hold_ns}] $controller_outputs
