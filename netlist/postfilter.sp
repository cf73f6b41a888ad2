* ============================================================================
* postfilter.sp   Unity-gain Sallen-Key post-filter
* ============================================================================

.subckt postfilter vdd vss in out vbn
xnetwork  in   mid  out  vss  sk_network
xamp      vdd  vss  mid  out  out  vbn  opamp
.ends postfilter
