* ============================================================================
* eskbq6.sp   Filter IP: analog core and range-control logic
* ============================================================================

.subckt eskbq6 vdd vss vddl in out vcm ibias clk range_hi rst_n settled

* ----------------------------------------------------------------------------
* Range-control logic in Icarus
* ----------------------------------------------------------------------------
* clk, rst_n, range_hi and settled are event nodes. The logic is compiled
* with the leaf netlists (make netlists). d_cosim holds every output low
* until its first input event (the first clk edge), so the operating point
* sees both clock lines and both quarter lines low and reset open.

alogic [clk rst_n range_hi] [fclk_d fclk_b_d quarter_d quarter_b_d reset_d settled] range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output buffers of the logic
* ----------------------------------------------------------------------------
* The bridges swing to the parameter vddl, not to the vddl port, so the
* bench must hold that port at .param vddl.

abuffer [fclk_d fclk_b_d quarter_d quarter_b_d reset_d]
+       [fclk_s fclk_b_s quarter_s quarter_b_s reset_s] logic_buffer
.model logic_buffer dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n

rfclk   fclk_s       fclk       200
rfclkb  fclk_b_s     fclk_b     200
rqtr    quarter_s    quarter    200
rqtrb   quarter_b_s  quarter_b  200
rreset  reset_s      reset      200

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

xcore vdd vss vddl in out vcm ibias fclk fclk_b quarter quarter_b reset eskbq6_core

.ends eskbq6
