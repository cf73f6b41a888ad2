* eskbq6 response bench
* ============================================================================
* response.sp   Gain at fc/2, fc and 2fc, and supply current
* ============================================================================

.include $ROOT/benches/include/fixture.sp
.param reset_cycles = 5
.param tone = 0.15

vdd vdd 0 {vdd}

* three tones about mid-supply, 0.45 V peak together
vhalf  src_1 0     sin({vdd/2} {tone} {fclk/200})
vfull  src_2 src_1 sin(0 {tone} {fclk/100})
vdoubl src   src_2 sin(0 {tone} {fclk/50})

.save v(in) v(out) i(vdd)
.csparam period = {period}

.control
set num_threads=1
let time_step = period/64
let time_stop = 400*period
tran $&time_step $&time_stop
let settled = 300*period
let record_end = 400*period
meas tran idd_a avg i(vdd) from=$&settled to=$&record_end
let idd_ma = -idd_a*1000
echo "idd_ma = $&idd_ma"
let steps_per_cycle = length(time)/400
echo "steps_per_cycle = $&steps_per_cycle"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata response.dat v(in) v(out)
.endc
.end
