* eskbq6 loop bench, followers
* ============================================================================
* loop_followers.sp   Loop gain of the vcm and post-filter followers
* ============================================================================

.include $ROOT/benches/loop.sp

xbuf_vcm vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt  vcm_buf vcm 0 vcm_filter

* ----------------------------------------------------------------------------
* Post-filter follower, driven by biquad C held in p2
* ----------------------------------------------------------------------------
* Biquad C's input comes from vcm through 1 kOhm in place of biquad B's
* output. C1 blocks it at DC, so biquad C's output level is that of the p2
* copy in the filter's loop decks.

rin     in vcm 1k
xdrive  vdd 0 in s2_c vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_c

xsk     s2_c pf_mid pf_out 0 sk_network
xbuf_pf vdd 0 pf_mid pf_out vbn_pf probed_follower
cload   pf_out 0 2p

$NODESET

$ANALYSIS

.end
