* opamp_zero  Replica headroom and tracking zero of the opamp in place
* ============================================================================
* opamp_zero.sp   Replica sink margin and Rz gm6 against the load
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, opamp and in-place integrator load
* ----------------------------------------------------------------------------
* The load is that of the most heavily loaded integrator in place (biquad C,
* second integrator): 30.26 units of feedback, feedback factor 0.92 and
* 0.68 pF of network load at tt, all on cap_cmim so that they follow the
* corner. lbrk joins the opamp to its load at DC only, so that the AC source
* behind cbig reads the network admittance with the opamp cut off.

.subckt zero_cell vdd vddl vcm quarter_b
ibias   vdd  ibias  10u
xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias
xamp    vdd  0  vcm  inn  amp_out  vbn  opamp
lbrk    amp_out  out  1k
xcf     inn  out  cap_cmim w=55.1u l=55.1u
xcin    inn  vcm  cap_cmim w=13.6u l=13.6u
xcl     out  0    cap_cmim w=14.4u l=14.4u
rdc     out  inn  1g
cbig    out  probe  1
vprobe  probe  0  dc 0 ac 0
.ends

vdd     vdd     0   {vdd}
vddl    vddl    0   {vddl}
vcm     vcm     0   {vdd/2}
vhigh   high    0   {vddl}
vlow    low     0   0

xfull     vdd vddl vcm high zero_cell
xquarter  vdd vddl vcm low  zero_cell

* Cc alone at the corner
xcc     cc_top  0  cap_cmim w=35.1e-6 l=35.1e-6
vcc     cc_top  0  dc 0 ac 0

.control
set num_threads=1
op

foreach case full quarter
  let vds10   = @n.x{$case}.xamp.xm10.nsg13_hv_nmos[vds]
  let vdsat10 = @n.x{$case}.xamp.xm10.nsg13_hv_nmos[vdss]
  let margin  = vds10 - vdsat10
  let replica = @n.x{$case}.xamp.xm10.nsg13_hv_nmos[ids]*1e6
  let unit    = @n.x{$case}.xamp.xm5.nsg13_hv_nmos[ids]/4*1e6
  let ratio   = replica/unit
  let gm6     = @n.x{$case}.xamp.xm6.nsg13_hv_pmos[gm]
  let rz      = 1/@n.x{$case}.xamp.xmz.nsg13_hv_pmos[gds]
  let vovz    = @n.x{$case}.xamp.xmz.nsg13_hv_pmos[vgs] - @n.x{$case}.xamp.xmz.nsg13_hv_pmos[vth]
  let cown    = @n.x{$case}.xamp.xm6.nsg13_hv_pmos[cjd] + @n.x{$case}.xamp.xm7.nsg13_hv_nmos[cjd] + @c.x{$case}.xamp.cw1[capacitance]
  let rz_kohm = rz/1e3
  let gm6_us  = gm6*1e6
  let rz_gm6  = rz*gm6
  echo "replica_vds_{$case}_v = $&vds10"
  echo "replica_vdsat_{$case}_v = $&vdsat10"
  echo "replica_margin_{$case}_v = $&margin"
  echo "replica_{$case}_ua = $&replica"
  echo "unit_{$case}_ua = $&unit"
  echo "replica_ratio_{$case} = $&ratio"
  echo "rz_{$case}_kohm = $&rz_kohm"
  echo "rz_overdrive_{$case}_v = $&vovz"
  echo "gm6_{$case}_us = $&gm6_us"
  echo "rz_gm6_{$case} = $&rz_gm6"
  let rz_gm6_{$case} = rz_gm6
  let gm6_{$case} = gm6
  let rz_{$case} = rz
  let cown_{$case} = cown
end

* load and Cc at 1 MHz
* CL is the network load plus the opamp's own drain junctions and wire load.
* fp2 = gm6/CL neglects node x, so the zero lies on the pole exactly when
* Rz gm6 equals (Cc + CL)/Cc.
alter @v.xfull.vprobe[acmag] = 1
alter @v.xquarter.vprobe[acmag] = 1
alter @vcc[acmag] = 1
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let cc = -imag(i(vcc))/w
let cc_pf = cc*1e12
echo "cc_pf = $&cc_pf"
foreach case full quarter
  let cl = -imag(i(v.x{$case}.vprobe))/w + op1.cown_{$case}
  let cl_pf = cl*1e12
  let beta = real(v(x{$case}.inn))
  let target = (cc + cl)/cc
  let rz_gm6 = op1.rz_gm6_{$case}
  let gm6 = op1.gm6_{$case}
  let rz = op1.rz_{$case}
  let fz_mhz = 1/(2*pi*cc*(rz - 1/gm6))/1e6
  let fp2_mhz = gm6/(2*pi*cl)/1e6
  let zero_over_pole = fz_mhz/fp2_mhz
  echo "cl_{$case}_pf = $&cl_pf"
  echo "beta_{$case} = $&beta"
  echo "rz_gm6_target_{$case} = $&target"
  echo "fz_{$case}_mhz = $&fz_mhz"
  echo "fp2_{$case}_mhz = $&fp2_mhz"
  echo "zero_over_pole_{$case} = $&zero_over_pole"
end
.endc

.end
