* opamp_zero  Replica share and tracking zero of the opamp in place
* ============================================================================
* opamp_zero.sp   Replica current and Rz gm6 against the load
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, opamp and in-place integrator load
* ----------------------------------------------------------------------------
* The load is that of the most heavily loaded integrator in place (biquad C,
* second integrator): 30.26 units of feedback, feedback factor 0.92 and
* 0.68 pF of network load at tt, all on cap_cmim so that they follow the
* corner. lbrk joins the opamp to its load at DC only, so that the AC source
* behind cbig reads the network admittance with the opamp cut off.
*
* The network's cap_cmim carry no plate or track capacitance. The extraction
* of the drawn biquad C (make layout, signoff extract) puts 299 and 306 fF of
* wiring on its two opamp outputs, each less the 30 fF between them, of
* which 110 and 161 fF lie on the opamp's side of the output pin. The
* output here carries 305 fF of wiring: the opamp's Cw1 (140 fF) and cwire
* for the array's plates and tracks.
*
* quarter selects the bias level, one level a run.

vdd     vdd       0   {vdd}
vddl    vddl      0   {vddl}
vcm     vcm       0   {vdd/2}
vquartb quarter_b 0   {(1-quarter)*vddl}
ibias   vdd       ibias  10u

xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias
xamp    vdd  0  vcm  inn  amp_out  vbn  opamp
lbrk    amp_out  out  1k
xcf     inn  out  cap_cmim w=55.1u l=55.1u
xcin    inn  vcm  cap_cmim w=13.6u l=13.6u
xcl     out  0    cap_cmim w=14.4u l=14.4u
cwire   out  0    165f
rdc     out  inn  1g
cbig    out  probe  1
vprobe  probe  0  dc 0 ac 0

* Cc alone at the corner
xcc     cc_top  0  cap_cmim w=35.1e-6 l=35.1e-6
vcc     cc_top  0  dc 0 ac 0

.control
set num_threads=1
op

* replica share and sink margin
let i7      = @n.xamp.xm7.nsg13_hv_nmos[ids]
let i10     = @n.xamp.xm10.nsg13_hv_nmos[ids]
let replica_ratio = i10/(i7/9)
let vds10   = @n.xamp.xm10.nsg13_hv_nmos[vds]
let margin  = vds10 - @n.xamp.xm10.nsg13_hv_nmos[vdss]
let vsg_gap = (v(xamp.ra) - v(xamp.x))*1e3
let i10_ua  = i10*1e6
let i7_ua   = i7*1e6
echo "replica_ua = $&i10_ua"
echo "second_ua = $&i7_ua"
echo "replica_ratio = $&replica_ratio"
echo "replica_vds_v = $&vds10"
echo "replica_margin_v = $&margin"
echo "vsg6_minus_vsg8_mv = $&vsg_gap"

* Rz and gm6
let gm6     = @n.xamp.xm6.nsg13_hv_pmos[gm]
let rz      = 1/@n.xamp.xmz.nsg13_hv_pmos[gds]
let vovz    = @n.xamp.xmz.nsg13_hv_pmos[vgs] - @n.xamp.xmz.nsg13_hv_pmos[vth]
let cown    = @n.xamp.xm6.nsg13_hv_pmos[cjd] + @n.xamp.xm7.nsg13_hv_nmos[cjd] + @c.xamp.cw1[capacitance]
let rz_kohm = rz/1e3
let gm6_us  = gm6*1e6
let rz_gm6  = rz*gm6
echo "rz_kohm = $&rz_kohm"
echo "rz_overdrive_v = $&vovz"
echo "gm6_us = $&gm6_us"
echo "rz_gm6 = $&rz_gm6"

* load and Cc at 1 MHz
* CL is the network and wiring plus the opamp's own drain junctions and
* wire load. fp2 = gm6/CL neglects node x, so the zero lies on the pole
* exactly when Rz gm6 equals (Cc + CL)/Cc.
alter @vprobe[acmag] = 1
alter @vcc[acmag] = 1
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let cc = -imag(i(vcc))/w
let cl = -imag(i(vprobe))/w + op1.cown
let beta = real(v(inn))
let target = real((cc + cl)/cc)
let rz_gm6 = op1.rz_gm6
let rz_over_target = rz_gm6/target
let zero_over_pole = (target - 1)/(rz_gm6 - 1)
let cc_pf = cc*1e12
let cl_pf = cl*1e12
let cown_ff = op1.cown*1e15
echo "cc_pf = $&cc_pf"
echo "cl_pf = $&cl_pf"
echo "own_load_ff = $&cown_ff"
echo "beta = $&beta"
echo "rz_gm6_target = $&target"
echo "zero_over_pole = $&zero_over_pole"

* The row's figure is printed only when every part of it is a finite,
* positive number, so that a missing or broken reading fails the row.
let good = (rz_gm6 gt 0) and (target gt 1) and (rz_over_target gt 0) and (rz_over_target lt 100)
if good
  echo "rz_over_target = $&rz_over_target"
else
  echo "opamp_zero: no valid Rz gm6 against its target"
end
.endc

.end
