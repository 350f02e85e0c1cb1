# =============================================================================
# report.tcl    routed controller's slack, DRC and antennas
# =============================================================================
# Run by openroad in the run folder with RESULTS_DIR, REPORTS_DIR, BIST_SDC,
# SLOW_LIB_FILES and FAST_LIB_FILES set. alyra.bist_flow reads what it prints.

read_db $::env(RESULTS_DIR)/6_final.odb

# -----------------------------------------------------------------------------
# Corners and parasitics
# -----------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]

puts "value clk_period $clk_period"
puts "value macro_setup_ns $macro_setup_ns"
puts "value macro_hold_ns $macro_hold_ns"

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
# Each table gives the worst slack of every path group, the derates applied.

check_setup -verbose
foreach corner {slow fast} {
    puts "== all setup $corner"
    report_checks -path_delay max -corner $corner -format slack_only -digits 4
    puts "== all hold $corner"
    report_checks -path_delay min -corner $corner -format slack_only -digits 4
    puts "== outputs setup $corner"
    report_checks -path_delay max -corner $corner -to [all_outputs] -format slack_only -digits 4
    puts "== outputs hold $corner"
    report_checks -path_delay min -corner $corner -to [all_outputs] -format slack_only -digits 4
}
puts "== end"

# -----------------------------------------------------------------------------
# Routing and antenna violations
# -----------------------------------------------------------------------------

drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
puts "value antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"
