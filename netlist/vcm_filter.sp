* ============================================================================
* vcm_filter.sp   Isolation and decoupling after the vcm follower
* ============================================================================

* The follower drives the decoupling through 3.3 kOhm, so switch charge is
* taken by the 20 pF and the follower stays stable.

.subckt vcm_filter buf vcm vss
xrvcm   buf vcm vss rppd w=2u l=25.4u
xcvcm1  vcm vss cap_cmim w=57.7u l=57.7u
xcvcm2  vcm vss cap_cmim w=57.7u l=57.7u
xcvcm3  vcm vss cap_cmim w=57.7u l=57.7u
xcvcm4  vcm vss cap_cmim w=57.7u l=57.7u
.ends vcm_filter
