* opamp_settle  Step response of the integrator loop at full bias
* ============================================================================
* opamp_settle.sp   Slew rate and 0.1 % settling at full bias
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, opamp and charge-transfer loop
* ----------------------------------------------------------------------------
* The input step goes through cin, so the output moves by -step*cin/ci
* (1 V) at the feedback factor of the integrating phase.

.param step = {-1.0*3p/0.95p}

vdd     vdd     0   {vdd}
vddl    vddl    0   {vddl}
vcm     vcm     0   {vdd/2}
vquartb quarter_b 0 {vddl}
ibias   vdd     ibias  10u

xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias
xamp    vdd  0  vcm   inn    out      vbn  opamp

vin     in      vcm  pulse(0 {step} 100n 1n 1n 1u 10u)
cin     in      inn  0.95p
cf      out     inn  3p
cl      out     0    1p
rdc     out     inn  1g

.control
set num_threads=1
tran 0.2n 2.2u

* rising step
let out0   = v(out)[0]
meas tran out_high find v(out) at=1.05u
let level_lo = out0 + 0.2*(out_high - out0)
let level_hi = out0 + 0.8*(out_high - out0)
meas tran t_lo when v(out)=level_lo rise=1
meas tran t_hi when v(out)=level_hi rise=1
let slew_rise = 0.6*(out_high - out0)/(t_hi - t_lo)/1e6
let err_rise = abs(v(out) - out_high)
meas tran t_settle_rise when err_rise=1m cross=last from=100n to=1.1u

* falling step
meas tran out_low find v(out) at=2.15u
meas tran t_hi2 when v(out)=level_hi fall=1
meas tran t_lo2 when v(out)=level_lo fall=1
let slew_fall = 0.6*(out_high - out0)/(t_lo2 - t_hi2)/1e6
let err_fall = abs(v(out) - out_low)
meas tran t_settle_fall when err_fall=1m cross=last from=1.1u to=2.2u

let slew_vus = min(slew_rise, slew_fall)
let settle_rise_ns = (t_settle_rise - 100n)*1e9
let settle_fall_ns = (t_settle_fall - 1.101u)*1e9
let settle_ns = max(settle_rise_ns, settle_fall_ns)
echo "slew_rise_vus = $&slew_rise"
echo "slew_fall_vus = $&slew_fall"
echo "slew_vus = $&slew_vus"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
.endc

.end
