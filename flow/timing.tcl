# ============================================================================
# timing.tcl   Routed range_ctrl timed at one corner
# ============================================================================

read_liberty $::env(CORNER_LIB)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Clocking checks
# ----------------------------------------------------------------------------
# scripts/flow fails unless both markers are printed with nothing between
# them, and unless every register is clocked by clk.

puts "registers [llength [all_registers]]"
puts "clocked_registers [llength [all_registers -clock clk]]"
puts "check_setup begin"
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks
puts "check_setup end"

# ----------------------------------------------------------------------------
# Slack and design rules
# ----------------------------------------------------------------------------


report_clock_properties
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay min_max -format full_clock_expanded
