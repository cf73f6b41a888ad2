# ============================================================================
# range_ctrl.sdc   Clocks and exceptions of range_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Master clock and derate
# ----------------------------------------------------------------------------

# Every register runs on clk, the slow clock-switch pair on its falling edge
# with an enable, so there is no generated clock.
create_clock -name clk -period 500 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Asynchronous inputs and analog outputs
# ----------------------------------------------------------------------------
# range_hi and rst_n enter through their own two-flip-flop synchronisers.

set_false_path -from [get_ports {range_hi rst_n}]
set_load 0.01 [all_outputs]
