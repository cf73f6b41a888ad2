* bqc_loop
* ============================================================================
* bqc_loop.sp   Loop gain of both opamps inside the drawn biquad C
* ============================================================================

.options klu
.param lowbias = {quarter}

* ----------------------------------------------------------------------------
* Drawn cell with both loops broken at its output joints
* ----------------------------------------------------------------------------
* The probe sits where the level above joins each opamp output to its array
* node: vt runs from the array node to the opamp pin, it injects into the
* array node. The 100 MOhm path to the summing node is bench-only and keeps
* the held integrators off the rails.

.subckt tian net amp sum
vt   net amp 0 ac 0
it   0 net 0 ac 0
rdc  net sum 100meg
.ends

.subckt bqc_held vdd vss in out vcm vbn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
xcell vdd vss in vcm vbn sum1 sum2 out1 amp1 out amp2 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ rst rst_b biquad_c_cell
xt1   out1 amp1 sum1 tian
xt2   out  amp2 sum2 tian
.ends

* ----------------------------------------------------------------------------
* Supplies, bias and vcm
* ----------------------------------------------------------------------------

vdd   vdd  0 {vdd}
vddl  vddl 0 {vddl}
ibias vdd ibias 10u
vqtr  quarter   0 {lowbias*vddl}
vqtrb quarter_b 0 {(1-lowbias)*vddl}
xbias vdd 0 vddl ibias quarter quarter_b vbn vcm_div bias

xvcmbuf vdd 0 vcm_div vcm_buf vcm_buf vbn opamp
xrvcm   vcm_buf vcm 0 rppd w=2u l=25.4u
xcvcm1  vcm 0 cap_cmim w=57.7u l=57.7u
xcvcm2  vcm 0 cap_cmim w=57.7u l=57.7u
xcvcm3  vcm 0 cap_cmim w=57.7u l=57.7u
xcvcm4  vcm 0 cap_cmim w=57.7u l=57.7u

* ----------------------------------------------------------------------------
* Held clock states
* ----------------------------------------------------------------------------
* s1 holds p1, s2 holds p2, s3 holds p1 with the integrator reset closed. The
* input comes from vcm through 1 kOhm, in place of biquad B's output.

vhi hi 0 {vdd}
rin in vcm 1k

xs1 vdd 0 in s1 vcm vbn hi 0 hi 0 0 hi 0 hi 0 hi bqc_held
xs2 vdd 0 in s2 vcm vbn 0 hi 0 hi hi 0 hi 0 0 hi bqc_held
xs3 vdd 0 in s3 vcm vbn hi 0 hi 0 0 hi 0 hi hi 0 bqc_held

* ----------------------------------------------------------------------------
* Post-filter load on each output
* ----------------------------------------------------------------------------

xpf1 vdd 0 s1 pf1 vbn postfilter
xpf2 vdd 0 s2 pf2 vbn postfilter
xpf3 vdd 0 s3 pf3 vbn postfilter
cpf1 pf1 0 2p
cpf2 pf2 0 2p
cpf3 pf3 0 2p
cw_s1 s1 0 20f
cw_s2 s2 0 20f
cw_s3 s3 0 20f

.subckt postfilter vdd vss in out vbn
xnetwork  in   mid  out  vss  sk_network
xamp      vdd  vss  mid  out  out  vbn  opamp
.ends postfilter

* ----------------------------------------------------------------------------
* Loop gain of each probe
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
wrdata bqc_loop_op.dat v(vcm) v(xs1.amp1) v(xs1.amp2) v(xs2.amp1) v(xs2.amp2) v(xs3.amp1) v(xs3.amp2)

foreach state 1 2 3
  foreach amp 1 2
    set probe = xs{$state}.xt{$amp}
    set node = xs{$state}.amp{$amp}
    alter @v.{$probe}.vt[acmag] = 1
    ac dec 10 10k 1g
    set first = $curplot
    let vy1 = v({$node}) + 1
    let iy1 = i(v.{$probe}.vt)
    alter @v.{$probe}.vt[acmag] = 0
    alter @i.{$probe}.it[acmag] = 1
    ac dec 10 10k 1g
    let vy2 = v({$node})
    let iy2 = i(v.{$probe}.vt)
    alter @i.{$probe}.it[acmag] = 0
    let gain = -1/(1 - 1/(2*({$first}.iy1*vy2 - {$first}.vy1*iy2) + {$first}.vy1 + iy2))
    let gain_re = real(gain)
    let gain_im = imag(gain)
    wrdata bqc_loop_s{$state}_amp{$amp}.dat gain_re gain_im
  end
end
.endc

.end
