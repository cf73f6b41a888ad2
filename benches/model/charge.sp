model charge: switch charge, offsets in place and phase widths of the core
* ============================================================================
* charge.sp   Switch charge and opamp offsets of one sample
* ============================================================================

* The core runs as in the filter with its input held at vcm through the
* source resistor. Charge and offset come from this one run, because about
* half of each charge spread follows the opamp offset through the plate
* parasitics. The characterisation sets reset_cycles, settle_cycles, cycles
* and reltol.

* With supply_ramp = 1 the supply rises from zero over the first clock period. The
* characterisation reruns a sample so when its operating point fails, as it
* did in one 200 kHz sample at tt.

.include $ROOT/benches/include/fixture.sp

.param supply_ramp = 0
vdd  vdd 0 pwl(0 {vdd*(1 - supply_ramp)} {period} {vdd})
vsrc src vcm 0

.save v(xdut.p1e) v(xdut.p2e) v(xdut.rst) v(vcm) v(in) v(out) v(xdut.xpost.mid)
+ v(xdut.xbqa.sum1) v(xdut.xbqa.sum2) v(xdut.xbqa.out1) v(xdut.out_a)
+ v(xdut.xbqb.sum1) v(xdut.xbqb.sum2) v(xdut.xbqb.out1) v(xdut.out_b)
+ v(xdut.xbqc.sum1) v(xdut.xbqc.sum2) v(xdut.xbqc.out1) v(xdut.out_c)

* KLU in both ranges. At 200 kHz the default solver with the response
* bench's 1 pS shunt read up to 0.28 fC a clock away from KLU, far more
* than the shunt's own 0.008 fC.
.option reltol=$RELTOL
.option klu

.param reset_cycles = $RESET_CYCLES
.param settle_cycles = $SETTLE_CYCLES
.csparam period      = {period}
.csparam unit_farad  = {cap_carea*100 + 40e-18*40}
.csparam record_from = {(reset_cycles + settle_cycles)*period}
.csparam record_to   = {(reset_cycles + settle_cycles + $CYCLES)*period}

.control
set num_threads=1
let time_step = period/256
tran $&time_step $&record_to $&record_from
let steps_per_cycle = length(time)/(record_to - record_from)*period
echo "steps_per_cycle = $&steps_per_cycle"

let unit_ff = v(vcm)*0 + unit_farad*1e15
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata charge.dat unit_ff v(xdut.p1e) v(xdut.p2e) v(xdut.rst) v(vcm) v(in) v(out) v(xdut.xpost.mid) v(xdut.xbqa.sum1) v(xdut.xbqa.sum2) v(xdut.xbqa.out1) v(xdut.out_a) v(xdut.xbqb.sum1) v(xdut.xbqb.sum2) v(xdut.xbqb.out1) v(xdut.out_b) v(xdut.xbqc.sum1) v(xdut.xbqc.sum2) v(xdut.xbqc.out1) v(xdut.out_c)
.endc
.end
