* ============================================================================
* eskbq6_core.sp   Analog core of the SC Butterworth filter
* ============================================================================

.subckt eskbq6_core vdd vss vddl in out vcm ibias fclk quarter_b clear_n

* ----------------------------------------------------------------------------
* Bias, clocks and analog ground
* ----------------------------------------------------------------------------

xbias  vdd vss vddl ibias quarter_b vbn vcm_div vbn_pf bias
xclock vdd vss vddl fclk clear_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b clkgen

xvcmbuf vdd vss vcm_div vcm_buf vcm_buf vbn opamp
xvcmflt vcm_buf vcm vss vcm_filter

* ----------------------------------------------------------------------------
* Signal path, lowest Q first
* ----------------------------------------------------------------------------

xbqa  vdd vss in    out_a vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b biquad_a
xbqb  vdd vss out_a out_b vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b biquad_b
xbqc  vdd vss out_b out_c vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b biquad_c
xpost vdd vss out_c out vbn_pf postfilter

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* Phase lines run across all three arrays, about 1 mm each.

cw_p1    p1    vss 60f
cw_p1b   p1_b  vss 60f
cw_p1e   p1e   vss 60f
cw_p1eb  p1e_b vss 60f
cw_p2    p2    vss 60f
cw_p2b   p2_b  vss 60f
cw_p2e   p2e   vss 60f
cw_p2eb  p2e_b vss 60f
cw_rst   rst   vss 60f
cw_rstb  rst_b vss 60f
cw_vcm   vcm   vss 80f
cw_vbn   vbn   vss 80f
cw_outa  out_a vss 20f
cw_outb  out_b vss 20f
cw_outc  out_c vss 20f
cw_in    in    vss 20f

.ends eskbq6_core
