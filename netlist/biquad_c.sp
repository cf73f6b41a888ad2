* ============================================================================
* biquad_c.sp   SC biquad c of the cascade, Q 1.932
* ============================================================================
* The drawn cell holds both opamps and the array. Each opamp output is joined
* to the array node that it drives here, at the cell's pins.

.subckt biquad_c vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b

xcell vdd vss in vcm vbn sum1 sum2 out1 out1 out out p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b biquad_c_cell

.ends biquad_c
