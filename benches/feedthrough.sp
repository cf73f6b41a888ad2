* eskbq6 feedthrough bench
* ============================================================================
* feedthrough.sp   Clock tone at the output, input at mid-supply
* ============================================================================

.include $ROOT/benches/include/fixture.sp
.param reset_cycles = 5

vdd  vdd 0 {vdd}
vsig src 0 {vdd/2}

.save v(in) v(out)

.csparam period = {period}

.control
set num_threads=1
let time_step = period/64
let time_stop = 200*period
tran $&time_step $&time_stop
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata feedthrough.dat v(in) v(out)
.endc
.end
