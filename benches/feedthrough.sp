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
* Solver by range, chosen from runs at every corner. KLU finds the operating
* point at 2 MHz. At 200 kHz the default solver is four times faster, and 1 pS
* on every node lets it find the operating point at slow_cold.
if period < 1e-6
  option klu
else
  option rshunt=1e12
end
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
