* ============================================================================
* biquad_b.sp   SC biquad b of the cascade, Q 0.707
* ============================================================================

.subckt biquad_b vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b

xarray vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqb_array

* integrator 1 on p2, integrator 2 on p1
xamp1  vdd vss vcm sum1 out1 vbn opamp
xamp2  vdd vss vcm sum2 out  vbn opamp

* Output wiring, from the extraction of the drawn biquad C: the first opamp's
* output crosses the second opamp to reach the array (out1_amp 126.7 fF
* against out2_amp 86.4 fF). The opamp's own load is in its schematic and the
* array's in the array schematic.
cwire_out1 out1 vss 40.3f

.ends biquad_b
