* ============================================================================
* eskbq6.sp   Filter IP: analog core and range-control logic
* ============================================================================

.subckt eskbq6 vdd vss vddl in out vcm ibias clk range_hi rst_n settled

* ----------------------------------------------------------------------------
* Range-control logic in Icarus
* ----------------------------------------------------------------------------
* clk, rst_n, range_hi and settled are event nodes; drive the inputs as the
* datasheet's section 2 (Pins) says. The logic is compiled with the leaf
* netlists (make netlists).

alogic [clk rst_n range_hi] [fclk_d quarter_b_d clear_n_d settled] range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output buffers of the logic
* ----------------------------------------------------------------------------
* Each line leaves the logic through a kit buffer on the vddl port and runs
* straight into the core. d_cosim holds its outputs at zero through the
* operating point, which the core takes as clock stopped, quarter bias and
* integrators in reset. The bridges swing to the parameter vddl, not to the
* vddl port, so the bench must hold that port at .param vddl.

abridge [fclk_d quarter_b_d clear_n_d] [fclk_a quarter_b_a clear_n_a] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n

* About 30 fF a line: 20 fF of wire and 8 fF of level-shifter input, so the
* smallest buffer gives edges far below a nanosecond.
xbuffclk  fclk      fclk_a      vddl vss sg13g2_buf_1
xbufqtrb  quarter_b quarter_b_a vddl vss sg13g2_buf_1
xbufclear clear_n   clear_n_a   vddl vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

xcore vdd vss vddl in out vcm ibias fclk quarter_b clear_n eskbq6_core

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* The three lines run about 300 um from the logic to the level shifters.

cw_fclk   fclk      vss 20f
cw_qtrb   quarter_b vss 20f
cw_clear  clear_n   vss 20f

.ends eskbq6
