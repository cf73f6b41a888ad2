* eskbq6 thd bench
* ============================================================================
* thd.sp   Distortion for 1 Vpp at fclk/500
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param reset_cycles = 5
.param range_cycles = 1e6
.param range_return = 2e6

vdd  vdd 0 {vdd}
vsig src 0 sin({vdd/2} 0.5 {fclk/500})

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
* 550 cycles: the fit starts 25 cycles in, and 525 cycles are 1.05 periods
* of the tone. On the 600-cycle record of the CI run on commit b1bd0a4 its
* first 550 cycles read -76.00 dBc against -77.37 over all 600 (design
* notes section 4.3).
let time_stop = 550*period
tran $&time_step $&time_stop
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.dat v(in) v(out)
.endc
.end
