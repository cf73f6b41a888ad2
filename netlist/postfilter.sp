* ============================================================================
* postfilter.sp   Unity-gain Sallen-Key post-filter
* ============================================================================

* The follower runs at quarter density in both ranges, because its input
* follows the whole output swing and needs the lower VGS and tail saturation
* voltage.

.subckt postfilter vdd vss in out vbn_pf
xnetwork  in   mid  out  vss  sk_network
xamp      vdd  vss  mid  out  out  vbn_pf  opamp
.ends postfilter
