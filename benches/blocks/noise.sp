noise: output noise of the opamp follower and the post-filter
* ============================================================================
* noise.sp   Opamp and post-filter noise for the output noise estimate
* ============================================================================

* ngspice has no periodic noise analysis, so the clocked filter's noise is
* estimated from these two .noise runs and the capacitors' kT/C (make noise).
* The follower stands for an integrator opamp with its feedback closed.

.include $ROOT/netlist/postfilter.sp
.param lowbias = {quarter}

vdd    vdd    0  {vdd}
vddl   vddl   0  {vddl}
vcm    vcm    0  {vdd/2}
vqtrb  quarter_b 0 {(1-lowbias)*vddl}
ibias  vdd    ibias  10u
xbias  vdd 0 vddl ibias quarter_b vbn vcm_div vbn_pf bias

* ----------------------------------------------------------------------------
* Follower with an integrator's load
* ----------------------------------------------------------------------------

vfin   fin    vcm  0 ac 1
xfol   vdd 0 fin fol fol vbn opamp
cfol   fol    0    1p

* ----------------------------------------------------------------------------
* Post-filter fed from a quiet held output
* ----------------------------------------------------------------------------

vpin   pin    vcm  0 ac 1
xpost  vdd 0 pin pout vbn_pf postfilter
cload  pout   0    2p

* ----------------------------------------------------------------------------
* Lone rppd into 2.25 pF, which reads 42.9 uVrms at 27 C if rppd is noisy
* ----------------------------------------------------------------------------

vrin   rin    0    0 ac 1
xrppd  rin rout 0 rppd w=0.5e-6 l=972e-6 m=1 b=0
crppd  rout   0    2.25p

.control
set num_threads=1
noise v(fol) vfin dec 20 10 1g
setplot noise2
let follower_uvrms = onoise_total*1e6
echo "follower_uvrms = $&follower_uvrms"
noise v(pout) vpin dec 20 10 1g
setplot noise4
let post_uvrms = onoise_total*1e6
echo "post_uvrms = $&post_uvrms"
noise v(rout) vrin dec 20 1 1g
setplot noise6
let rppd_uvrms = onoise_total*1e6
echo "rppd_uvrms = $&rppd_uvrms"
.endc
.end
