* bias_levels  Bias currents at full and quarter bias
* ============================================================================
* bias_levels.sp   Mirror currents, vbn and vcm_div at both bias levels
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, one opamp on vbn and one on vbn_pf, both followers at vcm
* ----------------------------------------------------------------------------
* quarter_b falls at 10 us, so full bias is read before and quarter bias
* after, and rises again at 20.5 us for the level shifter's other edge.

vdd     vdd       0   {vdd}
vddl    vddl      0   {vddl}
vcm     vcm       0   {vdd/2}
vquartb quarter_b 0   pulse({vddl} 0 10u 2n 2n 10.5u 40u)
ibias   vdd       ibias  10u

xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias
xamp    vdd  0  vcm   out    out      vbn  opamp
cl      out  0  1p
xpf     vdd  0  vcm   outpf  outpf    vbn_pf  opamp
clpf    outpf  0  2p

.csparam vlmid = {vddl/2}
.csparam vhmid = {vdd/2}

.control
set num_threads=1
save v(vbn) v(vcm_div) v(out) v(xbias.qh) v(xbias.qbh) v(quarter_b) i(vdd)
+ @n.xamp.xm5.nsg13_hv_nmos[ids] @n.xamp.xm6.nsg13_hv_pmos[ids]
+ @n.xamp.xm10.nsg13_hv_nmos[ids] @n.xpf.xm5.nsg13_hv_nmos[ids]
tran 10n 21u

let i_tail   = @n.xamp.xm5.nsg13_hv_nmos[ids]*1e6
let i_second = abs(@n.xamp.xm6.nsg13_hv_pmos[ids])*1e6
let i_rz     = @n.xamp.xm10.nsg13_hv_nmos[ids]*1e6
let i_supply = -i(vdd)*1e6
let i_pf     = @n.xpf.xm5.nsg13_hv_nmos[ids]*1e6

* full bias
meas tran vbn_full_v         avg v(vbn)       from=8u  to=10u
meas tran vcm_div_full_v     avg v(vcm_div)   from=8u  to=10u
meas tran tail_full_ua       avg i_tail       from=8u  to=10u
meas tran second_full_ua     avg i_second     from=8u  to=10u
meas tran replica_full_ua    avg i_rz         from=8u  to=10u
meas tran supply_full_ua     avg i_supply     from=8u  to=10u
meas tran qh_full_v          avg v(xbias.qh)  from=8u  to=10u
meas tran tail_pf_full_ua    avg i_pf         from=8u  to=10u

* quarter bias
meas tran vbn_quarter_v      avg v(vbn)       from=18u to=20u
meas tran vcm_div_quarter_v  avg v(vcm_div)   from=18u to=20u
meas tran tail_quarter_ua    avg i_tail       from=18u to=20u
meas tran second_quarter_ua  avg i_second     from=18u to=20u
meas tran replica_quarter_ua avg i_rz         from=18u to=20u
meas tran supply_quarter_ua  avg i_supply     from=18u to=20u
meas tran qh_quarter_v       avg v(xbias.qh)  from=18u to=20u
meas tran qbh_quarter_v      avg v(xbias.qbh) from=18u to=20u
meas tran tail_pf_quarter_ua avg i_pf         from=18u to=20u

* level shifter delays, quarter_b at half vddl to qh and qbh at mid-supply
meas tran qhup   trig v(quarter_b) val=$&vlmid fall=1 targ v(xbias.qh)  val=$&vhmid rise=1
meas tran qbhdn  trig v(quarter_b) val=$&vlmid fall=1 targ v(xbias.qbh) val=$&vhmid fall=1
meas tran qhdn   trig v(quarter_b) val=$&vlmid rise=1 targ v(xbias.qh)  val=$&vhmid fall=1
meas tran qbhup  trig v(quarter_b) val=$&vlmid rise=1 targ v(xbias.qbh) val=$&vhmid rise=1
let ls_qh_rise_ns  = qhup*1e9
let ls_qbh_fall_ns = qbhdn*1e9
let ls_qh_fall_ns  = qhdn*1e9
let ls_qbh_rise_ns = qbhup*1e9
echo "ls_qh_rise_ns = $&ls_qh_rise_ns"
echo "ls_qbh_fall_ns = $&ls_qbh_fall_ns"
echo "ls_qh_fall_ns = $&ls_qh_fall_ns"
echo "ls_qbh_rise_ns = $&ls_qbh_rise_ns"
.endc

.end
