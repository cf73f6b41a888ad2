model tone: gain at fc of the whole filter on transistors
* ============================================================================
* tone.sp   Single tone at fclk/100 through the whole filter
* ============================================================================

.include $ROOT/benches/include/top_fixture.sp
.param reset_cycles = $RESET_CYCLES
.param range_cycles = 1e6
.param range_return = 2e6
.param tone = $AMPLITUDE

* The tone is centred on the IP's own vcm, as the model's input is.
vdd  vdd 0 {vdd}
vfc  src vcm sin(0 {tone} {fclk/100})

.save v(in) v(out) v(vcm) v(xdut.xcore.rst)
.csparam period = {period}

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which nearly doubles the steps a cycle, so
* the analog truncation tolerance is kept at its default.
set xtrtol=7
let time_step = period/64
* KLU in both ranges, with a step of at most 40 ns as in the response bench.
* The output mean is a figure here, and at 200 kHz the response bench's
* default solver with 1 pS on every node read it 1.7 mV away from KLU.
if time_step > 40e-9
  let time_step = 40e-9
end
option klu
* KLU pivots on a relative tolerance alone (pivrel, 1e-3 by default). With it,
* at fast_hot and 2 MHz the run stopped on 'timestep too small' at 65.76 us, at
* a clkgen edge: no node was NaN (ngdebug), and itl4 = 500 stopped at the same
* instant. pivrel = 0.1 ran through with the same gear integration, and read
* the other five conditions within 0.004 dB and 0.04 mV of the default, at the
* same steps a cycle (design notes, failure row 47).
option pivrel=0.1
let time_stop = $CYCLES*period
tran $&time_step $&time_stop
let steps_per_cycle = length(time)/$CYCLES
echo "steps_per_cycle = $&steps_per_cycle"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tone.dat v(in) v(out) v(vcm) v(xdut.xcore.rst)
.endc
.end
