* eskbq6 startup bench
* ============================================================================
* startup.sp   Output error from vcm after the supply ramp
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param ramp = 10u
.param reset_cycles = {ramp/period + 5}
.param range_cycles = 1e6
.param range_return = 2e6

* supply ramp with reset held, input tied to the IP's own vcm
vdd  vdd 0 pwl(0 0 {ramp} {vdd})
vsrc src vcm 0

.save v(out) v(vcm) v(xdut.xcore.p1) v(xdut.xcore.rst)
.csparam period = {period}
.csparam ramp = {ramp}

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
* KLU at 2 MHz as in the response bench: with the logic in the run the
* default solver stopped on a NaN at fast_hot when the integrators were
* released.
if period < 1e-6
  option klu
else
  option rshunt=1e12
end
* Only the last twelve periods are kept, which hold the read and the check
* of clock and reset that python/startup.py makes.
let time_stop = ramp + 201*period
let keep_from = ramp + 189*period
tran $&time_step $&time_stop $&keep_from
let window_start = ramp + 199*period
let window_stop = ramp + 200*period
meas tran out_avg avg v(out) from=$&window_start to=$&window_stop
meas tran vcm_avg avg v(vcm) from=$&window_start to=$&window_stop
let out_error_mv = abs(out_avg - vcm_avg)*1000
echo "out_error_mv = $&out_error_mv"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(out) v(xdut.xcore.p1) v(xdut.xcore.rst)
.endc
.end
