* eskbq6 loop bench, followers
* ============================================================================
* loop_followers.sp   Loop gain of the vcm and post-filter followers
* ============================================================================

.include $ROOT/benches/loop.sp

xbuf_vcm vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt  vcm_buf vcm 0 vcm_filter

* ----------------------------------------------------------------------------
* Post-filter follower, driven by the cascade held in p2
* ----------------------------------------------------------------------------
* The three biquads and the vcm follower are the seven opamps that share vbn
* in the filter. The vcm follower's margin depends on that load (1.8 deg less
* with three opamps on vbn than with nineteen, fast_hot quarter bias), so the
* deck gives it the filter's.

rin     in vcm 1k
xdrivea vdd 0 in   s2_a vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_a
xdriveb vdd 0 s2_a s2_b vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_b
xdrivec vdd 0 s2_b s2_c vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_c

xsk     s2_c pf_mid pf_out 0 sk_network
xbuf_pf vdd 0 pf_mid pf_out vbn_pf probed_follower
cload   pf_out 0 2p

$NODESET

$ANALYSIS

.end
