* eskbq6 loop bench, common part
* ============================================================================
* loop.sp   Probes, held biquads, supplies and bias of the loop decks
* ============================================================================

.param lowbias = {quarter}

.include $ROOT/netlist/vcm_filter.sp

* KLU finds the operating point that the default solver gives as NaN, and
* cut the slow_cold run from 2192 s to 357 s with equal margins.
.options klu

* ----------------------------------------------------------------------------
* Probed amplifiers
* ----------------------------------------------------------------------------
* The loop is broken at each opamp output: vt runs from the network side to
* the opamp pin, it injects into the network side. 100 MOhm gives each
* integrator a DC path so its operating point is not railed. Its pole lies
* below 1.4 kHz, four decades under crossover. With 1 GOhm the operating point
* of the held-p2 copies does not converge. A copy whose probe is never excited
* is the plain opamp, because vt is a short and it an open.

.subckt probed_integrator vdd vss vcm sum out vbn
xamp vdd vss vcm sum f vbn opamp
vt   out f 0 ac 0
it   0 out 0 ac 0
rdc  out sum 100meg
.ends

.subckt probed_follower vdd vss inp out vbn
xamp vdd vss inp out f vbn opamp
vt   out f 0 ac 0
it   0 out 0 ac 0
.ends

.subckt loop_a vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xarr vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqa_array
xi1  vdd vss vcm sum1 out1 vbn probed_integrator
xi2  vdd vss vcm sum2 out vbn probed_integrator
.ends

.subckt loop_b vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xarr vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqb_array
xi1  vdd vss vcm sum1 out1 vbn probed_integrator
xi2  vdd vss vcm sum2 out vbn probed_integrator
.ends

* Biquad c is the drawn cell, so its loops are broken at the joints between
* each opamp pin and its array node. vf gives the opamp side a local name f.
.subckt joint_probe out amp sum
vt   out f 0 ac 0
vf   f amp 0
it   0 out 0 ac 0
rdc  out sum 100meg
.ends

.subckt loop_c vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xcell vdd vss in vcm vbn sum1 sum2 out1 amp1 out amp2 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b biquad_c_cell
xi1   out1 amp1 sum1 joint_probe
xi2   out  amp2 sum2 joint_probe
.ends

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vddl  vddl 0 {vddl}
ibias vdd ibias 10u
vqtrb quarter_b 0 {(1-lowbias)*vddl}
xbias vdd 0 vddl ibias quarter_b vbn vcm_div vbn_pf bias

* ----------------------------------------------------------------------------
* Held clock states
* ----------------------------------------------------------------------------
* s1 holds p1, s2 holds p2, s3 holds p1 with the integrator reset closed. The
* phase pins of each copy are tied to hi or 0 in port order p1 p1_b p1e p1e_b
* p2 p2_b p2e p2e_b rst rst_b.

vhi hi 0 {vdd}
