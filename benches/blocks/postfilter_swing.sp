* postfilter_swing  Post-filter tracking over the full swing
* ============================================================================
* postfilter_swing.sp   Tracking error and tail headroom of the post-filter
* ============================================================================

.include $ROOT/netlist/postfilter.sp

* ----------------------------------------------------------------------------
* Bias, post-filter and sources
* ----------------------------------------------------------------------------
* The sine at 100 Hz is far below f0, so the difference between output and
* source is the tracking error. The third input settles at vcm - 0.64 V,
* the lowest input of the follower in the whole filter (full-scale step
* with 14 % overshoot).

vdd     vdd       0   {vdd}
vddl    vddl      0   {vddl}
vquartb quarter_b 0   {(1-quarter)*vddl}
ibias   vdd       ibias  10u

xbias   vdd  0  vddl  ibias  quarter_b  vbn  vcm_div  vbn_pf  bias

* slow sine, vcm +- 0.5 V
vsine   src_sine  0   sin({vdd/2} 0.5 100)
rsine   src_sine  in_sine  1k
xsine   vdd  0  in_sine  out_sine  vbn_pf  postfilter
clsine  out_sine  0  2p

* full-scale step, vcm + 0.5 V to vcm - 0.5 V
vstep   src_step  0   pulse({vdd/2+0.5} {vdd/2-0.5} 100u 100n 100n 200u 400u)
rstep   src_step  in_step  1k
xstep   vdd  0  in_step  out_step  vbn_pf  postfilter
clstep  out_step  0  2p

* lowest input
vlow    src_low   0   pulse({vdd/2} {vdd/2-0.64} 100u 100n 100n 20m 40m)
rlow    src_low   in_low  1k
xlow    vdd  0  in_low  out_low  vbn_pf  postfilter
cllow   out_low   0  2p

.control
set num_threads=1
save v(src_sine) v(out_sine) v(src_step) v(out_step) v(in_step)
+ v(src_low) v(out_low) v(xlow.xamp.tail) @n.xlow.xamp.xm5.nsg13_hv_nmos[vdss]
+ v(xsine.xamp.tail) v(xstep.xamp.tail) v(vdd)
+ @n.xsine.xamp.xm5.nsg13_hv_nmos[vdss] @n.xstep.xamp.xm5.nsg13_hv_nmos[vdss]
tran 0.5u 12.5m 0 5u

* tracking error over the sine
let error_sine = abs(v(out_sine) - v(src_sine))*1e3
meas tran tracking_error_mv max error_sine from=2.5m to=12.5m

* step overshoot and tail headroom
meas tran out_step_min min v(out_step) from=100u to=300u
let low_level = v(vdd)[0]/2 - 0.5
let overshoot = (low_level - out_step_min)*100
echo "step_overshoot_pct = $&overshoot"
let margin_sine = v(xsine.xamp.tail) - @n.xsine.xamp.xm5.nsg13_hv_nmos[vdss]
let margin_step = v(xstep.xamp.tail) - @n.xstep.xamp.xm5.nsg13_hv_nmos[vdss]
meas tran tail_vds_min_v min v(xstep.xamp.tail) from=50u to=300u
meas tran margin_sine_v min margin_sine from=2.5m to=12.5m
meas tran margin_step_v min margin_step from=50u to=300u
let margin_low = v(xlow.xamp.tail) - @n.xlow.xamp.xm5.nsg13_hv_nmos[vdss]
let error_low = (v(out_low) - v(src_low))*1e3
meas tran low_error_mv find error_low at=12m
meas tran tail_vds_low_v find v(xlow.xamp.tail) at=12m
meas tran tail_margin_low_v find margin_low at=12m
let tail_margin_min_v = min(margin_sine_v, margin_step_v)
echo "tail_margin_min_v = $&tail_margin_min_v"

* worst of the three, the lowest input included
let tail_margin_v = min(tail_margin_min_v, tail_margin_low_v)
echo "tail_margin_v = $&tail_margin_v"
.endc

.end
