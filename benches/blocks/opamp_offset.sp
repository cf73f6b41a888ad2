opamp_offset: input offset of every opamp of the core as placed
* ============================================================================
* opamp_offset.sp   Input offset of the opamps in place
* ============================================================================

* The core is held in reset with the clock stopped, so every integrator opamp
* is closed to unity gain by its reset switch and still carries its array.
* The offset is then out - vcm for the integrators, out - out_c for the
* post-filter follower and vcm - vcm_div for the vcm follower. quarter selects
* the bias level and has no default.

* The operating point of the held core fails in some mismatch samples (NaN at
* ibias after source stepping), so the supply is ramped from zero as in the
* startup bench and the last 2 us of a 40 us run are averaged, about 15 time
* constants of the post-filter's network after the ramp.

.include $ROOT/netlist/biquad_a.sp
.include $ROOT/netlist/biquad_b.sp
.include $ROOT/netlist/biquad_c.sp
.include $ROOT/netlist/postfilter.sp
.include $ROOT/netlist/vcm_filter.sp
.include $ROOT/netlist/eskbq6_core.sp

.param lowbias = {quarter}

* ----------------------------------------------------------------------------
* Supplies, stopped clock and reset
* ----------------------------------------------------------------------------

vdd   vdd   0 pwl(0 0 5u {vdd})
vddl  vddl  0 {vddl}
ibias vdd   ibias 10u

vclk   clk_src   0 0
vclear clear_src 0 0
vqtrb  qtrb_src  0 {(1-lowbias)*vddl}
rclk   clk_src   fclk      200
rclear clear_src clear_n   200
rqtrb  qtrb_src  quarter_b 200

* ----------------------------------------------------------------------------
* Core, input at vcm, output load
* ----------------------------------------------------------------------------

rsrc  vcm in 1k
xdut  vdd 0 vddl in out vcm ibias fclk quarter_b clear_n eskbq6_core
cload out 0 2p

.control
set num_threads=1
tran 100n 40u

* ----------------------------------------------------------------------------
* Offsets, last 2 us
* ----------------------------------------------------------------------------

let a1   = (v(xdut.xbqa.out1) - v(vcm))*1e3
let a2   = (v(xdut.out_a)     - v(vcm))*1e3
let b1   = (v(xdut.xbqb.out1) - v(vcm))*1e3
let b2   = (v(xdut.out_b)     - v(vcm))*1e3
let c1   = (v(xdut.xbqc.out1) - v(vcm))*1e3
let c2   = (v(xdut.out_c)     - v(vcm))*1e3
let post = (v(out)            - v(xdut.out_c))*1e3
let buf  = (v(vcm)            - v(xdut.vcm_div))*1e3

meas tran rst_v       avg v(xdut.rst) from=38u to=40u
meas tran vos_a1_mv   avg a1          from=38u to=40u
meas tran vos_a2_mv   avg a2          from=38u to=40u
meas tran vos_b1_mv   avg b1          from=38u to=40u
meas tran vos_b2_mv   avg b2          from=38u to=40u
meas tran vos_c1_mv   avg c1          from=38u to=40u
meas tran vos_c2_mv   avg c2          from=38u to=40u
meas tran vos_post_mv avg post        from=38u to=40u
meas tran vos_vcm_mv  avg buf         from=38u to=40u
.endc
.end
