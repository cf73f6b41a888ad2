* eskbq6 feedthrough bench
* ============================================================================
* feedthrough.sp   Clock tone at the output, input at mid-supply
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param reset_cycles = 5
.param range_cycles = 1e6
.param range_return = 2e6

vdd  vdd 0 {vdd}
vsig src 0 {vdd/2}

.save v(in) v(out)

.csparam period = {period}

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which nearly doubles the steps a cycle, so
* the analog truncation tolerance is kept at its default.
set xtrtol=7
let time_step = period/64
* At 200 kHz the step stays at or below 40 ns, because a 78 ns step led into
* NaN at a clock edge at slow_cold (the 2 MHz limit is 7.8 ns).
if time_step > 40e-9
  let time_step = 40e-9
end
* KLU in both ranges. At 200 kHz the default solver with 1 pS on every node
* lost the operating point at tt on commit 3975a37 (NaN through gmin and
* source stepping), while KLU found it at every corner in model_check's tone
* deck and took fewer seconds a cycle there (3.3 to 3.8 s against 4.0 s).
option klu
* 75 cycles read the clock tone within 1.4% of a 200-cycle record in both
* ranges.
let time_stop = 75*period
tran $&time_step $&time_stop
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata feedthrough.dat v(in) v(out)
.endc
.end
