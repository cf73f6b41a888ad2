* bqc_loop
* ============================================================================
* bqc_loop.sp   Loop gain of both opamps inside the drawn biquad C
* ============================================================================

.param lowbias = {quarter}
.options klu

* Without the 1 pS shunt the operating point of the held copies falls back to
* a transient one at tt and slow_cold, which leaves their outputs up to 70 mV
* off their DC level. With it, gmin stepping converges at every corner, and the
* shunt current through the 100 MOhm paths lifts the held outputs by up to 7 mV.
* 10 fS and 100 fS each failed at one corner.
.options rshunt=1e12

.include $ROOT/netlist/vcm_filter.sp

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
* Supply, bias reference and vcm
* ----------------------------------------------------------------------------
* The reference is one unit of the bias cell's mirror with that cell's 20 kOhm
* gate filter. At quarter bias it takes 2.5 uA, the current density of the
* bias cell's four units at 10 uA.

vdd   vdd 0 {vdd}

iref  vdd ref {10u - 7.5u*lowbias}
xmref ref vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrref ref vbn 0 rppd w=0.5e-6 l=38.6e-6 m=1 b=0
cw_bias vbn 0 50f
cw_vbn  vbn 0 80f

vmid    vmid 0 {vdd/2}
xvcmflt vmid vcm 0 vcm_filter
cw_vcm  vcm 0 80f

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
* Post-filter input on each output
* ----------------------------------------------------------------------------
* The Sallen-Key network's first resistor, returned to vmid. In the filter
* its far end sees the follower output through C1, which sits at vcm.

xpf1  s1 vmid 0 rppd w=0.5e-6 l=972e-6 m=1 b=0
xpf2  s2 vmid 0 rppd w=0.5e-6 l=972e-6 m=1 b=0
xpf3  s3 vmid 0 rppd w=0.5e-6 l=972e-6 m=1 b=0
cw_s1 s1 0 20f
cw_s2 s2 0 20f
cw_s3 s3 0 20f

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
