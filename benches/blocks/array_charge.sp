array_charge: switch charge into the summing nodes and switch settling of the biquad arrays
* ============================================================================
* array_charge.sp   Charge injection and settling of the biquad arrays
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* p1 rises half a gap after each period boundary and p2 falls half a gap
* before the next, so the integration windows start and end with no edge.
* p1 and p1e are written as falling pulses so that they are high at t = 0,
* which gives every plate a DC path for the operating point.

.param tclk  = {1/fclk}
.param tedge = 3n
.param tgap  = 10n
.param tlead = 5n
.param thigh = {tclk/2 - tgap - 2*tedge}
.param tlow  = {tclk - thigh - 2*tedge}
.param tfall = {tclk/2 - tgap/2 - tedge}
.param vmid  = {vdd/2}
.param vstep = 0.3

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vss    vss    0  0
Vcm    vcm    0  {vmid}
Vfclk  fsense 0  {fclk}

Vp1    p1     0  pulse({vdd} 0 {tfall} {tedge} {tedge} {tlow} {tclk})
Vp1b   p1_b   0  pulse(0 {vdd} {tfall} {tedge} {tedge} {tlow} {tclk})
Vp1e   p1e    0  pulse({vdd} 0 {tfall-tlead} {tedge} {tedge} {tlow+tlead} {tclk})
Vp1eb  p1e_b  0  pulse(0 {vdd} {tfall-tlead} {tedge} {tedge} {tlow+tlead} {tclk})
Vp2    p2     0  pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {thigh} {tclk})
Vp2b   p2_b   0  pulse({vdd} 0 {tclk/2+tgap/2} {tedge} {tedge} {thigh} {tclk})
Vp2e   p2e    0  pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {thigh-tlead} {tclk})
Vp2eb  p2e_b  0  pulse({vdd} 0 {tclk/2+tgap/2} {tedge} {tedge} {thigh-tlead} {tclk})
Vrst   rst    0  pwl(0 {vdd} {tclk} {vdd} {tclk+tedge} 0)
Vrstb  rst_b  0  pwl(0 0 {tclk} 0 {tclk+tedge} {vdd})

* ----------------------------------------------------------------------------
* Charge injection, every input at vcm
* ----------------------------------------------------------------------------
* The summing nodes are held by their own sources, whose currents are the
* charge that the integrating capacitors would collect.

Vqa1   suma1  0  {vmid}
Vqa2   suma2  0  {vmid}
Vqb1   sumb1  0  {vmid}
Vqb2   sumb2  0  {vmid}
Vqc1   sumc1  0  {vmid}
Vqc2   sumc2  0  {vmid}

Xqa vdd vss vcm vcm suma1 vcm suma2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqa_array
Xqb vdd vss vcm vcm sumb1 vcm sumb2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqb_array
Xqc vdd vss vcm vcm sumc1 vcm sumc2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqc_array

* ----------------------------------------------------------------------------
* Settling, inputs stepped off vcm
* ----------------------------------------------------------------------------
* out1 goes below vcm and out2 above it, so that C2 and C4 both charge
* sum2 the same way and the shared right plate carries its largest load.

Vsin   sin    0  {vmid+vstep}
Vsout1 sout1  0  {vmid-vstep}
Vsout2 sout2  0  {vmid+vstep}
Vts1   sums1  0  {vmid}
Vts2   sums2  0  {vmid}

Xsc vdd vss sin sout1 sums1 sout2 sums2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqc_array

* At reltol 1e-4 the integrated charge drifts by about -0.02 fC per clock,
* which is the size of what is measured, so the tolerance is tightened here.

.option reltol=1e-5
.csparam tclk = {tclk}

.control
set num_threads=1
let time_stop = 8*tclk
tran 0.2n $&time_stop 0 0.2n

let tc     = 1/v(fsense)[0]
let tfrom  = 4*tc
let tto    = 8*tc
let cycles = 4

* ----------------------------------------------------------------------------
* Net charge per clock
* ----------------------------------------------------------------------------

meas tran qa1 integ i(vqa1) from=$&tfrom to=$&tto
meas tran qa2 integ i(vqa2) from=$&tfrom to=$&tto
meas tran qb1 integ i(vqb1) from=$&tfrom to=$&tto
meas tran qb2 integ i(vqb2) from=$&tfrom to=$&tto
meas tran qc1 integ i(vqc1) from=$&tfrom to=$&tto
meas tran qc2 integ i(vqc2) from=$&tfrom to=$&tto

let qnet_a1 = qa1/cycles*1e15
let qnet_a2 = qa2/cycles*1e15
let qnet_b1 = qb1/cycles*1e15
let qnet_b2 = qb2/cycles*1e15
let qnet_c1 = qc1/cycles*1e15
let qnet_c2 = qc2/cycles*1e15

* ----------------------------------------------------------------------------
* Charge left on the right plates of bqc_array
* ----------------------------------------------------------------------------
* Read 9 ns before the end of the phase, which is 1 ns after the early phase
* has opened and before the driven plates are released, and scaled by
* C1 + C3 (2 units) and C2 + C4 (3.10 units).

let tr1 = 6.5*tc - 9n
let tr2 = 7*tc - 9n
meas tran vr1 find v(xqc.right1) at=$&tr1
meas tran vr2 find v(xqc.right2) at=$&tr2
let vm = v(vcm)[0]
let qtrap_1 = (vr1 - vm)*303.2
let qtrap_2 = (vr2 - vm)*470.0

* ----------------------------------------------------------------------------
* Settling time constants
* ----------------------------------------------------------------------------
* Taken from the decay of the transfer current between 6 ns and 12 ns after
* the phase edge, when the gates are fully on.

let tp2 = 5.5*tc + 5n
let tp1 = 6*tc + 5n
let ta2 = tp2 + 6n
let tb2 = tp2 + 12n
let ta1 = tp1 + 6n
let tb1 = tp1 + 12n
meas tran is1a find i(vts1) at=$&ta2
meas tran is1b find i(vts1) at=$&tb2
meas tran is2a find i(vts2) at=$&ta1
meas tran is2b find i(vts2) at=$&tb1

let tau_sum1 = 6/ln(is1a/is1b)
let tau_sum2 = 6/ln(is2a/is2b)
let tau_worst = tau_sum1
if tau_sum2 > tau_sum1
  let tau_worst = tau_sum2
end

echo "qnet_sum1_fc_a = $&qnet_a1"
echo "qnet_sum2_fc_a = $&qnet_a2"
echo "qnet_sum1_fc_b = $&qnet_b1"
echo "qnet_sum2_fc_b = $&qnet_b2"
echo "qnet_sum1_fc_c = $&qnet_c1"
echo "qnet_sum2_fc_c = $&qnet_c2"
echo "qtrap_right1_fc_c = $&qtrap_1"
echo "qtrap_right2_fc_c = $&qtrap_2"
echo "tau_sum1_ns = $&tau_sum1"
echo "tau_sum2_ns = $&tau_sum2"
echo "tau_settle_ns = $&tau_worst"
.endc

.end
