* ============================================================================
* fixture.sp   Clocks, bias, reset and load around the core
* ============================================================================
* Shared by the whole-filter decks. The deck supplies node vdd and the signal
* source node src, and sets .param reset_cycles.

.include $ROOT/netlist/biquad_a.sp
.include $ROOT/netlist/biquad_b.sp
.include $ROOT/netlist/biquad_c.sp
.include $ROOT/netlist/postfilter.sp
.include $ROOT/netlist/vcm_filter.sp
.include $ROOT/netlist/eskbq6_core.sp

.param period  = {1/fclk}
.param edge    = 2n
.param lowrange = {fclk < 1e6 ? 1 : 0}

* ----------------------------------------------------------------------------
* Core supply and bias reference
* ----------------------------------------------------------------------------

vddl  vddl 0 {vddl}
ibias vdd ibias 10u

* ----------------------------------------------------------------------------
* Clock, range and reset at vddl levels
* ----------------------------------------------------------------------------
* Each line is driven through 200 Ohm with 2 ns edges, as from a core-supply
* buffer. clear_n is low for the first reset_cycles periods.

vclk   clk_src   0 pulse(0 {vddl} {period/4} {edge} {edge} {period/2-edge} {period})
vclear clear_src 0 pwl(0 0 {reset_cycles*period} 0 {reset_cycles*period+edge} {vddl})
vqtrb  qtrb_src  0 {(1-lowrange)*vddl}
rclk   clk_src   fclk      200
rclear clear_src clear_n   200
rqtrb  qtrb_src  quarter_b 200

* ----------------------------------------------------------------------------
* Filter, source impedance and load
* ----------------------------------------------------------------------------

rsrc src in 1k
xdut vdd 0 vddl in out vcm ibias fclk quarter_b clear_n eskbq6_core
cload out 0 2p
