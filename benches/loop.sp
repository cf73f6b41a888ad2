* eskbq6 loop bench
* ============================================================================
* loop.sp   Loop gain of every opamp in place, Tian probe
* ============================================================================

.param lowbias = {quarter}

.include $ROOT/netlist/vcm_filter.sp

* KLU finds the operating point that the default solver gives as NaN, and
* cut the slow_cold run from 2192 s to 357 s with equal margins.
.options klu

* ----------------------------------------------------------------------------
* Probed amplifiers
* ----------------------------------------------------------------------------
* The loop is broken at each opamp output: vt runs from the network side to
* the opamp pin, it injects into the network side. 100 MOhm gives each
* integrator a DC path so its operating point is not railed. Its pole lies
* below 1.4 kHz, four decades under crossover. With 1 GOhm the operating point
* of the held-p2 copies does not converge.

.subckt probed_integrator vdd vss vcm sum out vbn
xamp vdd vss vcm sum f vbn opamp
vt   out f 0 ac 0
it   0 out 0 ac 0
rdc  out sum 100meg
.ends

.subckt probed_follower vdd vss inp out vbn
xamp vdd vss inp out f vbn opamp
vt   out f 0 ac 0
it   0 out 0 ac 0
.ends

.subckt loop_a vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xarr vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqa_array
xi1  vdd vss vcm sum1 out1 vbn probed_integrator
xi2  vdd vss vcm sum2 out vbn probed_integrator
.ends

.subckt loop_b vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xarr vdd vss in out1 sum1 out sum2 vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqb_array
xi1  vdd vss vcm sum1 out1 vbn probed_integrator
xi2  vdd vss vcm sum2 out vbn probed_integrator
.ends

* Biquad c is the drawn cell, so its loops are broken at the joints between
* each opamp pin and its array node. vf gives the opamp side a local name f.
.subckt joint_probe out amp sum
vt   out f 0 ac 0
vf   f amp 0
it   0 out 0 ac 0
rdc  out sum 100meg
.ends

.subckt loop_c vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xcell vdd vss in vcm vbn sum1 sum2 out1 amp1 out amp2 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b biquad_c_cell
xi1   out1 amp1 sum1 joint_probe
xi2   out  amp2 sum2 joint_probe
.ends

* ----------------------------------------------------------------------------
* Supplies, bias and vcm
* ----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vddl  vddl 0 {vddl}
ibias vdd ibias 10u
vqtr  quarter   0 {lowbias*vddl}
vqtrb quarter_b 0 {(1-lowbias)*vddl}
xbias vdd 0 vddl ibias quarter quarter_b vbn vcm_div vbn_pf bias

xbuf_vcm vdd 0 vcm_div vcm_buf vbn probed_follower
xvcmflt  vcm_buf vcm 0 vcm_filter

* ----------------------------------------------------------------------------
* Held clock states
* ----------------------------------------------------------------------------
* s1 holds p1, s2 holds p2, s3 holds p1 with the integrator reset closed.

vhi hi 0 {vdd}
rin in vcm 1k

xs1a vdd 0 in    s1_a vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_a
xs1b vdd 0 s1_a  s1_b vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_b
xs1c vdd 0 s1_b  s1_c vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi loop_c

xs2a vdd 0 in    s2_a vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_a
xs2b vdd 0 s2_a  s2_b vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_b
xs2c vdd 0 s2_b  s2_c vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi loop_c

xs3a vdd 0 in    s3_a vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_a
xs3b vdd 0 s3_a  s3_b vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_b
xs3c vdd 0 s3_b  s3_c vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 loop_c

* ----------------------------------------------------------------------------
* Post-filter follower, driven by s2
* ----------------------------------------------------------------------------

xsk    s2_c pf_mid pf_out 0 sk_network
xbuf_pf vdd 0 pf_mid pf_out vbn_pf probed_follower
cload  pf_out 0 2p

cw_s1 s1_c 0 20f
cw_s3 s3_c 0 20f

* ----------------------------------------------------------------------------
* Loop gain of each probe
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
wrdata loop_op.dat v(vcm) v(xbuf_vcm.f) v(xbuf_pf.f) v(xs1a.xi1.f) v(xs1a.xi2.f) v(xs1b.xi1.f) v(xs1b.xi2.f) v(xs1c.xi1.f) v(xs1c.xi2.f) v(xs2a.xi1.f) v(xs2a.xi2.f) v(xs2b.xi1.f) v(xs2b.xi2.f) v(xs2c.xi1.f) v(xs2c.xi2.f) v(xs3a.xi1.f) v(xs3a.xi2.f) v(xs3b.xi1.f) v(xs3b.xi2.f) v(xs3c.xi1.f) v(xs3c.xi2.f)

foreach probe xbuf_vcm xbuf_pf xs1a.xi1 xs1a.xi2 xs1b.xi1 xs1b.xi2 xs1c.xi1 xs1c.xi2 xs2a.xi1 xs2a.xi2 xs2b.xi1 xs2b.xi2 xs2c.xi1 xs2c.xi2 xs3a.xi1 xs3a.xi2 xs3b.xi1 xs3b.xi2 xs3c.xi1 xs3c.xi2
  alter @v.{$probe}.vt[acmag] = 1
  ac dec 10 10k 1g
  set first = $curplot
  let vy1 = v({$probe}.f) + 1
  let iy1 = i(v.{$probe}.vt)
  alter @v.{$probe}.vt[acmag] = 0
  alter @i.{$probe}.it[acmag] = 1
  ac dec 10 10k 1g
  let vy2 = v({$probe}.f)
  let iy2 = i(v.{$probe}.vt)
  alter @i.{$probe}.it[acmag] = 0
  let gain = -1/(1 - 1/(2*({$first}.iy1*vy2 - {$first}.vy1*iy2) + {$first}.vy1 + iy2))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata loop_{$probe}.dat gain_re gain_im
end
.endc

.end
