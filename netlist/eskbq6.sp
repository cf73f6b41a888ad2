* ============================================================================
* eskbq6.sp   Filter IP: analog core and range-control logic
* ============================================================================

.subckt eskbq6 vdd vss vddl in out vcm ibias clk range_hi rst_n settled

* ----------------------------------------------------------------------------
* Range-control logic in Icarus
* ----------------------------------------------------------------------------
* clk, rst_n, range_hi and settled are event nodes. The logic is compiled
* with the leaf netlists (make netlists).

alogic [clk rst_n range_hi] [fclk_d fclk_b_d quarter_d quarter_b_d clear_n_d settled] range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output buffers of the logic
* ----------------------------------------------------------------------------
* d_cosim holds every output at zero through the operating point and until
* its first event. The core's fclk_b, quarter and reset are therefore taken
* through inverters from fclk, quarter_b and clear_n, which the event-driven
* operating point does evaluate, so the core starts as the logic's reset
* state has it: clock low, quarter bias and the integrators in reset. The
* logic's own fclk_b and quarter outputs are the same functions and are left
* unused here. The bridges swing to the parameter vddl, not to the vddl port,
* so the bench must hold that port at .param vddl.

ainvclk fclk_d      fclk_b_i   logic_inverter
ainvqtr quarter_b_d quarter_i  logic_inverter
ainvrst clear_n_d   reset_i    logic_inverter
.model logic_inverter d_inverter rise_delay=10p fall_delay=10p

abuffer [fclk_d fclk_b_i quarter_i quarter_b_d reset_i]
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
