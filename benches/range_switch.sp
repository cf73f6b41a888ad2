* eskbq6 range switch bench
* ============================================================================
* range_switch.sp   Clock phases and output across a short range switch
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param fclk         = 2e6
.param reset_cycles = 5
.param range_cycles = 30
.param range_return = 130
.param offset       = 0

* Input at the IP's own vcm, so that the output rests there from the
* integrator release and any move of its average comes from the switch
vdd  vdd 0 {vdd}
vsrc src vcm {offset}

.save v(vdd) v(vddl) v(xdut.fclk) v(out) v(vcm) v(range_src)
+     v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p1e) v(xdut.xcore.p2e)
.csparam period = {period}
.csparam range_return = {range_return}

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which nearly doubles the steps a cycle, so
* the analog truncation tolerance is kept at its default.
set xtrtol=7
option klu
let time_step = period/64
* The integrators are released near period 14. range_hi is low for 100
* master periods, of which the switch to 200 kHz takes up to 25, and up to
* 25 more pass before the clock is back at 2 MHz.
let time_stop = (range_return + 60)*period
tran $&time_step $&time_stop
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata range_switch.dat v(vdd) v(vddl) v(xdut.fclk) v(out) v(vcm) v(range_src) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p1e) v(xdut.xcore.p2e)
.endc
.end
