* eskbq6 response bench
* ============================================================================
* response.sp   Gain at fc/2, fc and 2fc, and supply current
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param reset_cycles = 5
.param range_cycles = 1e6
.param range_return = 2e6
.param tone = 0.15

vdd vdd 0 {vdd}

* Three tones about mid-supply, 0.45 V peak together, from one source. With
* three sources in series the default solver lost the 200 kHz operating
* point at tt on commit 3975a37 (NaN through gmin and source stepping), and
* KLU at 200 kHz stopped the logic's co-simulation with time reversals.
bsig src 0 v = {vdd/2} + {tone}*(sin(2*pi*{fclk/200}*time) + sin(2*pi*{fclk/100}*time)
+              + sin(2*pi*{fclk/50}*time))

.save v(in) v(out) i(vdd)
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
let time_stop = 250*period
tran $&time_step $&time_stop
* one whole period of the fc/2 tone
let settled = 50*period
let record_end = 250*period
meas tran idd_a avg i(vdd) from=$&settled to=$&record_end
let idd_ma = -idd_a*1000
echo "idd_ma = $&idd_ma"
let steps_per_cycle = length(time)/250
echo "steps_per_cycle = $&steps_per_cycle"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata response.dat v(in) v(out)
.endc
.end
