* ============================================================================
* biquad_c.sp   SC biquad c of the cascade, Q 1.932
* ============================================================================

.subckt biquad_c vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b

xarray vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqc_array

* integrator 1 on p2, integrator 2 on p1
xamp1  vdd vss vcm sum1 out1 vbn opamp
xamp2  vdd vss vcm sum2 out  vbn opamp

.ends biquad_c
