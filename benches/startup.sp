* eskbq6 startup bench
* ============================================================================
* startup.sp   Output error from vcm after the supply ramp
* ============================================================================

.include $ROOT/benches/include/fixture.sp
.param ramp = 10u
.param reset_cycles = {ramp/period + 5}

* supply ramp with reset held, input tied to the IP's own vcm
vdd  vdd 0 pwl(0 0 {ramp} {vdd})
vsrc src vcm 0

.save v(out) v(vcm)
.tran {period/16} {ramp + 201*period}
.meas tran out_avg avg v(out) from={ramp + 199*period} to={ramp + 200*period}
.meas tran vcm_avg avg v(vcm) from={ramp + 199*period} to={ramp + 200*period}

.control
set num_threads=1
run
let out_error_mv = abs(out_avg - vcm_avg)*1000
echo "out_error_mv = $&out_error_mv"
.endc
.end
