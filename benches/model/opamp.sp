model opamp: open-loop gain of the opamp and response of the post-filter
* ============================================================================
* opamp.sp   Opamp gain and bandwidth, post-filter poles
* ============================================================================

* The opamp is closed at DC through 1 GOhm and opened above a millihertz
* by 1 F on its inverting input, so its operating point is that of a
* follower. quarter selects the bias level of the range.

.include $ROOT/netlist/postfilter.sp

.param lowbias = $QUARTER

vdd     vdd      0  {vdd}
vddl    vddl     0  {vddl}
vcm     vcm      0  {vdd/2}
vqtrb   quarter_b 0 {(1-lowbias)*vddl}
ibias   vdd      ibias  10u
xbias   vdd 0 vddl ibias quarter_b vbn vcm_div vbn_pf bias

* ----------------------------------------------------------------------------
* Opamp, open loop
* ----------------------------------------------------------------------------

vinp    inp   vcm   dc 0 ac 1
xamp    vdd 0 inp inn out vbn opamp
rdc     out   inn   1g
cdc     inn   vcm   1
cl      out   0     1p

* ----------------------------------------------------------------------------
* Post-filter with its output load
* ----------------------------------------------------------------------------

vpin    pin   vcm   dc 0 ac 1
xpost   vdd 0 pin pout vbn_pf postfilter
cpl     pout  0     2p

.control
set num_threads=1
ac dec 40 1 1g
let gain = db(v(out))
let opamp_gain_db = gain[0]
meas ac ugb when gain=0 fall=1
let opamp_gbw_mhz = ugb/1e6
echo "opamp_gain_db = $&opamp_gain_db"
echo "opamp_gbw_mhz = $&opamp_gbw_mhz"

* 1/H = 1 - (f/f0)^2 + j f/(f0 Q) of a two-pole section
ac lin 1 50k 50k
let inverse = 1/v(pout)
let ratio = sqrt(1 - real(inverse))
let post_f0_khz = 50/ratio
let post_q = ratio/imag(inverse)
echo "post_f0_khz = $&post_f0_khz"
echo "post_q = $&post_q"
.endc
.end
