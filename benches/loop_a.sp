* eskbq6 loop bench, biquad A
* ============================================================================
* loop_a.sp   Loop gain of biquad A's opamps in three held states
* ============================================================================

.include $ROOT/benches/loop.sp

xvcm    vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt vcm_buf vcm 0 vcm_filter
rin     in vcm 1k

* ----------------------------------------------------------------------------
* Biquad A, probed
* ----------------------------------------------------------------------------

xs1a vdd 0 in s1_a vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_a
xs2a vdd 0 in s2_a vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_a
xs3a vdd 0 in s3_a vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_a

* ----------------------------------------------------------------------------
* Biquad B in the same state as the load
* ----------------------------------------------------------------------------
* Its opamps stay in so that its summing nodes are held as in the filter. Its
* own output is left open.

xload1 vdd 0 s1_a s1_b vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_b
xload2 vdd 0 s2_a s2_b vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_b
xload3 vdd 0 s3_a s3_b vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_b

$NODESET

$ANALYSIS

.end
