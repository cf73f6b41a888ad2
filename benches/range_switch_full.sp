* eskbq6 full range switch bench
* ============================================================================
* range_switch_full.sp   Whole range switch and settle, outside CI
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param fclk         = 2e6
.param reset_cycles = 5
.param range_cycles = 540
.param range_return = 600
.param offset       = 0.25

* DC input 0.25 V above the IP's own vcm
vdd  vdd 0 {vdd}
vsrc src vcm {offset}

* settled seen through a probe bridge
aprobe [settled] [settled_v] settled_probe
.model settled_probe dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rprobe settled_v 0 1meg

.save v(xdut.fclk) v(out) v(vcm) v(vddl) v(range_src) v(settled_v)
.csparam period = {period}
.csparam range_cycles = {range_cycles}
.csparam range_return = {range_return}

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which nearly doubles the steps a cycle, so
* the analog truncation tolerance is kept at its default.
set xtrtol=7
option klu
let time_step = period/64
* settled rises near period 525 after reset, then range_hi is low for 60
* periods, and up to 25 periods pass before the clock is back, 512 to settle
* and 45 after
let time_stop = (range_return + 582)*period
tran $&time_step $&time_stop
let steps = length(time)
echo "steps = $&steps"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata range_switch_full.dat v(xdut.fclk) v(out) v(vcm) v(vddl) v(range_src) v(settled_v)
.endc
.end
