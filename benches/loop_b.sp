* eskbq6 loop bench, biquad B
* ============================================================================
* loop_b.sp   Loop gain of biquad B's opamps in three held states
* ============================================================================

.include $ROOT/benches/loop.sp

xvcm    vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt vcm_buf vcm 0 vcm_filter

* The p2 copy's input branch is closed, so it is driven by biquad A held
* in p2, as in the filter. The other copies' input switches are open, and
* their input comes from vcm through 1 kOhm.
rin     in vcm 1k
xdrive  vdd 0 in s2_in vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_a

* ----------------------------------------------------------------------------
* Biquad B, probed
* ----------------------------------------------------------------------------

xs1b vdd 0 in s1_b vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_b
xs2b vdd 0 s2_in s2_b vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_b
xs3b vdd 0 in s3_b vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_b

* ----------------------------------------------------------------------------
* Drawn biquad C in the same state as the load
* ----------------------------------------------------------------------------

xload1 vdd 0 s1_b s1_c vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_c
xload2 vdd 0 s2_b s2_c vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_c
xload3 vdd 0 s3_b s3_c vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_c

$NODESET

$ANALYSIS

.end
