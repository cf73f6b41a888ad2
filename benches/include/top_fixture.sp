* ============================================================================
* top_fixture.sp   Master clock, range, reset and load around the IP
* ============================================================================
* The deck supplies node vdd and the signal source node src, and sets
* .param reset_cycles, range_cycles and range_return (the filter-clock
* periods at which range_hi toggles and toggles back, beyond the run where
* the range stays).

.include $ROOT/netlist/biquad_a.sp
.include $ROOT/netlist/biquad_b.sp
.include $ROOT/netlist/biquad_c.sp
.include $ROOT/netlist/postfilter.sp
.include $ROOT/netlist/vcm_filter.sp
.include $ROOT/netlist/eskbq6_core.sp
.include $ROOT/netlist/eskbq6.sp
.include $ROOT/build/netlist/stdcell_buffers.spice

.param period   = {1/fclk}
.param edge     = 2n
.param master   = 2e6
.param lowrange = {fclk < 1e6 ? 1 : 0}

* ----------------------------------------------------------------------------
* Core supply and bias reference
* ----------------------------------------------------------------------------

vddl  vddl 0 {vddl}
ibias vdd ibias 10u

* ----------------------------------------------------------------------------
* Master clock
* ----------------------------------------------------------------------------
* A digital oscillator keeps the 2 MHz edges exact and costs the analog
* solver a few points a cycle, where a pulse source costs about fifteen.

vosc   osc_ctl 0 0
aclock osc_ctl clk master_clock
.model master_clock d_osc cntl_array=[-1 1] freq_array=[{master} {master}]

* ----------------------------------------------------------------------------
* Range and reset at vddl levels
* ----------------------------------------------------------------------------

vrange range_src 0 pwl(0 {(1-lowrange)*vddl} {range_cycles*period} {(1-lowrange)*vddl}
+                      {range_cycles*period+edge} {lowrange*vddl}
+                      {range_return*period} {lowrange*vddl}
+                      {range_return*period+edge} {(1-lowrange)*vddl})
vrst   rst_src   0 pwl(0 0 {reset_cycles*period} 0 {reset_cycles*period+edge} {vddl})
ainput [range_src rst_src] [range_hi rst_n] vddl_input
.model vddl_input adc_bridge in_low={vddl/2} in_high={vddl/2}

* ----------------------------------------------------------------------------
* Filter, source impedance and load
* ----------------------------------------------------------------------------

rsrc src in 1k
xdut vdd 0 vddl in out vcm ibias clk range_hi rst_n settled eskbq6
cload out 0 2p
