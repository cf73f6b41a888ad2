# ============================================================================
# range_ctrl.sdc   Clocks and exceptions of range_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Master clock and derate
# ----------------------------------------------------------------------------

create_clock -name clk -period 500 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Divided clock
# ----------------------------------------------------------------------------
# The slow switch flip-flops fall on clk_div. The clock is placed on the
# inverter that clk_div drives into their clock pins, because a generated
# clock on the divider's own output stops the clock-tree builder.

set divider_gate {}
foreach load [get_pins -of_objects [get_nets clk_div] -filter "direction == input"] {
    set gate [get_cells -of_objects $load]
    if {[string match "*inv*" [get_property $gate ref_name]]} {
        set divider_gate $gate
    }
}
if {$divider_gate eq {}} {
    error "range_ctrl.sdc: no inverter on clk_div"
}
create_generated_clock -name clk_div -source [get_ports clk] -divide_by 10 -invert \
    [get_pins -of_objects $divider_gate -filter "direction == output"]

# ----------------------------------------------------------------------------
# Asynchronous inputs and analog outputs
# ----------------------------------------------------------------------------
# range_hi and rst_n enter through their own two-flip-flop synchronisers.

set_false_path -from [get_ports {range_hi rst_n}]
set_load 0.01 [all_outputs]
