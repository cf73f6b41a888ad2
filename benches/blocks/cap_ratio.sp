cap_ratio: capacitors of the three biquad arrays, measured through their switches
* ============================================================================
* cap_ratio.sp   Capacitor ratios of the biquad arrays
* ============================================================================

* Each array is held in one clock state at a time and one port is driven with
* AC while the summing nodes are held at a quiet mid-supply. The imaginary
* part of the summing-node current over 2 pi f times the port voltage is the
* capacitance between them. The state is changed with alter, so that every
* capacitor keeps its mismatch draw between the analyses.

* ----------------------------------------------------------------------------
* Supplies and held phases, p2 first
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vref   ref    0  {vdd/2}
vcms   vcms   0  {vdd/2} ac 0
rcm    vcms   vcm  1k

vp1    hp1    0  0
vp1b   hp1b   0  {vdd}
vp2    hp2    0  {vdd}
vp2b   hp2b   0  0
vrst   hrst   0  0
vrstb  hrstb  0  {vdd}
rp1    hp1    p1    1k
rp1e   hp1    p1e   1k
rp1b   hp1b   p1_b  1k
rp1eb  hp1b   p1e_b 1k
rp2    hp2    p2    1k
rp2e   hp2    p2e   1k
rp2b   hp2b   p2_b  1k
rp2eb  hp2b   p2e_b 1k
rrst   hrst   rst   1k
rrstb  hrstb  rst_b 1k

* ----------------------------------------------------------------------------
* Arrays, driven ports and held summing nodes
* ----------------------------------------------------------------------------

vin_a    ins_a   0    {vdd/2} ac 0
vout1_a  out1s_a 0    {vdd/2} ac 0
vout2_a  out2s_a 0    {vdd/2} ac 0
rin_a    ins_a   in_a   1k
rout1_a  out1s_a out1_a 1k
rout2_a  out2s_a out2_a 1k
vsum1_a  sum1_a  ref  0
vsum2_a  sum2_a  ref  0
xarr_a   vdd 0 in_a out1_a sum1_a out2_a sum2_a vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqa_array

vin_b    ins_b   0    {vdd/2} ac 0
vout1_b  out1s_b 0    {vdd/2} ac 0
vout2_b  out2s_b 0    {vdd/2} ac 0
rin_b    ins_b   in_b   1k
rout1_b  out1s_b out1_b 1k
rout2_b  out2s_b out2_b 1k
vsum1_b  sum1_b  ref  0
vsum2_b  sum2_b  ref  0
xarr_b   vdd 0 in_b out1_b sum1_b out2_b sum2_b vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqb_array

vin_c    ins_c   0    {vdd/2} ac 0
vout1_c  out1s_c 0    {vdd/2} ac 0
vout2_c  out2s_c 0    {vdd/2} ac 0
rin_c    ins_c   in_c   1k
rout1_c  out1s_c out1_c 1k
rout2_c  out2s_c out2_c 1k
vsum1_c  sum1_c  ref  0
vsum2_c  sum2_c  ref  0
xarr_c   vdd 0 in_c out1_c sum1_c out2_c sum2_c vcm p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b bqc_array

.csparam vhigh = {vdd}

.control
set num_threads=1
let f = 10k

* ----------------------------------------------------------------------------
* State p2: C1 from in, C3 and CB from out2, CA from out1
* ----------------------------------------------------------------------------

foreach x a b c
  alter @vin_{$x}[acmag] = 1
end
ac lin 1 $&f $&f
foreach x a b c
  let c1_{$x} = imag(i(vsum1_{$x})/v(in_{$x}))/(2*pi*f)*1e15
  alter @vin_{$x}[acmag] = 0
  alter @vout2_{$x}[acmag] = 1
end
ac lin 1 $&f $&f
foreach x a b c
  let c3_{$x} = imag(i(vsum1_{$x})/v(out2_{$x}))/(2*pi*f)*1e15
  let cb_{$x} = imag(i(vsum2_{$x})/v(out2_{$x}))/(2*pi*f)*1e15
  alter @vout2_{$x}[acmag] = 0
  alter @vout1_{$x}[acmag] = 1
end
ac lin 1 $&f $&f
foreach x a b c
  let ca_{$x} = imag(i(vsum1_{$x})/v(out1_{$x}))/(2*pi*f)*1e15
  alter @vout1_{$x}[acmag] = 0
end

* ----------------------------------------------------------------------------
* State p1: C2 from vcm, C4 + CB from out2
* ----------------------------------------------------------------------------

alter vp1 $&vhigh
alter vp1b 0
alter vp2 0
alter vp2b $&vhigh
alter @vcms[acmag] = 1
ac lin 1 $&f $&f
foreach x a b c
  let c2_{$x} = imag(i(vsum2_{$x})/v(vcm))/(2*pi*f)*1e15
end
alter @vcms[acmag] = 0
foreach x a b c
  alter @vout2_{$x}[acmag] = 1
end
ac lin 1 $&f $&f
foreach x a b c
  let c4_{$x} = imag(i(vsum2_{$x})/v(out2_{$x}))/(2*pi*f)*1e15 - ac2.cb_{$x}
end

* ----------------------------------------------------------------------------
* Capacitors and ratios
* ----------------------------------------------------------------------------
* Each analysis leaves its figures in its own plot, ac1 to ac5.

foreach x a b c
  let c1 = ac1.c1_{$x}
  let c3 = ac2.c3_{$x}
  let cb = ac2.cb_{$x}
  let ca = ac3.ca_{$x}
  let c2 = ac4.c2_{$x}
  let c4 = ac5.c4_{$x}
  let r1 = c1/ca
  let r3 = c3/ca
  let r2 = c2/cb
  let r4 = c4/cb
  echo "c1_ff_{$x} = $&c1"
  echo "c2_ff_{$x} = $&c2"
  echo "c3_ff_{$x} = $&c3"
  echo "c4_ff_{$x} = $&c4"
  echo "ca_ff_{$x} = $&ca"
  echo "cb_ff_{$x} = $&cb"
  echo "ratio_c1_ca_{$x} = $&r1"
  echo "ratio_c3_ca_{$x} = $&r3"
  echo "ratio_c2_cb_{$x} = $&r2"
  echo "ratio_c4_cb_{$x} = $&r4"
end
.endc
.end
