* eskbq6 feedthrough bench
* ============================================================================
* feedthrough.sp   Clock tone at the output, input at mid-supply
* ============================================================================

.include $ROOT/benches/include/fixture.sp
.param reset_cycles = 5

vdd  vdd 0 {vdd}
vsig src 0 {vdd/2}

.save v(in) v(out)
.tran {period/32} {200*period}

.control
set num_threads=1
run
linearize v(in) v(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata feedthrough.dat v(in) v(out)
.endc
.end
