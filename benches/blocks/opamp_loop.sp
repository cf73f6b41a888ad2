* opamp_loop  Loop gain of the opamp in integrator feedback
* ============================================================================
* opamp_loop.sp   Loop gain and phase margin at both bias levels
* ============================================================================

.param vinj=1 iinj=0

* ----------------------------------------------------------------------------
* Bias, opamp and capacitive feedback
* ----------------------------------------------------------------------------
* The Tian probe sits between the opamp output and the feedback network.
* Rdc is bench-only and holds the operating point of the capacitive loop.

.subckt loop_cell vdd vddl vcm quarter_b ci=3p cin=0.95p cl=1p rsw=1t
ibias   vdd  ibias      10u
xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias
xamp    vdd  0  vcm   inn    amp_out  vbn  opamp
vt      out  amp_out    dc 0 ac {vinj}
ii      0    out        dc 0 ac {iinj}
cf      out  inn        {ci}
cin     inn  vcm        {cin}
cl      out  0          {cl}
rdc     out  inn        1g
rsw     out  inn        {rsw}
.ends

vdd     vdd     0   {vdd}
vddl    vddl    0   {vddl}
vcm     vcm     0   {vdd/2}
vhigh   high    0   {vddl}
vlow    low     0   0

* integrating phase, feedback factor 0.76
xfull     vdd vddl vcm high loop_cell
xquarter  vdd vddl vcm low  loop_cell

* reset switch closed, feedback factor 1
xunity_full     vdd vddl vcm high loop_cell ci=3p cin=1.2p cl=1p rsw=1k
xunity_quarter  vdd vddl vcm low  loop_cell ci=3p cin=1.2p cl=1p rsw=1k

.control
set num_threads=1
op
let out_dc_full_v    = v(xfull.out)
let out_dc_quarter_v = v(xquarter.out)
echo "out_dc_full_v = $&out_dc_full_v"
echo "out_dc_quarter_v = $&out_dc_quarter_v"

* voltage injection
ac dec 40 10 1g
let vprobe_full           = v(xfull.out)
let iprobe_full           = i(v.xfull.vt)
let vprobe_quarter        = v(xquarter.out)
let iprobe_quarter        = i(v.xquarter.vt)
let vprobe_unity_full     = v(xunity_full.out)
let iprobe_unity_full     = i(v.xunity_full.vt)
let vprobe_unity_quarter  = v(xunity_quarter.out)
let iprobe_unity_quarter  = i(v.xunity_quarter.vt)

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 1g

foreach case full quarter unity_full unity_quarter
  let va = ac1.vprobe_{$case}
  let ia = ac1.iprobe_{$case}
  let vb = v(x{$case}.out)
  let ib = i(v.x{$case}.vt)
  let loop = -1/(1-1/(2*(ia*vb - va*ib) + va + ib))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugb when loop_db=0
  meas ac phase find loop_deg when loop_db=0
  let dc_gain = loop_db[0]
  let ugb_mhz = ugb/1e6
  let pm = 180+phase
  echo "dc_gain_{$case}_db = $&dc_gain"
  echo "ugb_{$case}_mhz = $&ugb_mhz"
  echo "pm_{$case}_deg = $&pm"
end
.endc

.end
