* ============================================================================
* biquad_c_cell.sp   Drawn biquad C: both opamps and the array
* ============================================================================
* The leaves are the schematics less their wire loads, which the extraction
* replaces. sum1 and sum2 are brought out for the loop bench's DC paths; the
* filter leaves them open.

.subckt biquad_c_cell vdd vss in vcm vbn sum1 sum2 out1 out1_amp out2 out2_amp
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b

xarray vdd vss in out1 sum1 out2 sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ bqc_array_drawn

* integrator 1 on p2, integrator 2 on p1
xamp1  vdd vss vcm sum1 out1_amp vbn opamp_drawn
xamp2  vdd vss vcm sum2 out2_amp vbn opamp_drawn

.ends biquad_c_cell
