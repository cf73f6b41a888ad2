* eskbq6 loop bench, biquad C
* ============================================================================
* loop_c.sp   Loop gain of the drawn biquad C's opamps in three held states
* ============================================================================

.include $ROOT/benches/loop.sp

xvcm    vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt vcm_buf vcm 0 vcm_filter

* The p2 copy's input branch is closed, so it is driven by biquad B held
* in p2, as in the filter. The other copies' input switches are open, and
* their input comes from vcm through 1 kOhm.
rin     in vcm 1k
xdrive  vdd 0 in s2_in vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_b

* ----------------------------------------------------------------------------
* Biquad C, probed
* ----------------------------------------------------------------------------

xs1c vdd 0 in s1_c vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_c
xs2c vdd 0 s2_in s2_c vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_c
xs3c vdd 0 in s3_c vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_c

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The post-filter with its 2 pF load on the p2 copy, the output wire on the
* others.

xsk    s2_c pf_mid pf_out 0 sk_network
xpf    vdd 0 pf_mid pf_out vbn_pf probed_follower
cload  pf_out 0 2p

cw_s1 s1_c 0 20f
cw_s3 s3_c 0 20f

$NODESET

$ANALYSIS

.end
