array_charge: net switch charge into the summing nodes and the offset that it gives
* ============================================================================
* array_charge.sp   Switch charge and output offset of the core
* ============================================================================

* The whole core runs as in the filter, with clkgen, the bias cell, the vcm
* follower and each biquad's own opamps, and its input held at the IP's vcm
* through the source resistor. vin_offset moves that input by a known amount.

.include $ROOT/benches/include/fixture.sp
.param reset_cycles = 4
.param vin_offset   = 0
.param cycles       = 8

vdd  vdd 0 {vdd}
vsrc src vcm {vin_offset}

* ----------------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------------

.save v(xdut.p1e) v(xdut.p2e) v(xdut.rst) v(vcm) v(in) v(out) v(xdut.xpost.mid)
+ v(xdut.xbqa.sum1) v(xdut.xbqa.sum2) v(xdut.xbqa.out1) v(xdut.out_a)
+ v(xdut.xbqb.sum1) v(xdut.xbqb.sum2) v(xdut.xbqb.out1) v(xdut.out_b)
+ v(xdut.xbqc.sum1) v(xdut.xbqc.sum2) v(xdut.xbqc.out1) v(xdut.out_c)

* At reltol 1e-3 the charge read differs by up to 0.017 fC from a run at
* 1e-5, and at 1e-4 by 0.001 fC, so the bench sets its own tolerance.

.option reltol=1e-4

* KLU, as in the 2 MHz whole-filter runs: the default solver found no
* operating point at the ss crossing with best-case passives.
.option klu

* The unit is the kit's 10 x 10 um cap_cmim at this corner (area and fringe),
* so the charge scales with the capacitor corner.
.csparam period      = {period}
.csparam unit_farad  = {cap_carea*100 + 40e-18*40}
.csparam record_from = {(reset_cycles + 2)*period}
.csparam record_to   = {(reset_cycles + 2 + cycles)*period}

.control
set num_threads=1
let time_step = period/256
tran $&time_step $&record_to $&record_from
let steps_per_cycle = length(time)/(record_to - record_from)*period
echo "steps_per_cycle = $&steps_per_cycle"

let unit_ff = v(vcm)*0 + unit_farad*1e15
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata array_charge.dat unit_ff v(xdut.p1e) v(xdut.p2e) v(xdut.rst) v(vcm) v(in) v(out) v(xdut.xpost.mid) v(xdut.xbqa.sum1) v(xdut.xbqa.sum2) v(xdut.xbqa.out1) v(xdut.out_a) v(xdut.xbqb.sum1) v(xdut.xbqb.sum2) v(xdut.xbqb.out1) v(xdut.out_b) v(xdut.xbqc.sum1) v(xdut.xbqc.sum2) v(xdut.xbqc.out1) v(xdut.out_c)
.endc
.end
