===================
eskbq6 design notes
===================

1. Filter design
================

Each biquad is two SC integrators in a loop. The first integrates on p2 and
takes the input and out2 through delay-free inverting branches (C1, C3). The
second integrates on p1, takes out1 through a delayed non-inverting branch (C2)
and is damped by a switched capacitor across its integrating capacitor (C4).
The transfer function of one section is all-pole with one delay,
``-(C1/C3) K z^-1 / (1 + b1 z^-1 + b2 z^-2)``. The poles are the Butterworth
poles mapped by ``z = exp(sT)`` and scaled so that the cascade is exactly
-3.0103 dB at fclk/100. ``python/filter_design.py`` computes the poles and the
capacitors, with out1 scaled to the same peak as out2 and the smallest
capacitor one unit (10 x 10 um cap_cmim, 151.6 fF).

The rounded capacitors, in units, are given in the table below (output of
``make ratios``).

======  =====  ====  ====  ====  ====  =====  =====
Biquad  Q      C1    C2    C3    C4    CA     CB
======  =====  ====  ====  ====  ====  =====  =====
a       0.518  1     1     1     1     30.77  7.75
b       0.707  1     1.03  1     1     23.18  10.77
c       1.932  1     2.10  1     1     17.35  30.26
======  =====  ====  ====  ====  ====  =====  =====

The three arrays hold 133.2 units (20.2 pF). With the rounded values the
sampled response is +0.007, -3.024 and -36.13 dB at fc/2, fc and 2fc.

2. Opamp compensation
=====================

The nulling resistor is a triode PMOS (MZ) whose gate is set by a replica
branch of the same mirror. M8 is a PMOS diode at the current density of the
second stage M6, so its VSG equals VSG6, and M9 is a second diode whose VSG
is also MZ's. M10 sinks the branch's current as one ninth of M7. Cc is
1.85 pF, the smallest that keeps the slew rate above 16 V/us at slow_cold.
The zero lies on the second pole when R = Rz gm6 equals T = (Cc + CL)/Cc,
and fz/fp2 = (T - 1)/(R - 1). T - 1 is only about 0.5, so fz/fp2 moves about
three times as far as R in relative terms, and R must follow T within a few
percent at every corner and bias level.

Three things set how well R follows T.

* The replica must carry its share of M7 (I10 = I7/9). M10 sits at 0.45 V of
  VDS at slow_cold and full bias, against about 1.5 V on M7, and a cascode
  does not fit in 0.45 V. The sg13_hv NMOS loses current with falling VDS
  even when long: on a scratch deck at slow_cold, from 1.6 V down to 0.35 V
  of VDS, it lost 15% at 1 um, 5% at 3 um and 3% at 5 um. M7 and M10 are
  therefore 2.5 um long, which holds the share within 5% at every corner and
  bias level.
* M6 and M9 must sit at one inversion level. At equal density they do not,
  because M9's source sits a VSG below its bulk, and its body effect moves it
  to a higher inversion level than M6. With an exact replica current (scratch
  deck) R still fell by 3.3% from full to quarter bias at tt. With M9 at 2.5
  times M8's W/L the two bias levels give R within 0.5% of each other at
  every corner. MZ shares M9's gate, source and bulk voltages, so it follows
  M9.
* M9 is saturated at VDS = VSG9 while MZ sits at VDS = 0, so DIBL lowers
  M9's VSG against MZ's threshold, most at slow_cold where VSG9 is largest.
  M9 and MZ are 2 um long for this.

MZ is sized on the load of biquad C's second integrator, the heaviest in
place, with the wiring of the drawn cell. The extraction of biquad C (``make
layout``, ``signoff extract``) puts 299 and 306 fF of wiring on the two
opamp outputs, each less the 30 fF between them. Of this, 110 and 161 fF lie
on the opamp's side of its output pin, so the opamp schematic carries 140 fF
(Cw1) and the rest stays with the arrays. The block bench ``opamp_zero``
carries 165 fF more (cwire) beside its cap_cmim network, which has no plate
or track capacitance, so its output sees 305 fF of wiring. The sizes are
given below.

======  ==============  =====================================================
Device  W/L             Reason
======  ==============  =====================================================
M6      36u/1u          second stage, 90 uA at full bias
M7      165.6u/2.5u     9 x M10, long so that M10 follows it at low VDS
M8      4u/1u           M6 / 9, same density, VSG8 = VSG6
M9      20u/2u          2.5 x M8 in W/L, at M6's inversion level
M10     18.4u/2.5u      M7 / 9
MZ      60.16u/2u       zero on the second pole with 1.0 pF in place and
                        the input pair's gate on the summing node (section
                        2.1)
======  ==============  =====================================================

``opamp_zero`` runs one bias level a run and prints the replica's share, R,
T, R/T and fz/fp2. The project row ``rz_tracking`` holds R/T between 0.85
and 1.15 at every corner and both bias levels. On the schematic at commit
4c4452e (``signoff sim signoff/eskbq6.toml opamp_zero``), with the input
pair of section 2.1, it read the values in the table below (full / quarter
bias).

==========  ===============  ===============  ===============  ===============  ===============
Corner      I10 / (I7/9)     Rz gm6           (Cc + CL)/Cc     R / T            fz / fp2
==========  ===============  ===============  ===============  ===============  ===============
tt          0.975 / 0.986    1.589 / 1.591    1.584 / 1.572    1.003 / 1.012    0.99 / 0.97
slow_cold   0.949 / 0.960    1.679 / 1.678    1.562 / 1.552    1.075 / 1.081    0.83 / 0.82
fast_hot    0.992 / 1.004    1.517 / 1.512    1.610 / 1.596    0.942 / 0.948    1.18 / 1.16
==========  ===============  ===============  ===============  ===============  ===============

The zero thus lies between 0.82 and 1.18 of the second pole at the six
settings. At commit d47285a, with the smaller input pair and MZ at
62.08u/2u, R/T read 0.938 to 1.070 and fz/fp2 0.83 to 1.21. At commit c989bf8, with 137 fF of own output load in the bench, the
replica carried 0.86 to 1.01 of its share, R read 1.268 to 1.724 against T of
1.43 to 1.45, and fz/fp2 lay between 0.59 and 1.66. The spread left comes
from the replica's 5% shortfall at slow_cold, a drift of R of about 5%
between slow_cold and fast_hot that remains with an exact replica current
(scratch deck), and a 3% drift of T, because the fixed wiring does not follow
the cap_cmim corner.

The phase margin in place (loop bench, schematic with the extracted biquad
C, ``signoff sim signoff/eskbq6.toml loop`` on commit 4c4452e) is given in
degrees in the table below (full / quarter bias). The worst values were
67.53 and 55.04 deg before the resize of the replica and Rz devices, and
63.97 and 59.22 deg (fast_hot, full bias, commit 238e4e3, same command)
before the input pair of section 2.1. The worst integrator is biquad C's
second in the held reset state (p1 with the reset switch closed), where the
opamp follows at unity gain with its own input gate and the summing node's
capacitors on its output.

==========  ===============  ===============
Corner      pm               pm_buffers
==========  ===============  ===============
tt          64.96 / 67.03    60.62 / 61.58
slow_cold   70.75 / 71.37    64.62 / 65.45
fast_hot    59.64 / 62.84    56.91 / 57.91
==========  ===============  ===============

Inside the extracted biquad C alone (bench bqc_loop, ``signoff run
signoff/biquad_c.toml``) the margin is 59.24 deg or more on commit 4c4452e
(65.50 deg before the input pair of section 2.1). The longer M7 and M10
widen the amplifier rows, so the drawn cell grew from 69,095 to 85,380 um2,
with the shields of section 6.1 to 102,950 um2 (commit 3975a37), and with
the input pair of section 2.1 to 107,430 um2 (``signoff run
signoff/biquad_c.toml`` on commit 4c4452e, which passed).

The opamp's block benches at tt changed as the table below gives (commit
c989bf8 against commit d47285a). The currents are those of bias_levels.

===========================  ==============  ==============
Figure                       c989bf8         d47285a
===========================  ==============  ==============
DC gain, full / quarter      74.3 / 77.4 dB  82.7 / 85.8 dB
UGB in integrator, full      17.43 MHz       16.67 MHz
PM in integrator, full       68.3 deg        67.1 deg
Slew rate                    18.96 V/us      20.21 V/us
0.1% settling, rise / fall   69 / 116 ns     100 / 157 ns
Second stage (uA)            98.4 / 25.8     89.8 / 28.8
Supply, full / quarter (uA)  235.5 / 113.7   222.5 / 111.2
===========================  ==============  ==============

Settling to 0.1% takes 101 ns rising and 126 ns falling at slow_cold (84 and
103 ns before), and 101 and 166 ns at fast_hot (86 and 123 ns before),
against the 192 ns left in a 2 MHz phase. On scratch copies at tt the 2.5 um
M7 and M10 account for about 25 ns of the rising step and 13 ns of the
falling one, and the 2 um MZ and M9 for about 13 ns of the falling one. The
second stage's quarter-bias current is 28.8 uA in place of the plan's
22.5 uA, because the long M7 does not scale with the 1 um reference diode
between the two bias levels. The unity-feedback margin of opamp_loop at tt
and full bias is 54.2 deg (54.9 deg before), which no row holds. The
systematic input offset (opamp_offset, tt) is -0.21 mV at quarter bias and
0.02 mV at full bias (-0.10 and -0.16 mV before).

The two comparisons below were made before that resize, on MZ at 20u/1u and
M9 at 4u/1u. The first was made in place, in the whole filter's loop bench, by
``make rz_compare`` on patched copies of branch commit 2f7423e (schematic,
KLU). Each figure is the lowest margin of the 18 integrator opamps in three
held clock states, then the lower margin of the post-filter and vcm
followers, in degrees. The fixed resistor is an rppd of 3.44 kOhm, the triode
device's value at 27 C and full bias. The post-filter follower was then still
on the shared bias line.

==================  ===========  ===========  ===========  ===========  ===========  ===========
Rz                  tt full      tt quarter   slow_cold    slow_cold    fast_hot     fast_hot
                                              full         quarter      full         quarter
==================  ===========  ===========  ===========  ===========  ===========  ===========
Triode, replica     80.4 / 59.2  78.0 / 61.5  87.9 / 66.8  84.9 / 68.1  73.9 / 52.9  72.1 / 56.0
Fixed rppd          81.2 / 59.6  59.1 / 45.3  92.1 / 70.1  65.2 / 51.0  68.8 / 48.4  52.9 / 39.9
None                23.4 / 13.2  35.7 / 25.1  26.3 / 15.2  37.1 / 25.9  21.6 / 12.3  34.8 / 25.0
==================  ===========  ===========  ===========  ===========  ===========  ===========

A fixed resistor sized at full bias fails the 55 degree limit at fast_hot and
quarter bias (52.9 deg), where Rz must scale with 1/gm6 as the current drops
by four, while the replica-biased device keeps 72.1 deg or more at every
corner and bias level. Each loop run took 157 to 617 s of wall time on one
thread with about twelve runs sharing the machine.

``make rz_compare`` was run again on commit 2ced55f, on the four-deck loop
bench of section 4.4 with every opamp from its schematic (biquad C's too)
and the post-filter follower on its own bias line. The table gives pm / pm_buffers
in degrees.

==================  ===========  ===========  ===========  ===========  ===========  ===========
Rz                  tt full      tt quarter   slow_cold    slow_cold    fast_hot     fast_hot
                                              full         quarter      full         quarter
==================  ===========  ===========  ===========  ===========  ===========  ===========
Triode, replica     80.5 / 60.7  79.3 / 60.6  88.0 / 67.4  85.7 / 67.2  74.2 / 55.0  73.8 / 55.1
Fixed rppd          81.2 / 45.4  61.3 / 46.4  92.2 / 51.3  66.8 / 52.4  69.3 / 39.6  55.8 / 40.5
None                23.7 / 23.5  37.2 / 23.7  26.9 / 24.7  38.1 / 24.8  21.9 / 23.1  36.9 / 23.3
==================  ===========  ===========  ===========  ===========  ===========  ===========

The fixed resistor now keeps 55.8 deg at fast_hot and quarter bias, just
above the 55 degree limit, and with a fixed resistor the followers miss
pm_buffers (45 deg) at fast_hot (39.6 and 40.5 deg) and pass it at tt by 0.4
and 1.4 deg. The 18 runs took 24 to 47 s
each, three at once with two other runs on the machine.

2.1 Input pair and offset
-------------------------

The CI run on commit 238e4e3 failed on offset_mean: the model read a mean
of -3.226 mV over 30 mismatch samples at tt and 200 kHz (limit 3 mV) and
-2.56 mV at 2 MHz, with a sigma of 7.1 mV. The opamps' offsets set most of
the output offset. At DC each biquad's output stands at about (C1 + C3 +
Cp)/C3 times its first opamp's offset (section 6), where C1 and C3 are one
unit (151.6 fF) and the right plates carry Cp of 55 to 71 fF, so each of the
three first integrators reaches out with a gain of about 2.4 and the
post-filter follower with 1. An opamp offset sigma near 1.6 mV then gives
about 7 mV at out, and the mean of 30 samples a standard error of about
1.3 mV, so the row misses in a few percent of draws even with no systematic
offset. The cure is a smaller offset in each opamp.

An opamp's offset sigma is the input pair's plus the mirror load's times
gm3/gm1. With the kit's mismatch coefficients (delvto 7 mV um for
sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos, divided by the root of W L) and
gm1 and gm3 from the operating point (scratch deck: the opamp at unity gain
on its bias block, three corners, both bias levels), the 50u/1u pair gave
1.40 mV and the 8u/1u mirror 0.63 to 0.83 mV, 1.54 to 1.63 mV in all, as
opamp_offset measured over 30 samples (1.63 mV, section 7). The pair sets
it, so its area must grow. Its gate, however, sits on the summing node, and
through the integrating capacitor (2.6 to 4.7 pF, far above the node's
other capacitance) it loads the opamp's output; in the reset state it sits
on the output directly. The output pole moves down and the margin falls,
and the zero must be re-centred on the heavier load. The sizes tried on
scratch copies are given below, each W/L kept at 50 for the pair and 8 for
the mirror, so that gm and the mirror's VSG stay.

====================  ============  =========================================
Pair, mirror, MZ      Offset sigma  Result
                      (estimate)
====================  ============  =========================================
50u/1u, 8u/1u,        1.54 to       before: pm 63.97 deg and pm_buffers
62.08u                1.63 mV       59.22 deg at fast_hot in place
100u/2u, 16u/2u,      0.77 to       opamp_loop in integrator load at
58.08u                0.81 mV       fast_hot 56.7 deg (62.9 before); not
                                    taken
100u/2u, 12u/1.5u,    0.83 to       model offset_sigma 4.11 and 3.91 mV;
58.08u                0.90 mV       pm 55.74 deg in place (biquad C, reset
                                    state, fast_hot), 0.74 deg over the
                                    limit; not taken
80u/1.6u, 12u/1.5u,   0.98 to       pm 62.49 deg at fast_hot with every
58.08u                1.03 mV       opamp from its schematic, 2.0 deg under
                                    70u/1.4u in the same bench
70u/1.4u, 12u/1.5u,   1.09 to       taken (below)
60.16u                1.14 mV
====================  ============  =========================================

The 70u/1.4u pair (98 um2) keeps about 4 deg more margin in place than
the 100u/2u pair for 30% more offset. The 12u/1.5u mirror (18 um2) adds 0.4 to
0.55 mV of offset sigma; a larger one moves its pole at node d towards the
crossover. On commit 4c4452e the rows and block benches read as follows,
biquad C extracted where it is in a bench:

* model (``signoff sim signoff/eskbq6.toml model --corner tt --at
  fclk=2e5,2e6 -j 4``, 30 samples a range): offset_sigma 4.83 and 4.85 mV
  (7.09 and 7.13 mV on commit 02428b4), offset_mean -0.71 and -0.43 mV,
  offset without mismatch -0.62 and -0.07 mV (-1.22 mV on commit 238e4e3 at
  200 kHz), gain_fc_mismatch -3.116 to -2.938 dB. The mean of 30 has a
  standard error of about 0.9 mV, so with the offset without mismatch at
  -0.62 mV a draw misses 3 mV in about 0.4% of cases (an estimate).
* opamp_offset at tt (no mismatch): +0.100 mV at full bias and -0.081 mV at
  quarter bias for every integrator opamp (-0.163 and -0.099 mV before).
  Over 30 samples at full bias (``signoff sim signoff/eskbq6.toml
  opamp_offset --corner tt --at quarter=0 --samples 30 -j 5``, schematic)
  each opamp's sigma lay between 0.87 and 1.20 mV, 1.06 mV over the seven
  opamps of the signal path together (1.63 mV on commit 825edca, section
  7), as the estimate gave.
* array_charge at tt and 2 MHz: 0.023, 0.032 and 0.035 fC into sum1 of A,
  B and C, 0.045, 0.045 and 0.051 fC into sum2, and -0.06 mV at out from
  charge and opamps (-1.05 mV before). At the four crossings of section 6.1
  the largest node took 0.089 fC (biquad C sum2, ff_wcs; 0.153 fC before)
  and the offset at out lay between -0.24 and +0.06 mV. Every node is now
  inside the 0.15 fC that the offset budget allows. Why the charges fell by
  up to 0.06 fC a node was not traced; about 0.02 fC of it is the
  right-plate parasitic times the change of the opamp's offset in place.
* loop in place (section 2): pm 59.64 deg and pm_buffers 56.91 deg worst,
  both at fast_hot and full bias; bqc_loop 59.24 deg.
* opamp_loop and opamp_settle at tt, full bias: DC gain 86.0 dB (82.7),
  UGB in integrator load 16.10 MHz (16.67), margin 64.9 deg (67.1), slew
  20.07 V/us (20.21), 0.1% settling 99.7 ns rising and 158.9 ns falling
  (100 and 157). At fast_hot the falling step settles in 167.5 ns (166)
  of the 192 ns of a 2 MHz phase.
* biquad C cell 107,430 um2 (102,950), signoff run signoff/biquad_c.toml
  passed.
* startup in the CI run on commit 1458e86: out_error_mv 0.016 to 0.395 mV
  at the three corners (1.085 mV at tt before), which signoff's unit guard
  refused as a figure without its prefix. The bench lists the figure as
  printed in mV; a filter held in reset is caught by startup_clock and
  startup_released (design review, section 6, case 1.4).

3. Design failures
==================

Each failure met during design is listed with its cause and fix.

==  ==========================================================  ==========================================================
No  Cause                                                       Fix
==  ==========================================================  ==========================================================
1   The first ratio script ordered the sections highest Q       Lowest Q first, and out1 taken as -(out2 + in)/(1 - z^-1)
    first and took out2 with the wrong sign, so out1's peak     before any capacitor was drawn.
    was infinite at DC.
2   Capacitors rounded to 0.05 unit gave -2.86 dB at fc.        Fractional units in 0.01-unit steps: -3.024 dB.
3   A clock driver sat directly on the slow NOR output, so      A small squaring inverter ahead of every driver.
    p1e_b fell in 2.35 ns at tt.
4   The non-overlap gap was 5.5 ns and the early lead 3.1 ns    NOR PMOS 0.5/2 um and delay NMOS 0.3/4 um with cmim
    at tt, too close to the fast_hot limits.                    loads on both nodes: 7.3 ns and 4.5 ns.
5   Slew was 16.5 V/us at slow_cold with Cc = 2.0 pF,           Cc 1.85 pF: 18.0 V/us at slow_cold.
    because the wcs capacitor corner raises Cc.
6   Unity-feedback phase margin was 57.3 deg at fast_hot with   Rz device W = 10 um (4.9 kOhm at tt): 61.9 deg.
    the Rz device at W = 12 um.
7   ibias and vbn cannot be one net under two port labels.      A 20 kOhm rppd joins the diode drain (ibias) to its gate
                                                                (vbn). It carries no DC current and filters vbn.
8   The charge-injection bench drifted by 0.015 to 0.03 fC a    The bench sets its own reltol = 1e-5 and a 0.2 ns step
    clock at reltol = 1e-4, as much as the figure itself.       limit.
9   With the 1 GOhm DC path the operating point of the          100 MOhm: its pole stays below 1.4 kHz, four decades
    held-p2 copies in the loop bench did not converge (NaN at   under crossover, and every operating point converges.
    the bias nodes), and the transient fallback left outputs
    up to 80 mV from their DC level.
10  A deck with a .tran line and ``run`` in .control ran the    Every analysis is started from .control, with its times
    whole transient twice in batch mode.                        passed by .csparam.
11  At reltol = 1e-4 a 2 MHz response run took 478 steps a      reltol = 1e-3: 213 steps a cycle. A full-record
    cycle and did not finish in 30 minutes.                     comparison with 1e-4 was started and not completed,
                                                                so the effect of the tolerance on the gain is not
                                                                measured.
12  Runs stopped with "timestep too small" on a clock edge (2   See rows 16 to 18. The named node is only the first node
    MHz at fast_hot, 200 kHz at slow_cold), and ngspice named   that no source drives, which ngspice reports for a NaN
    the node driven by the bench's 10 uA source each time.      anywhere in the solution.
13  ``linearize`` padded an aborted transient to its stop       Records are written as simulated, so the tone fit's
    time, so a truncated record passed the length check.        length check sees the real end.
14  Netlist .meas results are not vectors inside .control.      Measurements run in .control.
15  The vcm follower had 42.8 deg of phase margin at fast_hot   3.3 kOhm puts the zero below crossover: 70.7 deg there,
    and quarter bias (loop bench), because the zero of its      and the decoupling still recovers with 66 ns against a
    1 kOhm isolation and 20 pF decoupling lay above its         250 ns phase.
    3.2 MHz crossover.
16  The middle node of each NOR stack in clkgen floated         The clock-gated PMOS sits at vdd and a 0.5/0.45 um NMOS
    whenever its top PMOS was off, and the other PMOS           gated by the same clock holds the middle node low while
    switching off coupled it to 3.47 V at a 3.0 V supply        that PMOS is off, so the node is driven at all times. It
    (block bench clkgen_phases, slow_cold), forward-biasing     now peaks 71 to 77 mV above vdd at the three corners, and
    its junction to the well.                                   the gap and lead moved by less than 0.5 ns.
17  With the default solver the whole filter had no operating   rshunt = 1e12 (1 pS on every node) in the sign-off
    point at slow_cold 200 kHz: the first Newton iteration      options. The operating point then converges by gmin
    gave NaN, gmin and source stepping failed and the run       stepping at every corner. The shunt draws 1.5 pA from a
    began from the transient fallback.                          summing node at vcm, 7.5 aC a clock at 200 kHz.
18  With rows 16 and 17 in place the slow_cold 200 kHz          The step limit is period/64 but at most 40 ns, so 39 ns at
    response still stopped on a NaN at the clock edge at        200 kHz. A scratch run at slow_cold 200 kHz then passed
    156.25 us. A scratch copy with every cap_cmim replaced by   the edge, at 332 steps a cycle against 266. The 2 MHz
    an ideal capacitor stopped at the same edge, and one with   limit stays 7.8 ns.
    trapezoidal integration stopped at 76 us. KLU had stopped
    at this edge before row 16.
19  The charge-injection bench drove the arrays with ideal      The bench runs the whole core with its real clocks, bias
    phases and held the summing nodes with ideal sources, so    and opamps and reads the charge from each integrator's
    it read -0.005 fC a clock while the startup rows read       balance (section 6).
    about 1 mV at out.
20  At reltol = 1e-3 that charge read up to 0.017 fC away from  The charge deck sets reltol = 1e-4 (within 0.001 fC, 670
    a run at 1e-5.                                              steps a clock).
21  The operating point of the held core failed in 6 of 30      The offset bench ramps the supply and averages the last 2
    mismatch samples of the offset bench, and the transient     us of 40 us.
    fallback left the post-filter about 30 mV from its settled
    level.
22  In the first drawing every finger's poly stopped flush      A 0.18 um poly end cap, a ring of well ties around each
    with its diffusion (122 Gat.c and Act.c errors), PMOS       PMOS row with the n-well grown 3 um, and tap vias only at
    fingers lay up to 23 um from a well tie (LU.a), and tap     the strip ends.
    vias between vss straps left metal2 notches.
23  The first routing ran c1_left beside right2 for 250 um      A vcm shield track in every channel, a fixed spine order
    (31.5 fF into the second integrator on p1e).                and the switch rows beside the spines. The wiring
                                                                capacitance fell from 2220 to 1588 fF and the area from
                                                                84,509 to 69,095 um2.
24  The replica sink M10 sat 57 mV from triode at slow_cold,    M9 at 4u/1u. M10 now keeps 185 mV of margin and the
    because VSG8 and VSG9 took 2.8 V of the 3.0 V supply.       replica carries 9.22 uA against 9.68 uA a unit
                                                                (opamp_zero, slow_cold).
25  Rz was sized for the 2.2 pF of the unity-feedback block     MZ at 20u/1u, sized for 0.82 pF in place (section 2). The
    bench, so in place the zero sat at 0.29 to 0.60 of the      lowest in-place margin is 72.1 deg, against 52.9 deg for a
    second pole and a fixed rppd gave nearly the triode's       fixed rppd.
    margin.
26  The post-filter follower's tail left saturation by 49 mV    The follower runs at quarter current density in both
    at slow_cold for a full-scale step with its overshoot. No   ranges from its own bias line vbn_pf (design review,
    resize of the opamp closed it without breaking the phase    section 4). Its tail margin is 23 mV or more at slow
    margin in place or the second stage's budget (pair          process and 3.0 V, -40 and 125 C.
    400u/1u: 46.5 deg at fast_hot; bias units doubled with a
    200u/1u pair: pm 54.7 and pm_buffers 43.1 deg in place).
27  At 200 kHz the charge deck on the default solver with the   The model's charge deck runs on KLU in both ranges. The
    response bench's 1 pS shunt read -0.25 fC a clock into      cause of the difference was not found.
    sum1 of biquad A, against 0.034 fC on KLU at the same
    tolerance. The shunt's own leak is 0.008 fC a clock.
28  In one 200 kHz mismatch sample at tt (the coupling          The characterisation reruns such a sample with the supply
    capacitor fault's copy) and at fast_hot 2 MHz without       ramped from zero over the first clock period and four
    mismatch the charge deck found no operating point: gmin     cycles of reset. Both reruns converged. Row 34 gives what
    stepping, source stepping and the transient fallback all    the model's own rows then showed of the rerun.
    failed on KLU.
29  The opamp offset bench did not include the vcm filter       The bench includes it. It has not been run since.
    netlist after the core began to instantiate it, so
    ngspice could not build the core.
30  With the logic in the run, d_cosim held every output at     The core's fclk_b, quarter and reset come from XSPICE
    zero at the operating point, so the core started with both  inverters on fclk, quarter_b and an active-low clear_n,
    clock and quarter lines low and the integrators free. The   which the operating point evaluates (commit bd9d351). The
    2 MHz response found no operating point and read -2.636 dB  2 MHz response then read -3.029 dB at tt.
    at fc and +0.875 dB at fc/2 at tt.
31  With the logic in the run, the startup bench on the         The startup bench runs on KLU at 2 MHz, as the response
    default solver stopped on a NaN at fast_hot at 17.8 us,     bench does (commit fb195ad). It then read 1.282, 1.085 and
    when the integrators were released ('trouble with node      0.898 mV at fast_hot, tt and slow_cold. The default solver
    ibias'). The node of origin was not looked for.             with a 1 pS shunt passed fast_hot but stopped at tt.
32  At trtol 14 the slow_cold 200 kHz response stopped on a     Every whole-filter deck keeps trtol 7 (commits 8e4efbd
    NaN at 148.3 us ('timestep too small'). ngspice's debug     and d07e75d), where that run passes; at fast_hot 2 MHz
    output named ibias as the first NaN node, 16 ns after a     trtol 14 had also moved the response by up to 0.042 dB
    master clock edge. The node of origin was not traced.       (section 4.2).
33  The tone fit stopped on a thd record with "time does not    The record reader drops a row that repeats every value of
    rise through the record", because ngspice had stored one    the row before it (commit 5d31fea). A repeated time with
    time point twice at a breakpoint.                           other values still fails.
34  In the CI run on commit 4bfc09f the model read an output    The rerun starts its record at least 6 us after the ramp
    mean 5.10 mV away from the transistors at fast_hot and 2    (eight cycles after reset at 2 MHz, one at 200 kHz). On
    MHz (row model_mean, limit 0.5 mV), where the charge deck   that deck 1, 4, 8 and 16 cycles read the follower's
    ran from the supply ramp (row 28). The post-filter was      offset as -5.42, -1.98, -0.05 and +0.01 mV. model_check
    still rising from the ramp through the record, 0.94 to      at fast_hot and 2 MHz then read 0.281 mV, and the model
    1.66 V, so the follower's offset was read while it          bench's offset at out -1.15 mV in place of -6.53 mV.
    tracked.
35  The first enable of the slow clock-switch pair on clk's     A registered enable, div_fell, set at the clk rising edge
    falling edge was count == 0. count is zero throughout       at which count wraps, so the pair moves only after a real
    reset, so the pair moved in the first clk period after      fall of clk_div. The switch testbench then read 250, 250
    reset and took the low range while range_now moved to the   and 1499 ns and 514.0 periods.
    high range. slow_en rose 3 us after fast_en, the two were
    high together for 1 us, and settled rose too late for the
    switch testbench's range_hi edge at 270 us.
36  The replica carried 0.86 to 1.01 of M7/9, because M10       M7 and M10 at 2.5 um (165.6u and 18.4u) and M9 wider,
    (1 um) sat at 0.32 V of VDS at slow_cold against M7's       which gives M10 0.45 V: 0.95 to 1.00 of M7/9 (section 2).
    1.5 V, and the hv NMOS loses current with VDS even when
    long.
37  At equal density M9 ran at a higher inversion level than    M9 at 2.5 times M8's W/L. R at full and quarter bias now
    M6 because of its body effect, so R fell by 3.3% from       agree within 0.5%.
    full to quarter bias with an exact replica current.
38  DIBL in the saturated M9 against MZ at VDS = 0 raised Rz    M9 and MZ at 2 um.
    most at slow_cold.
39  MZ was sized with 137 fF of own output load, while the      Cw1 140 fF, 165 fF more on the bench's output, and MZ
    drawn biquad C puts about 300 fF of wiring on each          re-centred (62.08u/2u).
    output, and the bench's cap_cmim network has no plate or
    track capacitance.
40  The post-filter tail ran 16 and 28% high at tt from DIBL    Cascode MK at vcm_div: 3 and 6% high, tail margin 32.3 mV
    in MC, whose drain sat near 2 V.                            at slow_cold (22.7 mV before, section 5).
41  opamp_zero's check that its figures are finite never        gt and lt in place of > and <, and the target taken as
    passed: ngspice took ``>`` in a let as an output            real().
    redirect, and comparisons of the AC plot's complex values
    were false.
42  The bus channel's vcm shield of the drawn biquad C was      The shields' tracks are created before that list, and
    never drawn. Its track was created after the list of        each channel holds three vcm tracks. out2 to sum1 fell to
    tracks to draw was made, so out2 ran two pitches from       1.24 fF (section 6.1).
    sum1 (7.59 fF).
43  With the summing-switch dummies moved to the summing        The dummies went back to the right plates, where they
    nodes, every node took 1.43 to 1.66 fC a clock at tt and    give back at the switch's closing what the reset throws
    the offset at out reached -9.73 mV. A dummy on the          away at its opening.
    summing node returns its charge to the same node and
    cancels nothing over a clock.
44  With the right plates moved down beside their summing       The right plates keep the top tracks and each summing
    nodes, their coupling to p1e and p2e no longer balanced,    node runs between two shields below them: 0.107 fC at tt.
    and biquad C's second summing node took 0.189 fC a clock
    at tt (0.243 fC at ff_wcs).
45  In the CI run on commit 3975a37 the 200 kHz response at tt  The three tones come from one behavioural source in the
    found no operating point: the default solver with 1 pS on   response bench, and the solver stays by range. On a
    every node went to NaN through gmin and source stepping     scratch copy the default solver then found the 200 kHz
    and the transient fallback, and rows gain_fc, stop_2fc,     operating point at tt, slow_cold and fast_hot by dynamic
    passband, passband_tt and idd_low gave no value there. The  gmin stepping. KLU at 200 kHz was tried first (CI run on
    three tone sources in series were the difference from the   commit d590fb0): the logic's co-simulation reported time
    feedthrough and model decks, which found it.                reversals, and the three 200 kHz runs reached their
                                                                45-minute time-out after about 53 of 250 cycles.
46  In the CI run on commit 238e4e3 offset_mean read -3.226 mV  Input pair at 70u/1.4u and mirror at 12u/1.5u: opamp
    at tt and 200 kHz (limit 3 mV). The wire loads of section   offset sigma 1.09 to 1.14 mV (estimate), offset_sigma 4.83
    6.1 had raised the offset sigma at out to 7.1 mV: each      and 4.85 mV, offset_mean -0.71 and -0.43 mV. MZ re-centred
    first integrator passes its opamp's offset to out with a    at 60.16u on the pair's gate load; pm 59.64 deg (section
    gain of about 2.4, and the 50 um2 input pair set that       2.1).
    offset's 1.6 mV sigma.
47  In the CI run on commit 1458e86 the transistor run of       The tone deck sets pivrel = 0.1 with KLU and gear
    model_check at fast_hot and 2 MHz stopped on 'timestep too  integration. It ran all six conditions (scratch copies of
    small' at 65.76 us, trouble with node ibias, at a clkgen    that run's decks) and read the five that had run within
    edge, so model_agreement and model_mean had no value        0.004 dB and 0.04 mV of the default, at the same steps a
    there. With ngdebug no node was NaN; itl4 = 500 stopped at  cycle, and -2.995 dB and -0.499 mV at fast_hot and 2 MHz.
    the same instant, and KLU with 1 pS on every node stopped   Trapezoidal integration moved the output mean by 0.65 mV
    at 13.26 us. The default solver and KLU with trapezoidal    at tt and was not taken. The other KLU decks keep the
    integration ran through. KLU in ngspice pivots on a         default: they ran through on 1458e86, though thd had
    relative tolerance alone (pivrel, 1e-3).                    stopped the same way at tt on 238e4e3.
48  Biquad C's opamps were redrawn in 40 fingers each (17.5,    The drawing went back to its 80 fingers, whose widest is
    18.4, 18, 20 and 15.04 um wide) in place of 80, to cut the  10 um. The same range_switch deck with every wider finger
    devices that every step evaluates. In the CI run on commit  split in two, all else alike, found its operating point on
    ed9cb84 the operating point of range_switch and of          KLU by dynamic gmin stepping (980 iterations). Section 4.8
    model_check's transistor runs at tt (both ranges), the      gives the finger counts that the 10 um limit allows.
    decks whose input source is tied to vcm, went to NaN
    through gmin and source stepping and the transient
    fallback on KLU, and switch_phase_min, model_agreement and
    model_mean had no value there. On a scratch copy of the
    range_switch deck KLU with pivrel 0.1 or with 1 pS shunts
    failed the same way, and the default solver reached only
    the transient fallback. The kit's hv MOS are modelled for
    0.3 to 10 um a finger.
49  Each corner dummy plate of biquad C's array (11.2 um) ran   The ring keeps 1.0 um from the plates.
    0.5 um from two sides of the Metal5 vss ring, part of the
    same joined shape, over more than 10 um; M5.f asks 0.6 um
    beside a line wider than 10 um. The kit's deck checks it
    as the separation from the wide parts, which passes a gap
    inside one shape.
50  The opamps' NMOS row in biquad C had its only substrate     A p tap above the row's gates and at both its ends, joined
    tie under the vss track below it. The tops of its 10 um     to the strip below, as the PMOS rows have. No part of
    fingers (M5) lay 21.2 um from it and those of its 9.2 um    N+Activ outside NWell lies over 17.2 um from a tie.
    fingers (M7, M10) 20.4 um: 48 fingers beyond LU.b's 20 um.
    The kit's deck passes an active region that reaches the 20
    um zone at any point.
==  ==========================================================  ==========================================================

4. Simulation cost
==================

4.1 Solver and step
-------------------

The solver settings were chosen from response runs of 250 cycles on the
schematic, one ngspice thread each, with reltol = 1e-3, gear integration and
itl4 = 100 throughout. The runs were made with ``signoff sim`` on commit
1fa911d (2 MHz with KLU), 85736ed (200 kHz with a 40 ns step), 5980dae (the
400-cycle slow_cold run and the 78 ns step) and 8b4f323 (fast_hot without a
shunt), and on scratch copies where the table says so. Wall times were taken
with four to ten other runs sharing the eight cores, so they are upper
bounds. The table below gives each setting that was measured.

============  =======  ================================  ===========  =========  ==============
Corner        Clock    Setting                           Steps/cycle  Wall time  gain_fc (dB)
============  =======  ================================  ===========  =========  ==============
tt            2 MHz    KLU                               253          7.3 m      -3.059
tt            200 kHz  default, 1 pS shunt, 40 ns step   326          9.7 m      -3.025
slow_cold     2 MHz    KLU                               257          7.1 m      -3.078
slow_cold     2 MHz    default, 1 pS shunt (400 cycles)  257          24.7 m     -3.080
slow_cold     200 kHz  default, 1 pS shunt, 40 ns step   329          9.7 m      -3.031
slow_cold     200 kHz  default, 1 pS shunt, 78 ns step   stopped      \          NaN at 156 us
slow_cold     200 kHz  KLU, 1 pS shunt (scratch)         not done     over 10 m  stopped by hand
fast_hot      2 MHz    KLU                               242          6.9 m      -3.052
fast_hot      2 MHz    default, 1 pS shunt               no OP        \          \
fast_hot      2 MHz    default, no shunt (400 cycles)    242          16.8 m     -3.048
fast_hot      200 kHz  default, 1 pS shunt, 40 ns step   315          9.1 m      -3.019
============  =======  ================================  ===========  =========  ==============

Each transient deck therefore switches to KLU at 2 MHz and stays on the
default solver with a 1 pS shunt on every node at 200 kHz, where KLU had not
covered 33 cycles of the slow_cold run in 10 minutes. The step limit is
period/64 but at most 40 ns. Every run in the table that completed began from
an operating point found by gmin stepping.

4.2 Cost of a clock cycle
-------------------------

A 30-cycle tt response at 2 MHz was run on a scratch copy of commit 0a0a6c5
(the whole IP with the logic in the run, schematic with biquad C extracted,
KLU, trtol 7), with ngspice's ``rusage all`` at the end and few other runs on
the machine. Its transient took 44.1 s, of which loading the devices took
37.0 s, factoring 3.5 s and solving 1.1 s. It took 27,164 Newton iterations
for 6,957 time points (3.9 a point) and rejected 1,521 of them. The decks and
netlists are the same on every commit from 0a0a6c5 to the one that carries
this section.

In the steady state a cycle took about 250 points. About 190 of them fell
within 25 ns after the two clock edges, and about 60 lay between the edges at
the 7.8 ns step limit. Within the edges the node that limited the step was
a clkgen node at 97 points, a switch gate or capacitor plate of an array at
73, a phase line at 15 and a line from the logic's bridges at 4. Each edge is a
breakpoint, after which ngspice restarts from a 10 ps step, and the first
seven or so points of each edge are that restart. So the time goes into
device evaluations at the clock edges, set by the clock generator's and the
switches' own transitions.

The same 30 cycles were run with the settings in the table below. The
distance is that of the output record from the trtol 2 run, in uV.

==================================  ===========  ==========  ========  ========
Setting                             Steps/cycle  Iterations  Rejected  Distance
==================================  ===========  ==========  ========  ========
trtol 2                             269          37,643      2,774     \
trtol 7 (every whole-filter deck)   180          27,164      1,521     12.5
trtol 10                            158          25,810      1,364     11.2
trtol 14                            126          20,687      937       13.0
trtol 17                            120          19,330      757       74.1
trtol 20                            115          18,432      788       107.9
trtol 14, step limit period/96      156          20,767      942       27.7
trtol 14, step limit period/32      105          37,144      1,036     49.8
trtol 7, step limit 40 ns           147          48,305      1,663     29.1
trapezoidal integration             123          17,296      781       64.3
chgtol 1e-13                        131          23,029      929       53.8
abstol 1e-10                        179          26,787      1,503     12.2
itl4 at its default                 as trtol 7   as trtol 7  \         \
==================================  ===========  ==========  ========  ========

At 200 kHz the same 30 cycles took 274 steps a cycle and 33,124 iterations at
trtol 7 and 208 and 25,111 at trtol 14. trtol 14 was the one setting that
cut the steps by a quarter without moving the output by more than the trtol 7
run does, so it was carried to full records in every whole-filter deck. At tt
the 250-cycle response read within 0.004 dB of trtol 7. At fast_hot and
2 MHz it read +0.0344, -2.9939 and -35.749 dB at fc/2, fc and 2fc, against
-0.0080, -3.0194 and -35.805 dB at trtol 7 and -0.0054, -3.0194 and
-35.801 dB at trtol 2, so it moved the response by up to 0.042 dB. At
slow_cold and 200 kHz it stopped on a NaN at 148.3 us (section 3, row 32).
Every whole-filter deck therefore stays at trtol 7, and no solver setting
was taken. A cut in the cost of a cycle needs a change of the clock
generator's or the switches' edges, or fewer devices, which are circuit
changes (section 4.8); the runs are cut by their number and length instead
(section 4.3 and the loop bench of section 4.4).

4.3 Record length
-----------------

The tone fit read 400-cycle records of the tt, slow_cold and fast_hot runs
again over their first N cycles. The gain at fc moved from its 400-cycle
figure by at most 0.008 dB at 250 cycles (tt 2 MHz) and by up to 0.027 dB at
225 cycles, so the response bench records 250 cycles. Its supply current is
averaged over cycles 50 to 250, one whole period of the fc/2 tone.

The feedthrough bench records 75 cycles. A 200-cycle tt record in each
range (scratch copy of commit d07e75d, trtol 7, 524 s at 200 kHz and 414 s
at 2 MHz with eight runs on the machine) read 35.728 and 1.0932 uVrms, and
its first N cycles read as below.

========  =======  =======  =======  =======  =======  =======  =======
Clock     40       50       60       75       100      150      200
========  =======  =======  =======  =======  =======  =======  =======
200 kHz   36.483   36.558   36.338   35.808   35.332   35.758   35.728
2 MHz     1.1157   1.1071   1.1006   1.1085   1.1027   1.0933   1.0932
========  =======  =======  =======  =======  =======  =======  =======

So 75 cycles hold the figure within 1.4% of 200 in both ranges, against a
limit of 100 uVrms.

The thd bench records 550 cycles. Its fit starts 25 cycles in, so 550
cycles give 1.05 periods of the fclk/500 tone. An earlier 600-cycle tt record
(trtol 14) read -58.1, -63.0, -72.9, -77.1 and -80.0 dBc over its first 500,
525, 550, 575 and 600 cycles. The 600-cycle record of the CI run on commit
b1bd0a4 (trtol 7) was read again over its first N cycles, with the fit
starting 25 and 50 cycles in, as in the table below.

======  ===========  ===========
Cycles  From 25      From 50
======  ===========  ===========
500     -77.56 dBc   -60.69 dBc
525     -70.94 dBc   -63.65 dBc
550     -76.00 dBc   -76.10 dBc
575     -75.68 dBc   -75.06 dBc
600     -77.37 dBc   -80.17 dBc
======  ===========  ===========

Where the fitted span is under one period of the tone (500 cycles from 25 and
50, 525 from 50) the harmonics and the start-up modes are not told apart and
the figure moves by up to 17 dB. From 550 cycles on, with at least 1.05
periods, the two starts agree within 0.1 dB at 550 cycles, 0.6 dB at 575 and
2.8 dB at 600, and every figure lies 15 to 20 dB inside the stretch limit of
-60 dBc. The bench records 550 cycles, which cuts the run by a twelfth.

The model's charge deck starts half a cycle after its operating point, which
is the reset state, and records four cycles from a tenth of a cycle after the
reset's edge, in place of two cycles of reset and one more before the record.
The tt decks without mismatch of both ranges, written by ``signoff sim`` of
the bench ``model`` on commit 4bfc09f, were run by hand with the old and the
new lengths, four runs at once. The model's charge and offset figures (q1,
q2, e1 and e2 of each biquad) moved by at most 0.0006 fC and 0.0003 mV, and
a run took 23.1 and 23.8 s against 32.7 and 34.5 s. Over the 60 tt samples
of that run the mismatch rows read as in the release run to within 0.007 mV
and 0.0002 dB.

model_check records 175 cycles of the whole filter and of the model from
t = 0 and reads both with the same tone fit (section 9.3).

4.4 Loop bench
--------------

The loop rows first ran on one deck holding three copies of the whole
filter, each in one held clock state, with six AC sweeps a run. They now run
through ``python/loop_bench.py`` on four decks: one for each biquad, whose
two opamps are probed in the three held states with the next biquad in the
same state as their load, and one for the vcm and post-filter followers,
where the post-filter follower is driven through the whole cascade held in
p2, so that vbn carries the filter's seven opamps as in the IP. Each deck
first finds its operating point from scratch, and its sweeps start from that
solution as a nodeset; a fallback to a transient operating point may only
seed the nodeset (design review, case 6.5).

The table compares the two benches at every corner and bias level: the old
deck on a scratch copy of commit 6916c90, the four decks in the CI run of
section 4.7. Each figure is the lowest margin of the integrator opamps, in
degrees.

==================  ===========  ===========  ===========  ===========  ===========  ===========
Bench               tt full      tt quarter   slow_cold    slow_cold    fast_hot     fast_hot
                                              full         quarter      full         quarter
==================  ===========  ===========  ===========  ===========  ===========  ===========
Three filters       76.45        73.59        84.49        80.57        69.62        67.49
Four decks          76.72        73.57        84.55        80.52        69.93        67.53
==================  ===========  ===========  ===========  ===========  ===========  ===========

The followers' lowest margin (row pm_buffers) is 55.03 deg on the old deck
and 55.04 deg on the new, both at fast_hot. The vcm follower reads 0.12 to
1.15 deg lower on the new decks, where vbn carries seven opamps as in the IP
against nineteen in the old deck. A loop run took 513 to 781 s on the old
deck in the scratch runs of this comparison, and 48 to 59 s on the new decks
in the CI run (5.4 core-minutes for the six runs).

4.5 Sign-off run
----------------

The table below gives the wall time of each run in the sign-off run that
``.ci/run`` made on a clean clone of commit 75e8593, with eight runs sharing
the eight cores (biquad C's own configuration ran beside it for its first 277
seconds).

==========================  ============================================
Runs                        Wall time
==========================  ============================================
thd, tt 2 MHz (600 cycles)  1286 s
response, 200 kHz           697 to 721 s (323 steps a cycle at most)
response, 2 MHz             586 to 607 s (238 to 250 steps a cycle)
loop, six runs              553 to 777 s
startup, three corners      477 to 851 s
feedthrough, both ranges    391 and 483 s
postfilter_swing, four      3 to 4 s
Rz fault, six loop runs     395 to 1052 s, in the faults stage
==========================  ============================================

The spec stage took 1777 s and the faults stage 1055 s, so the whole CI took
47 minutes against an aim of 30. The spec stage is close to its CPU total
divided by eight, and the faults stage is set by the slowest loop run of the
planted fault.

4.6 Sign-off run with the logic
-------------------------------

The table below gives the wall time of the longest runs in ``signoff run
--release`` on a clean clone of commit 4fc6013, with six runs at once. A
mismatch sweep ran beside it at lower priority from the start, and a CI run
from its 74th minute, so the times are upper bounds.

==============================  ============================================
Runs                            Wall time
==============================  ============================================
range_switch, tt                2738 s, started in the 51st minute
thd, tt 2 MHz                   1544 s
response, 200 kHz               815 to 849 s
response, 2 MHz                 663 to 696 s
loop, six runs                  590 to 873 s
model_check, six runs           452 to 658 s
feedthrough, both ranges        488 and 558 s
startup, three corners          414 to 432 s
Rz fault, five loop runs        522 to 1744 s, the sixth cut by the time-out
==============================  ============================================

The spec stage took 5814 s and the faults stage reached its 3600 s time-out.
The run starts its benches in the order of the rows that read them, the
locked rows first, so range_switch, read only by the project's own rows,
starts after the model's 60 mismatch samples and runs alone for most of its
46 minutes. The faults stage runs the Rz fault's six loop runs two at a time
beside the capacitor fault's 60 model samples. These two set the wall time.
In ``.ci/run`` on commit 064cef6, started in the release run's 74th minute,
the spec stage took 5951 s and the faults stage 2659 s, 8637 s in all.

4.7 CI after the cuts
---------------------

``.ci/run`` on a clean clone of commit 2d3ff01 with an empty HOME passed in
1967 s: 30 s of build and tests, then the sign-off of both configurations at
once, eskbq6 on eight runs at a time and biquad C's configuration on two
more for its first 283 s. The stage "run times" printed the table below from
the run folders; the runs under 300 s are added from the same folders.

==================================  ===========================================
Runs                                Wall time
==================================  ===========================================
thd, tt 2 MHz (600 cycles)          1428 s
response, 200 kHz                   725 to 746 s
response, 2 MHz                     615 to 641 s (232 to 245 steps a cycle)
model_check, six runs               374 to 527 s (175 cycles)
startup, three corners              436 to 463 s
range_switch, short window          231 s
feedthrough, both ranges            139 and 190 s (75 cycles)
flow                                128 s
model, six corner runs              32 to 105 s (105 s from the supply ramp)
range_settle                        70 s
loop, six runs                      50 to 60 s
model, 60 mismatch samples          25 to 44 s each, 1892 s in all
Rz fault, six loop runs             47 to 72 s, in the faults stage
Capacitor fault, six model runs     29 to 113 s, in the faults stage
==================================  ===========================================

The spec stage took 1740 s and 214.4 core-minutes, the faults stage 194 s
and 10.8 core-minutes, and biquad C's configuration 8.7 core-minutes. Against
the CI run on commit 064cef6 (8637 s), the range switch went from 2738 s to
a 231 s window, the loop bench from 590 to 873 s a run to under a minute, the
Rz fault from up to 1744 s a run to 72 s, and the capacitor fault from 60
mismatch samples to six corner runs. The run starts thd first, and thd alone
takes 1428 s; the rest of the spec stage is about 190 core-minutes, 27 minutes
on the seven other cores, so no order of these runs ends the spec stage much
before 1640 s, nor the whole CI before about 31 minutes. The last 230 s of
the stage ran range_switch, which the project's rows start after the 60
samples of the locked rows, with most cores idle.

So CI misses its aim of 30 minutes by 2.8 minutes on this machine. A second
``.ci/run`` on a clean clone of commit 4e96529, with the same runs and the
same figures, took 2465 s, with 267.4 core-minutes in the spec stage and
every run about a quarter longer, so the same machine alone varies by that
much between runs. On the review's machine of the same kind runs took 1.7 to
2 times the times recorded in these notes, so CI there would take an
estimated 56 to 82 minutes by these two runs: inside one CI run of 120
minutes, but over 60 for most of that range. The remaining lever is the cost
of a clock cycle (section 4.2), set by the clock generator's and the
switches' edges, which this work does not change. A step limit of period/64
in place of period/256 in the model's charge deck (tt sample, both ranges)
moved the charge by up to 0.0016 fC but cut a run only from 28.1 to 22.7 s at
2 MHz and not at all at 200 kHz, and 150 in place of 175 cycles in
model_check moved its figures (section 9.3), so neither was taken.

4.8 Device evaluations a step
-----------------------------

The runs below were made on scratch copies of commit cb4f6c8 with the deck
that ``signoff sim signoff/eskbq6.toml response --corner tt --at fclk=2e6``
writes, cut to 16 or 30 cycles, one ngspice thread a run.

Where the time goes. perf on a 16-cycle run put 54% of the time in the PSP
model's evaluation, 15% in the maths library that it calls (pow, log, exp)
and most of the rest in ngspice itself. callgrind on a 2-cycle run counted
428 PSP evaluations a Newton iteration, about 20,400 instructions each, 57%
of the run's instructions with the calls that they make. The number of
iterations is set by the points at the clock edges (section 4.2), and the
cost of each by the number of MOS devices. The whole filter with the logic
holds 422 of them:

==============================  ========
Block                           Devices
==============================  ========
Biquad C, extracted             196
clkgen                          60
Biquads A and B, schematic      58 each
Bias                            16
Kit buffers of the logic lines  12
vcm and post-filter followers   11 each
==============================  ========

Each finger of the drawing is a device of the extraction: each opamp of
biquad C is 73 fingers and seven dummies, against 11 devices in the
schematic. The same 2-cycle run with biquad C from its schematic (58
devices) made 290 evaluations an iteration and 30% fewer instructions in all.

The clock edges. Around one edge of the steady state (tt, 2 MHz) the points
fall on clkgen's chain one stage after another: the level shifter from 2.2
to 3.5 ns after the master edge, the NOR output a1 to 4.7 ns, b1 and p1e to
5.2 ns, the delay node c1 to 8.3 ns, d1 and p1 to 9.7 ns, then the other
NOR's a2 and its chain to p2 at 16.8 ns, and the slow tail of a2 to 37 ns.
That is about 95 points an edge, at about four Newton iterations a point, all of
them the clock generator's own transitions and the switches that they
drive. The master clock and the logic's bridges take the first four points.

Step limit at 200 kHz. The 200 kHz decks hold the step at 40 ns (section
4.1, row 18 of section 3). 60-cycle responses at tt, slow_cold and fast_hot
(records of the CI run on commit b1bd0a4 cut to 60 cycles) with 40 ns, with
period/64 (78 ns) and with period/32 ran through, slow_cold past the 156 us
edge of row 18. Against 40 ns, 78 ns cut the steps a cycle from 295 to 308
to 238 to 251 but the Newton iterations by only 8%, and period/32 by 12%,
because the points between the edges take two iterations each. The outputs
stayed within 26 uV of the 40 ns runs. This is worth about 35 s of CI and
was not run over a whole record at every corner, so the limit stays.

Fewer fingers. Biquad C's opamps were redrawn in 40 fingers each (the pair
as four 17.5 um fingers each, M7 as nine 18.4 um units), 116 devices in the
cell and 342 in the whole filter. Two 16-cycle runs of the tt 2 MHz deck,
side by side, took 22.16 s on the old extraction and 18.08 s on the new,
with 7,850 and 7,853 Newton iterations, so a step cost 18% less. The cell
came to 76,687 um2 (from 107,433) with 1940 fF of wiring (from 2430), and
bqc_loop's lowest margin to 63.09 deg (from 59.24). But the kit models its
hv MOS for 0.3 to 10 um a finger, and the CI run on that drawing lost three
operating points at tt (section 3, row 48), so it was withdrawn. Within
10 um a finger, with the pair in ABBA and M7 in whole units of M10, an
opamp needs at least 58 fingers and its seven dummies against 80: about 30
fewer devices in the cell, 7% of the whole filter's, which is not worth a
new drawing. The cost of a step is therefore set by the circuit: clkgen's
chain of transitions at each edge and the filter's 422 devices.

4.9 CI on commits ed9cb84 and 7908332
--------------------------------------

``.ci/run`` ran on clean clones with an empty HOME, nothing else simulating
on the machine. On commit ed9cb84 (biquad C in 40 fingers an opamp, thd at
550 cycles) it took 2170 s and failed on the three operating points of
section 3, row 48: spec stage 2051 s and 265.5 core-minutes, faults stage
80 s, thd 1874 s, responses 796 to 1061 s. On commit 7908332 (the 80-finger
drawing again, thd at 550 cycles) it passed both configurations with 29 of
29 spec items and an empty pending list in 2725 s: spec stage 2568 s and
316.9 core-minutes, faults stage 120 s and 3.9 core-minutes, biquad C's
configuration 553 s and 16.8 core-minutes. The table gives its longest runs.

==================================  ===========================================
Runs                                Wall time
==================================  ===========================================
thd, tt 2 MHz (550 cycles)          2059 s
response, 200 kHz                   1220 to 1280 s
response, 2 MHz                     918 to 980 s
model_check, six runs               583 to 826 s
startup, three corners              599 to 694 s
==================================  ===========================================

Every figure equals that of the CI run on commit b1bd0a4 but thd, -76.00 dBc
over 550 cycles against -77.37 dBc over 600 (section 4.3). The same response
decks took 918 to 1280 s here against 706 to 954 s on b1bd0a4, a third
longer, and thd 3.7 s a cycle against 3.0 s, so the machine itself ran about
30% slower than in that run. CI stays over its aim of 30 minutes: 37.6
minutes on b1bd0a4 and 45.4 minutes here for the same runs. What is left to
cut is the cost of a step, which the circuit sets (section 4.8).

5. Post-filter input headroom
=============================

The post-filter follower's input swings with the signal. At slow_cold (3.0 V,
-40 C) a full-scale step with overshoot brings it to 0.86 V, where the pair's
threshold is 0.76 V and VGS1 is 0.77 V. The block bench ``postfilter_swing``
reads a tail margin (VDS minus Vdsat) of -49 mV there, so the tail leaves
saturation. The follower still tracks to -0.37 mV at DC, but CMRR and
distortion at that point were not checked.

Wider bias units lower the sink Vdsat but move the sinks towards weak
inversion, where the second-stage current rises above its budget. A wider or
shorter pair lowers VGS1 by about 18 mV per doubling of W/L and costs phase
margin or DC gain. The sweep below was run at slow_cold on scratch copies of
the opamp and bias with the block benches. None of its variants meets every
opamp budget, so the case stays open.

=========================  ============  ====================================
Variant                    Tail margin   What breaks
=========================  ============  ====================================
As designed                -49 mV        tail out of saturation
Bias unit 2x               -28 mV        second stage 101.4 uA (+12.6%)
Bias unit 4x               -13 mV        second stage +15%, settling 122 ns
Pair 200u/0.5u             +7 mV         phase margin 53.4 deg
Unit 4x, pair 100u/1u,     +10 mV        second stage +15%, replica -12%
Cc 2.04 pF
Unit 4x, pair 100u/0.5u    +28 mV        DC gain 63.6 dB, margin 58.9 deg
=========================  ============  ====================================

Longer sinks, a PMOS-input follower or a level-shifted post-filter remain to be
studied.

The follower now runs from a bias line of its own, vbn_pf, at a lower tail
current (design failures, section 3). vbn_pf is made by MC, a copy of one
reference unit, through the PMOS mirror MP1/MP2 into the post-filter diodes
MD1/MD2. MC's drain sat at 1.7 to 2.7 V against the reference diode's 0.6 to
0.8 V, so DIBL ran MC's current 10 to 25% above a unit (scratch deck) and the
post-filter tail 16 and 28% high at tt. A cascode MK (one unit, gate at
vcm_div) now holds MC's drain at 0.5 to 1.0 V. The table gives the effect at
tt (bias_levels) and on the row postfilter_headroom (postfilter_swing,
slow_cold), on the schematic.

===========================================  =============  =============
Figure                                       c989bf8        d47285a
===========================================  =============  =============
Post-filter tail at tt, full / quarter (uA)  11.64 / 12.83  10.33 / 10.61
Tail margin, full bias, -40 / 125 C (mV)     27.1 / 84.6    33.0 / 89.7
Tail margin, quarter bias, -40 / 125 C (mV)  22.7 / 80.0    32.3 / 88.2
===========================================  =============  =============

6. Switch charge and offset
===========================

The block bench ``array_charge`` runs the whole core at tt and 2 MHz with the
input held at the IP's own vcm through 1 kOhm, so the arrays see the real
clock generator with its line loads, the real bias and vcm follower and each
biquad's own opamps. ``python/charge.py`` reads the charge that enters each
summing node once a clock from the integrator's charge balance, sampled 3 ns
before the phase edges, with the summing node's error from vcm taken as the
opamp's offset in place. The deck sets reltol = 1e-4, which reads within
0.001 fC of a run at 1e-5. A run with 5 mV added at the input read 0.7582 fC
more into biquad A's first summing node, against C1 times 5 mV = 0.7580 fC.

The table below gives the figures of that bench on branch commit 825edca (the
schematic, before the opamp resize of the replica and Rz devices, which does
not touch the input pair).

========================  =======  =======  =======
Figure                    A        B        C
========================  =======  =======  =======
Charge into sum1 (fC)     0.033    0.055    0.076
Charge into sum2 (fC)     0.106    0.101    0.078
Offset at biquad output   -0.54    -0.14    -0.69
(mV)
========================  =======  =======  =======

The charge and offset predict -0.85 mV at out, of which the switch charge
gives -0.36 mV and the opamps' offsets -0.49 mV. A startup run at tt and
2 MHz on the same commit read -0.99 mV from vcm. The remaining 0.15 mV has
not been accounted for.

6.1 Wire loads, shields and dummies
-----------------------------------

Routing of the summing nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every channel of the drawn biquad C carries three vcm shield tracks. From the
bottom, a channel holds its supply track, in, the left plates, out1 and
out2, then vcm, sum1, vcm, sum2 and vcm, and the right plates keep the top
two tracks next to the switch rows and the array. In the gate channel of the
opamps the order is vbn, vss, sum2, vcm, sum1, so vbn no longer runs beside
sum2. The spines end with vss, vbn, vcm, sum1, right1, right2 and sum2.

Before this change the bus channel had no vcm track at all. The shield's
track was created after the list of tracks to draw had been made, so it was
never drawn, and out2 ran two pitches from sum1 over the width of the array.

The table below gives the coupling capacitances of the extracted cell
(``signoff extract signoff/biquad_c.toml``) on commit c989bf8 and on commit
02428b4.

=============================  ==========  ==========
Coupling                       c989bf8     02428b4
=============================  ==========  ==========
out2 to sum1                   7.59 fF     1.24 fF
vbn to sum2                    13.01 fF    0.64 fF
vcm to sum1                    32.65 fF    82.22 fF
vcm to sum2                    0.75 fF     65.94 fF
sum1 to sum2                   48.30 fF    6.36 fF
=============================  ==========  ==========

The remaining 1.24 fF from out2 to sum1 is 0.8% of C3. The cell grew from
69,095 to 73,621 um2, and its wiring capacitance from 1604 fF to 1806 fF, most of it on vcm.

The right plates must keep the top tracks. With each summing node low in the
channel between a shield and its own right plate, the right plates' coupling
to p1e and p2e no longer balanced. Weighted by the clock swing and the phase
in which each right plate is reset, the extraction gives 0.107 fC a clock of
clock charge into right2 against 0.022 fC on top, and ``array_charge`` read
0.189 fC into the second summing node of biquad C on commit d1520f0 against
0.107 fC with the right plates on top on commit 02428b4 (tt, 2 MHz). Copies with the old order of the gate
channel (0.191 fC), the old input pair (0.192 fC) and both right plates
together above a shielded sum2 (0.185 fC) did not change it.

Input pair and capacitor centroids
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 and M2 are drawn as ten fingers each in the order ABBA repeated five
times, so both devices have their centroid at the middle of the twenty
fingers: first 5 um fingers (50 um by 1 um), now 7 um fingers (70 um by
1.4 um, section 2.1). The old order ABBAABBAAB put them at 5.4 and 5.6
finger pitches.

CA's centroid was read from the placement of the layout script, weighted by
area. Its 0.35-unit fraction sat in column 2 against a whole unit in column
10, which put the centroid 0.150 column pitch (3.06 um) right of the array's
centre, not 0.24. The fraction is now split into two units of 8.21 um at both
ends of row 3, so CA holds 16 whole units and two of 0.674 unit (17.348
units, against 17.35 designed), centred on column 6. C2 lies 0.143 column
pitch left of centre (its 0.1-unit part is in column 3) and CB 0.026 column
pitch right of it. Both were left as they are.

Summing-switch dummies
~~~~~~~~~~~~~~~~~~~~~~

The half-size dummies of the switches between each right plate and its
summing node stay on the right plates. A dummy on the right plate takes its
channel charge from the right plate when the summing switch opens, and p1e
or p2e then resets that plate to vcm, but it gives the same charge to the
island of summing node and right plate when the switch closes. Over a clock
it returns the half of the switch's own charge that the reset throws away. A
dummy on the summing node takes and returns its charge on the same node and
cancels nothing over a clock.

Both placements were simulated with ``array_charge`` at 2 MHz on the same
layout and wire loads (commits d1520f0 and d8340cc). The table below gives
the charge into each summing node of A, B and C.

============================  ====================  ====================
Figure                        Dummies on right      Dummies on summing
                              plates (d1520f0)      nodes (d8340cc)
============================  ====================  ====================
Charge at tt                  0.033 to 0.189 fC     1.43 to 1.66 fC
Charge at ff_wcs              0.063 to 0.243 fC     1.65 to 1.86 fC
Offset at out, tt             -1.06 mV              -9.73 mV
Offset at out, ff_wcs         -1.15 mV              -10.12 mV
============================  ====================  ====================

Wire loads of biquads A and B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until A and B are drawn their arrays carry estimates from the extraction of
biquad C on commit 02428b4. Each net's extracted capacitance, to every other
net, is split into a part that follows its units and a routing part. The
part a unit comes from the two integrating capacitors' nets, which differ
mainly in units, with their coupling to the vcm shields counted as routing:
4.30 fF a unit on a top plate (sum1 and sum2) and 3.34 fF a unit on a bottom
plate (out1 and out2). The routing part is scaled by the array's unit count,
42.52 units for A and 37.98 for B against 52.71 for C (0.807 and 0.721). Each
bottom plate carries its part on its own unit (Cp), and each net's Cw
carries the rest.

The table below gives the totals a net.

==========  ===========  ==========  ========  ========
Net         C extracted  Routing     A         B
==========  ===========  ==========  ========  ========
sum1        207.22 fF    132.60 fF   239.3 fF  195.2 fF
sum2        246.46 fF    116.31 fF   127.2 fF  130.1 fF
right1      85.63 fF     77.03 fF    70.7 fF   64.1 fF
right2      78.28 fF     64.95 fF    61.0 fF   55.5 fF
c1_left     70.75 fF     67.40 fF    57.7 fF   51.9 fF
c3_left     65.49 fF     62.15 fF    53.5 fF   48.1 fF
c2_left     87.19 fF     80.16 fF    68.0 fF   61.2 fF
c4_left     70.94 fF     67.59 fF    57.9 fF   52.1 fF
out1        162.24 fF    104.21 fF   187.0 fF  152.6 fF
out2        235.11 fF    133.90 fF   133.9 fF  132.5 fF
==========  ===========  ==========  ========  ========

In the drawn cell the first opamp's output crosses the second opamp to reach
the array (out1_amp 126.7 fF against out2_amp 86.4 fF), so the netlists of A
and B add 40.3 fF on out1. The opamp's own output load stays in its
schematic. The opamp rows now set the width of biquad C, so scaling the
routing by unit count may make it light for A and B by up to 24% and 39%.

The old estimates were 5 fF on each summing node, 3 fF on each right plate,
2 fF on each left plate, 10 fF on each output and 8.6 fF a unit on every
bottom plate.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The block benches ran at tt on commit c989bf8 (before) and on commit 02428b4
(after), with ``signoff sim signoff/eskbq6.toml BENCH --corner tt -j 1``.
array_charge ran at 2 MHz (``--at fclk=2e6``) and opamp_offset at both bias
levels (``--at quarter=0,1``). Biquad C is the extracted cell in both, and A
and B are the schematics. The table below gives the main figures.

=====================================  ====================  ====================
Figure (tt)                            c989bf8               02428b4
=====================================  ====================  ====================
Charge into sum1, A, B, C              0.033, 0.056, 0.096   0.052, 0.060, 0.092
                                       fC                    fC
Charge into sum2, A, B, C              0.105, 0.101, 0.115   0.076, 0.075, 0.107
                                       fC                    fC
Offset at out from charge and opamps   -0.96 mV              -1.05 mV
Opamp offset in place, full bias       -0.161 mV (A, B),     -0.163 mV (A, B),
                                       -0.191 mV (C)         -0.193 mV (C)
Opamp offset in place, quarter bias    -0.099 mV (A, B),     -0.099 mV (A, B),
                                       -0.113 mV (C)         -0.114 mV (C)
CA of C from cap_ratio                 2630.63 fF            2630.44 fF
Gain at fc from the ratios             -3.0050 dB            -3.0044 dB
=====================================  ====================  ====================

The crossings were run with ``signoff sim benches/crossings.toml
array_charge --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --at fclk=2e6
-j 1``. The table below gives the largest charge into a summing node at each
crossing and the offset at out.

=============  =====================  =====================
Crossing       c989bf8                02428b4
=============  =====================  =====================
ss_cold_high   0.137 fC (C sum2),     0.126 fC (C sum2),
               -1.02 mV               -1.14 mV
ff_hot_low     0.116 fC (C sum2),     0.108 fC (C sum2),
               -1.00 mV               -1.07 mV
ss_bcs         0.080 fC (C sum2),     0.075 fC (C sum2),
               -0.93 mV               -1.00 mV
ff_wcs         0.172 fC (A sum2),     0.153 fC (C sum2),
               -1.07 mV               -1.17 mV
=============  =====================  =====================

At the ff_wcs crossing A's and B's second summing nodes fell from 0.172 and
0.166 fC to 0.119 fC, inside the 0.15 fC that the offset budget allows a
node, and biquad C's second summing node became the largest at 0.153 fC,
0.003 fC over it. Every other node at every crossing stays inside. The
offset at out that the charges and opamp offsets give grew by 0.07 to
0.12 mV at every crossing and reaches -1.17 mV against the 1 mV budget for
systematic offset, far inside the 3 mV limit on the mean offset.

The model bench ran with ``signoff sim signoff/eskbq6.toml model --corner tt
--at fclk=2e5,2e6 -j 1``, each range without mismatch and over 30 mismatch
samples. The table below gives its rows.

=====================================  ====================  ====================
Row (tt)                               c989bf8               02428b4
=====================================  ====================  ====================
model_gain_fc, 200 kHz and 2 MHz       -3.025, -3.065 dB     -3.024, -3.064 dB
gain_fc_mismatch, all 60 samples       -3.129 to -2.951 dB   -3.128 to -2.951 dB
offset_sigma, 200 kHz and 2 MHz        5.27, 5.01 mV         7.09, 7.13 mV
offset_mean, 200 kHz and 2 MHz         1.03, 0.64 mV         0.75, 1.09 mV
=====================================  ====================  ====================

The offset sigma grows from about 5.1 to 7.1 mV (limit 10 mV), because the
right plates now carry 55 to 71 fF in place of 3 fF, and part of each
charge spread follows the opamp offset through the plate parasitics
(section 7).

7. Mismatch spreads
===================

Three block benches ran 30 fixed-seed samples at tt on branch commit 825edca,
on the schematic. ``opamp_offset`` holds the core in reset with the clock
stopped, so every opamp sits at unity gain inside its array, and reports the
offset of all eight opamps. ``array_charge`` gives the charge per clock into
each summing node. ``cap_ratio`` measures each array's capacitors through the
held switches, and ``python/capratio.py`` turns their ratios into gain at fc
through the z-domain response of ``python/filter_design.py``. The kit draws
one cap_cmim mismatch factor per instance (0.1% for a 10 x 10 um unit), and
each sample of signoff loads that draw.

The spreads are given in the table below.

=====================================  ====================  ===================
Figure                                 Mean                  Sigma
=====================================  ====================  ===================
Opamp offset in place, full bias       -0.14 mV              1.63 mV
Opamp offset in place, quarter bias    -0.08 mV              1.67 mV
Charge into sum1, A, B, C (2 MHz)      0.022, 0.069, 0.074   0.045, 0.039, 0.036
                                       fC                    fC
Charge into sum2, A, B, C (2 MHz)      0.104, 0.100, 0.070   0.051, 0.048, 0.035
                                       fC                    fC
Capacitor ratios                       as designed           0.07 to 0.13%
Gain at fc from the ratios             -3.005 dB             0.028 dB
=====================================  ====================  ===================

The model characterises each of its mismatch samples with three separate
decks (the capacitors through the held switches, one opamp, and the core's
charge and offsets), each with its own mismatch draw from the sample's seed.
Its capacitor, offset and charge spreads therefore come from independent
draws and not from one sample of one core. The opamp offset sigma lay above
the 1.5 mV of the opamp budget; the input pair of section 2.1 brings it to
1.06 mV (commit 4c4452e). Between 0.4
and 0.7 of each charge spread follows the opamp offset through 10 to 22 fF of
right-plate parasitics, so charge and offset must not be drawn independently
in the model. Every C1/CA and C2/CB ratio moves the gain at fc by +0.087 dB per
percent and every C4/CB ratio by -0.087 dB per percent.

From these spreads, as estimates and not as model figures, the output offset
has a mean of -1.1 mV and a sigma of 4.7 mV over the 30 ``array_charge``
samples (sqrt(13) times 1.63 mV gives 5.9 mV), against 3 mV and 10 mV. The
gain at fc of every sample should lie within about -3.2 to -2.9 dB, against
-3.0 dB +/-0.6 dB. The mean of 30 samples has a spread of its own of about
1.1 mV, so a 30-sample draw can exceed the 3 mV mean in about 3% of draws.

8. Corner crossings
===================

Each block's shortest bench ran once at the crossings that the specification's
ranges allow, outside CI, with ``make -j2 crossings`` on commit a900f8e (the
schematic). The corners are defined in ``benches/crossings.toml``: ss at
-40 C and 3.6 V, ff at 125 C and 3.0 V, and passives against transistors (ss
with bcs resistors and capacitors, ff with wcs, both at the sign-off corners'
supply and temperature). vddl is 1.08 V at the ss crossings and 1.32 V at the
ff ones. The whole run took 4.5 minutes on two cores. The table below gives
the main figures in the order ss -40 C 3.6 V, ff 125 C 3.0 V, ss bcs, ff wcs.

==================  ==============================================  ======
Bench               Main figures                                    Works
==================  ==============================================  ======
opamp_loop          margin in integrator load, full bias: 72.3,     yes
                    63.6, 69.6, 67.5 deg; at unity gain 59.0,
                    50.2, 56.3, 54.3 deg; DC gain 73.9 dB or more
opamp_settle        slew 17.1, 21.2, 21.0, 17.2 V/us; 0.1%          yes
                    settling 98, 125, 109, 132 ns (192 ns window)
bias_levels         tail 40.0, 40.5, 38.7, 41.5 uA; replica 10.07,  yes
                    10.11, 9.22, 10.62 uA; post-filter tail 11.9,
                    11.5, 10.8, 12.3 uA
clkgen_phases       gap 5.99, 8.62, 6.53, 7.88 ns; lead 3.74 to     yes
                    5.67 ns; edges 1.73 ns or faster
array_charge        charge into sum1 of C 0.114, 0.100, 0.066,      yes
                    0.145 fC; into sum2 of A 0.131, 0.109, 0.056,
                    0.172 fC; offset at out -1.03, -1.01, -0.94,
                    -1.09 mV
postfilter_swing    tail margin at both bias levels, -40 and 125    yes
                    C: 256, 97, 23 and 335 mV or more
==================  ==============================================  ======

The charge into the second summing node of biquads A and B reaches 0.172 and
0.166 fC at ff with wcs passives, above the 0.15 fC that the offset budget
allows a node, and the offset at out reaches -1.09 mV against the 1 mV budget
for systematic offset. Both stay far inside the 3 mV limit on the mean
offset. The unity-gain margin of the block bench falls to 50.2 deg at ff,
125 C and 3.0 V. The integrators see a feedback factor near one only with
their reset closed, which the whole filter's loop bench covers in place. That
bench, run at the same crossing on the same commit, read pm 75.4 deg and
pm_buffers 56.6 deg as the lowest over both bias levels.

9. Real-number model
====================

9.1 Equations
-------------

``model/eskbq6_model.sv`` updates each integrator once a clock from its charge
balance, with voltages taken from vcm. Integrator 1 of each biquad transfers
on p2 and integrator 2 on p1. With the summing node at ``s = vos - out/A``,

* integrator 1: ``CA (s - out1) + C1 (s - in) + C3 (s - out2) = qa + Q1``,
* integrator 2: ``(CB + C4)(s - out2) + C2 s = qb - C2 out1 + Q2``,

where qa and qb are the charges left on the integrating capacitors and out1
is the value that C2 sampled at the end of p2. Each output settles towards its
balance by ``exp(-t/tau)`` with ``tau = 1/(beta GBW)`` over the phase time t,
where beta is the integrating capacitor over the whole island. Between
transfers each output relaxes with the integrating capacitor alone in
feedback. The held output of biquad C drives the Sallen-Key post-filter, a
two-pole section solved exactly over each step of a twentieth of the clock
period, and the follower's offset is added at out.

With the design capacitors, 300 dB of gain and full settling, the model
reproduces the z-domain response of ``python/filter_design.py`` times the
hold's sinc within 0.001 dB at fc/2, fc and 2fc in both ranges
(``tests/test_model.py``).

9.2 Parameters
--------------

``python/characterise.py`` runs three short decks through the sample's own
models and netlist, one ngspice thread each, and writes the parameters
below into the run folder. The charge, the opamp offsets in place and the
phase time come from one transistor run of the whole core, because about half
of each charge spread follows the opamp offset through the plate parasitics.

==========================  ==============================================================
Parameter                   Source
==========================  ==============================================================
C1 to C4, CA, CB            ``cap_ratio`` block deck, through the held switches. Each must
                            lie within 5% of its drawn cap_cmim size in the netlist.
Q1, Q2 a clock              ``benches/model/charge.sp``, the core at the sample's clock
                            with its input at vcm, read as in section 6
vos1, vos2, post offset     the same run, each summing node and the follower from vcm
Phase time                  the same run, the shorter mean width of p1e and p2e
Opamp gain, GBW             ``benches/model/opamp.sp``, open loop at the range's bias
Post-filter f0, Q           the same deck, from 1/H at 50 kHz
==========================  ==============================================================

The charge deck first recorded 2 cycles of reset, 1 to settle and 4 to
read, at reltol = 1e-4, on KLU in both ranges. At tt and 2 MHz without
mismatch it read the charge within 0.0007 fC and the offset at out within
0.004 mV of the 14-cycle deck of section 6, in 34 s against 56 s. At
reltol = 1e-3 it moved the charge by up to 0.024 fC and the offset by
0.18 mV, so that setting was not kept. It now starts half a cycle after its
operating point, which is the reset state, and reads four cycles from a tenth
of a cycle after the reset's edge (section 4.3). A sample whose operating
point fails is rerun from a supply ramp with four cycles of reset and one
more before the record, because the bias is still settling there. For the benches ``model``
and ``model_sweep`` the model runs 800 clock periods to let the start-up
modes decay and reads the gain and mean over the next 400, in under 0.5 s.
For ``model_check`` it is recorded from t = 0 instead (section 9.3).

9.3 Results
-----------

The figures below come from the model fed by schematic block benches,
``signoff sim`` of the benches ``model`` and ``model_check`` on branch
commit b5ae93f (the fast_hot and 200 kHz slow_cold checks on the next commit,
which adds the rerun), one thread a run and three runs at once. A sample cost 33 s
on average and 39 s at most, of which the charge deck took all but 1.5 s.

The mismatch rows were read over 30 fixed-seed samples at tt, as given in
the table below.

=========================  ==================  ==================  ==============
Figure                     2 MHz               200 kHz             Limit
=========================  ==================  ==================  ==============
Gain at fc, mean           -3.063 dB           -3.023 dB
Gain at fc, range          -3.129 to -2.991    -3.089 to -2.951    -3.6 to -2.4
Gain at fc, sigma          0.028 dB            0.028 dB
Offset at out, mean        0.63 mV             1.03 mV             -3 to 3
Offset at out, sigma       5.01 mV             5.27 mV             at most 10
Wall time, 30 samples      16.8 min            17.1 min
=========================  ==================  ==================  ==============

The agreement with the transistors was read by ``model_check``, which runs
the whole filter (schematic) for 200 cycles with a 0.15 V tone at fc and
characterises the model at the same corner. Its results are given in the
table below.

===========  =======  ============  ==========  =========  =========
Corner       Clock    Transistors   Model       Error      Wall time
===========  =======  ============  ==========  =========  =========
tt           2 MHz    -3.0517 dB    -3.0646 dB  0.013 dB   7.1 min
tt           200 kHz  -3.0242 dB    -3.0245 dB  0.0003 dB  8.0 min
slow_cold    2 MHz    -3.0691 dB    -3.0828 dB  0.014 dB   6.2 min
slow_cold    200 kHz  -3.0245 dB    -3.0271 dB  0.0025 dB  7.5 min
fast_hot     2 MHz    -3.0401 dB    -3.0517 dB  0.012 dB   6.3 min
fast_hot     200 kHz  -3.0204 dB    -3.0219 dB  0.0015 dB  7.5 min
===========  =======  ============  ==========  =========  =========

The tone run was then moved onto the IP netlist with the logic in the run
(commit 6932bb9, at tt only), where the transistors read -3.0471 and -3.0233
dB at fc at 2 MHz and 200 kHz and the model differed by 0.0175 and 0.0012 dB.

At fast_hot and 2 MHz the charge deck found no operating point and the
characterisation reran it from the supply ramp (section 3, row 28). That run
read -6.5 mV at out without mismatch, which row 34 of section 3 traced to the
post-filter still rising from the ramp.

The two gains above were measured two ways: the transistors by a 200-cycle
tone fit with start-up terms, the model by a single-bin DFT over cycles 800
to 1200 of a settled run, and on one model record the two methods differ by
more than the agreement in the table (design review, case 6.2). model_check
now gives both sides the same tone (0.15 V at fc, one constant in
``python/characterise.py``) from the same release of the integrators'
reset: the model's clock starts at the first fall of the transistors' reset
line, both are recorded from t = 0 over 175 cycles, and both records are read
by the same tone fit, whose DC term gives the output's mean. On the CI run's
records, the fit over their first 150 cycles moved the transistor gain by up
to 0.025 dB and its mean by up to 0.3 mV from the 175-cycle fit, and over
125 cycles by up to 0.22 dB and 2.9 mV, so 175 cycles are kept (records of
the CI run on commit 4bfc09f). The table gives the CI run on commit 2d3ff01
(section 4.7). Its figures equal those of the run on 4bfc09f at every corner
but fast_hot and 2 MHz, where the fix of row 34 came between them.

===========  =======  ============  ==========  ==========  ===============  =========
Corner       Clock    Transistors   Model       Gain error  Mean error (mV)  Wall time
===========  =======  ============  ==========  ==========  ===============  =========
tt           2 MHz    -3.0543 dB    -3.0607 dB  0.0064 dB   0.367            374 s
tt           200 kHz  -3.0232 dB    -3.0228 dB  0.0004 dB   0.278            527 s
slow_cold    2 MHz    -3.0837 dB    -3.0787 dB  0.0050 dB   0.115            409 s
slow_cold    200 kHz  -3.0241 dB    -3.0246 dB  0.0004 dB   0.127            473 s
fast_hot     2 MHz    -3.0475 dB    -3.0480 dB  0.0005 dB   0.281            472 s
fast_hot     200 kHz  -3.0206 dB    -3.0212 dB  0.0006 dB   0.252            466 s
===========  =======  ============  ==========  ==========  ===============  =========

The wall times are with eight runs on the eight cores. The means lie between
-0.7 and -1.9 mV on the transistors. At tt, a scratch copy of commit 4bfc09f
whose model leaves out the switch charge (Q1 and Q2 of every biquad) read
mean errors of 0.735 mV at 200 kHz and 0.843 mV at 2 MHz, so the 0.5 mV limit
of row model_mean sees the switch charge. The tone deck runs on KLU in both
ranges, because the output's mean is a figure here and the default solver
with its 1 pS shunt moves the charge at 200 kHz (section 3, row 27).

The model's magnitude response at tt without mismatch, from ``make
model_sweep`` (59 s), reads -0.008, -0.010, -3.065, -36.35 and -132.5 dB at
fc/10, fc/2, fc, 2fc and 10 fc at 2 MHz, and -0.005, +0.000, -3.024, -36.12
and -119.3 dB at 200 kHz. The CSV files are written under ``build/model``.

With biquad A's C2 at half its area (the planted fault), the model bench at
tt read -9.33 dB at fc at 2 MHz in two samples and -9.29 dB at 200 kHz in one,
against -9.38 dB from the z-domain design. The second 200 kHz sample of that
run found no operating point (section 3, row 28).

``make model_mismatch`` (300 samples in each range, three runs at once) was
run on a clean clone of commit 4fc6013. It finished all 300 samples at
200 kHz, and was stopped after 156 samples at 2 MHz to free the cores for a
CI run. No sample lay outside the gain_fc_mismatch limit of -3.6 to -2.4 dB.
The table gives the figures of the finished samples.

==========================  ===================  ===================
Figure                      200 kHz, 300         2 MHz, 156
==========================  ===================  ===================
Gain at fc, range           -3.106 to -2.950 dB  -3.134 to -2.990 dB
Gain at fc, mean and sigma  -3.024, 0.026 dB     -3.063, 0.025 dB
Offset at out, mean         -0.12 mV             -0.27 mV
Offset at out, sigma        6.49 mV              6.43 mV
Offset at out, range        -20.1 to 23.2 mV     -20.0 to 20.4 mV
==========================  ===================  ===================

The 30 samples of the sign-off run read an offset mean of 1.03 and 0.63 mV
and a sigma of 5.27 and 5.01 mV. With a sigma near 6.5 mV the mean of 30
samples has a standard error of about 1.2 mV, so the 3 mV limit of
offset_mean is about 2.5 standard errors from zero. Samples 1 to 30 have
the sign-off run's seeds and read the same gains, so the sweep is not
independent of it. Two samples (237 at 200 kHz, 34 at 2 MHz) needed the
supply-ramp rerun of the charge deck (section 3, row 28).

10. Range-control logic
=======================

range_ctrl runs on vddl from the 2 MHz master clock clk. It divides clk by 1
or 10, switches fclk between the two with a glitch-free multiplexer, sets
quarter with the low range and raises settled once the filter has run 512
whole fclk periods in the new range. Every register is cleared through a
two-stage reset synchroniser, which rst_n clears at once and which releases
on the second clk rising edge after rst_n rises.

10.1 Registers
--------------

The design holds the following 29 flip-flops.

==================  ====  =================  ==========================================
Register            Bits  Clock              Function
==================  ====  =================  ==========================================
reset_meta_n        1     clk rising         reset synchroniser, first stage
reset_sync_n        1     clk rising         reset synchroniser, clears the rest
range_meta          1     clk rising         range_hi synchroniser, first stage
range_sync          1     clk rising         range_hi synchroniser, second stage
range_now           1     clk rising         applied range, quarter = !range_now
count               4     clk rising         prescaler count 0 to 9
clk_div             1     clk rising         clk / 10, toggles at counts 4 and 9
div_fell            1     clk rising         high for the clk period after clk_div falls
fast_meta, fast_en  2     clk falling        enable of the clk branch
slow_meta, slow_en  2     clk falling        enable of the clk_div branch, on div_fell
periods             10    clk rising         fclk rising edges since the switch
settled             1     clk rising         settle flag
release_count       3     clk rising         fclk edges before clear_n rises
==================  ====  =================  ==========================================

10.2 Timing
-----------

range_now takes the synchronised range only at a clk edge at which settled is
already low, so settled falls at least one clk period before quarter or the
clock select moves. After a range_hi edge, settled falls at the third clk
rising edge at the latest, so settled may be polled 1.5 us after the edge.
The switch has completed at the first rising edge of fclk in the new range.
settled rises exactly 512 fclk periods after that edge, which is 256 us in the
high range and 2.56 ms in the low range. A change that is undone before the
applied range moves restarts the count, and settled then rises 512 periods
after the first fclk edge that follows. The integrator reset (clear_n,
active low) is released at the fourth fclk rising edge after the first switch
that follows rst_n, and rst_n stops fclk at once, possibly within a high
phase, while clear_n falls at the same instant. clear_n is active low because
a co-simulated output starts from zero at the operating point, which must hold
the integrators in reset.

The slow branch's enable pair runs on clk's falling edge and moves only in
the clk period after clk_div falls (div_fell), four and a half master periods
before clk_div rises again. Clocked by clk_div itself, the RTL took the new
range_now at the edge at which routed gates that meet hold take the old one,
so silicon would have switched one divided period later than every
simulation. With one clock the two agree.

The testbench (tests/logic/range_ctrl_tb.sv, run by scripts/logic through
``signoff sim signoff/eskbq6.toml logic`` on commit 643d6ea) found no failure
over 64 named cases, 40 changes at seeded random times and 99.9 ms of
simulated time. Its shortest fclk pulse was 250 ns, and the longest time from
a move of quarter to the first fclk edge of the new range was 17.5 us. The
reset test found no unknown output. The testbench also checks that every
output is zero while rst_n is low. On commit 949e970, with the slow pair on
clk, it read no failure and no unknown output, and the switch figures below.

=========================  ==========  =========  ===================
Figure                     949e970     c989bf8    Row limit
=========================  ==========  =========  ===================
Shortest fclk high, low    250, 250    250, 250   at least 245 ns
Longest fall of settled    1499 ns     1499 ns    at most 1500 ns
Fewest periods to settled  514.025     514.031    512 to 540
Most periods to settled    537.748     536.748    512 to 540
=========================  ==========  =========  ===================

The largest count, from a change to the high range, grows by one period
(500 ns), because slow_en now clears half a master period after clk_div falls
and fast_meta takes the cleared enable one falling edge later.

10.3 Flow
---------

scripts/flow runs the stock OpenROAD flow with CORNERS = slow fast, the
sg13g2_stdcell slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5%
derate, then times the routed design at each corner in its own session.
Every register is clocked by clk, so the SDC holds the master clock alone.
range_hi and rst_n are false paths into their synchronisers.
flow/timing.tcl prints the number of registers and the number clocked by
clk, and runs ``check_setup -verbose -no_clock -multiple_clock -loops
-generated_clocks`` between two markers. scripts/flow fails unless both
counts are printed and equal and nothing is printed between the markers. On
a scratch copy with the slow pair put back on clk_div, the flow stopped with
"28 registers, 26 clocked by clk at slow", and check_setup listed the two
unclocked clock pins.

The table gives the routed results of ``signoff sim signoff/eskbq6.toml
flow`` on commit 949e970, and those of commit c989bf8 (slow pair on clk_div,
a generated clock on its inverter), run by scripts/flow on a scratch copy.
The core is 60 x 60 um in a 100 x 100 um die on both.

============================  ===================  ===================
Figure                        949e970              c989bf8
============================  ===================  ===================
Cells, fill excluded          158                  152
Cell area                     2665.3 um2           2545.6 um2
Registers clocked by clk      29 of 29             not checked
Setup slack, slow and fast    248.32, 249.31 ns    248.19, 249.26 ns
Hold slack, slow and fast     0.271, 0.114 ns      0.290, 0.122 ns
Routing DRC and other checks  0 violations         0 violations
Flow run time                 116 s                144 s
============================  ===================  ===================

11. Top level
=============

The IP netlist ``eskbq6`` joins the core to ``range_ctrl``, which runs in
Icarus inside ngspice through d_cosim. The logic is compiled with the leaf
netlists (``make netlists``). clk, rst_n, range_hi and settled are event
nodes. The core takes exactly the three lines that range_ctrl drives, at
vddl levels and at their own polarity: fclk, quarter_b and clear_n. Each
leaves a dac_bridge (0 to vddl, 2 ns edges) through the kit's sg13g2_buf_1 at
transistor level on the vddl port, and runs straight into the core with an
estimated 20 fF of wire (about 300 um to the level shifters). The Makefile
takes the buffer's subcircuit from the kit's standard-cell netlist into
``build/netlist/stdcell_buffers.spice``. The whole-filter fixture around the
IP makes the 2 MHz master clock with a digital oscillator and brings
range_hi and rst_n in through an adc_bridge at vddl/2.

Three simulator facts shape the netlist and the benches. XSPICE devices cut
trtol from 7 to 1, which nearly doubled the steps a cycle (454.6 against
236.5 at 2 MHz), so every transient deck sets it back (``set xtrtol=7``).
d_cosim holds its outputs at zero through the operating point and until its
first event, and the three lines at zero are the core's safe state (clock
low, quarter bias, integrators in reset), so the core starts in the logic's
reset state. d_osc schedules
only its next edge from each analog time point, so every deck with the logic
keeps its step at 40 ns or less.

11.1 Level shifters
-------------------

Each line enters one level shifter, which makes the line and its complement
at 3.3 V from that single input. Each shifter is a cross-coupled pair of weak
hv PMOS loads with two hv NMOS. One NMOS has its gate on the line. The other
has its gate on vddl and its source on the line, so with the line low it
sees the full vddl as its gate-source voltage and pulls its side to the
line's zero, with the same 0.23 to 0.28 V of overdrive at slow_cold as the
gate-driven one. With the line at vddl it is off. Neither state draws static
current. The table gives what each line selects at zero, and the devices.

=========  ===========  ===================  ===================================
Line       Shifter      Outputs              At zero
=========  ===========  ===================  ===================================
fclk       clkgen       ck, ckb, all phases  clock low (p2 and p2e high, p1 low)
clear_n    clkgen       rst, rst_b           rst high, integrators in reset
quarter_b  bias         qh, qbh              qh high, quarter bias
=========  ===========  ===================  ===================================

=========  ========  ==========  ==========  ==============================================
Device     Block     W/L (um)    Gate        Role
=========  ========  ==========  ==========  ==============================================
MLN1       clkgen    2 / 0.45    fclk        pulls ckb low while fclk is high
MLN2       clkgen    2 / 0.45    vddl        source on fclk, pulls ck low while fclk is low
MLP1, 2    clkgen    0.3 / 1.5   ck, ckb     cross-coupled loads
MRN2       clkgen    2 / 0.45    clear_n     pulls rsxb low while clear_n is high
MRN        clkgen    2 / 0.45    vddl        source on clear_n, pulls rsx low
MRP, MRP2  clkgen    0.3 / 1.5   rsxb, rsx   cross-coupled loads
M8         bias      1.6 / 0.45  quarter_b   pulls qh low at full bias
M7         bias      1.6 / 0.45  vddl        source on quarter_b, pulls qbh low
M5, M6     bias      0.4 / 1.6   qh, qbh     cross-coupled loads
=========  ========  ==========  ==========  ==============================================

The reset input was a 10 um long always-on PMOS against one NMOS, which drew
current while the filter was held in reset; it is now the same pair. The
delays below run from the line at vddl/2 to the output at vdd/2, from the
block benches clkgen_phases (fclk through 1 kOhm, 2 ns edges, 2 MHz) and
bias_levels (quarter_b from an ideal source) on the schematic, commit
af1aa7a.

=============  =========  =========  =========  =========  ==========
Corner         ck rise    ck fall    ckb fall   ckb rise   Unit
=============  =========  =========  =========  =========  ==========
tt             1.89       0.93       0.78       2.53       ns
slow_cold      2.22       1.21       1.00       2.89       ns
fast_hot       1.80       0.78       0.60       2.55       ns
=============  =========  =========  =========  =========  ==========

=============  =========  ==========  =========  ==========  ==========
Corner         qh rise    qbh fall    qh fall    qbh rise    Unit
=============  =========  ==========  =========  ==========  ==========
tt             1.95       0.92        0.81       1.56        ns
slow_cold      2.35       1.18        1.09       1.95        ns
=============  =========  ==========  =========  ==========  ==========

ck rises about 1 ns later than it falls, so it is high about 1 ns less than
fclk. The phases are set by the non-overlap chain after the shifter: against
commit c989bf8 (two complementary inputs), clkgen_phases read the gap, lead,
edge, skew and supply current within 0.03 ns and 0.05 uA at every corner
(gap 6.794, 7.167 and 7.103 ns at tt, slow_cold and fast_hot), and
bias_levels the same currents and voltages at tt and slow_cold. The
range_switch bench at tt (commit af1aa7a) read shortest high times of
243.36 ns (p1), 242.31 ns (p2), 239.72 ns (p1e) and 238.66 ns (p2e), against
242.8 and 239.2 ns before, and range_settle read 0.0150% as before.

The response bench cut to its first tenth of a cycle on a scratch copy of
af1aa7a gave the whole filter's operating point at every corner and in both
ranges. Each converged by dynamic gmin stepping without a transient fallback,
with the three lines within 17 uV of zero, ck low, p2 and p2e high, p1 and
p1e low, rst at the supply, rst_b at zero and qh at the supply.

Against two complementary inputs, the buffers and single-input shifters cost
1% more steps a cycle, 10% more Newton iterations and 5% more time, from a
30-cycle response at tt and 2 MHz with ``rusage all`` on scratch copies of
commits c989bf8 and af1aa7a, run back to back.

=======================  ==========  ==========
Figure                   c989bf8     af1aa7a
=======================  ==========  ==========
Steps a cycle            180.1       181.9
Transient iterations     27,164      29,859
Rejected time points     1521        1705
Transient analysis time  61.1 s      64.0 s
=======================  ==========  ==========

11.2 Cost and figures with the logic
------------------------------------

The runs below were made with ``signoff sim`` at tt on commit bd9d351 (the
IP netlist with the inverters), seven runs sharing eight cores, so the wall
times are upper bounds. Every figure comes from the schematic with the
extracted biquad C. The figures without the logic are those of section 4 and
of the sign-off run on commit 75e8593.

========================  ===========  ===========  =========  ========  ==========  ========
Run                       Steps/cycle  Wall time    gain_fc    gain_2fc  fc/2 (dB)   idd (mA)
========================  ===========  ===========  =========  ========  ==========  ========
response 200 kHz, before  326          9.7 m        -3.016     -36.01    -0.005      0.348
response 200 kHz, logic   316.0        9.1 m        -3.019     -36.02    -0.017      0.348
response 2 MHz, before    253          7.3 m        -3.040     -35.82    +0.004      1.138
response 2 MHz, logic     240.8        7.6 m        -3.029     -35.81    +0.001      1.108
========================  ===========  ===========  =========  ========  ==========  ========

With the logic the 2 MHz supply current reads 30 uA (3%) lower, and the
200 kHz gain at fc/2 0.012 dB lower. Neither has been explained. The startup
bench read 1.086 mV (1.04 mV before) in 6.6 minutes, and the feedthrough
bench 35.73 uVrms at 200 kHz and 1.09 uVrms at 2 MHz (36.2 and 1.02 before)
in 7.1 and 5.7 minutes. The thd bench read -75.0 dBc (-77.6 dBc before) in
19.9 minutes.

Before the inverters, the core's operating point had both clock lines, both
quarter lines and the integrator reset at zero. The 2 MHz response then found
no operating point on KLU, started from the transient fallback and read
-2.636 dB at fc and +0.875 dB at fc/2 (commit 59135ba), because its start
left a transient that is not one of the filter's modes.

11.3 Range switch
-----------------

The logic sets the switch's timing, so those figures come from range_ctrl in
Icarus (``tests/logic/range_ctrl_switch_tb.sv``, run by ``scripts/logic`` as
part of the logic bench). The testbench repeats the transistor bench's edges
(reset for 5 periods, range_hi low at period 540 and high at 600). It then
sweeps the range_hi edge over 32 phases of a 200 kHz period, first with a
whole settle in each range and then with the low range held for 60 periods.
On commit 8e8d397 it read the figures below (RTL).

=========================================  ===========  ===========  ===========
Figure                                     Same edges   Worst case   Limit
=========================================  ===========  ===========  ===========
Shortest fclk high and low time            250 ns       250 ns       245 ns
range_hi edge to fall of settled           1249.0 ns    1499.0 ns    1500 ns
Periods from range_hi edge to settled      530.50       514.03 to    512 to 540
                                                        536.75
=========================================  ===========  ===========  ===========

The longest fall comes from an edge just after a clk rising edge, three clk
periods less 1 ns. The transistor figures of the same switch (``make
range_switch_full``, schematic with biquad C extracted, tt, on commit
6916c90, 2376 s and 285,997 time steps) were 250 ns, 1250.5 ns, 530.5 periods
and an output error of 0.0575% at the rise of settled, as in the release run
on commit 4fc6013. The 1.5 ns between the RTL and transistor figures for the
fall of settled was not traced.

The range_switch bench keeps the whole filter and the logic for a short
window at tt. The input sits at vcm. range_hi falls 15 us after reset and
rises 50 us later, and the run stops 40 periods after the clock is back at
2 MHz. On commit 354c586 it took 188 s and 25,538 time steps (243 steps a
2 MHz cycle and 849 a 200 kHz cycle). The shortest high times of p1 and p2
were 242.8 ns and those of p1e and p2e 239.2 ns, so no phase was shortened
across either change. The row switch_phase_min asks for 235 ns, which a phase
cut by a glitch, or by an fclk pulse of 245 ns, would miss. The output's
average over each fclk cycle moved by up to 1.93 mV at the change to the low
range and 2.20 mV at the return. The same averages over the whole run read
0.93 and 1.14 mV. The 7.4 and 7.5 mV once recorded here for the release run
came from another averaging of its record and were not reproduced.

11.4 Settling with the model
----------------------------

The range_settle bench characterises the model at tt at 2 MHz and at 200 kHz
and runs it with range_ctrl in Icarus, with quarter_b choosing the parameter
set at each fclk edge. The input steps by 0.25 V at each range_hi edge, to the
low range and back. The figure is the output's largest distance from its
final value (taken 1000 periods later) from the rise of settled on, in
percent of the step. Biquad C still rings at the rise, so the error at the
rise alone depends on the ring's phase: with the count cut to 250 it read
only 0.659%. On commit 8e8d397 the bench took 83 s and read the values below
(model).

=============================  ===========  ===========
Run                            Largest      At the rise
=============================  ===========  ===========
Count 512, to the low range    0.0150%      0.0119%
Count 512, back to 2 MHz       0.0150%      0.0052%
Count 250 (scratch copy)       1.016%       0.659%
=============================  ===========  ===========

The run with a count of 250 was made once on a scratch copy of range_ctrl and
is not part of the project. The settle run does not model clear_n, because
the model has no reset input.

12. Noise estimate
==================

``make noise`` was run on commit 3975a37 at tt on the schematic. The
follower with a 1 pF load read 136.9 uVrms at full bias and 142.9 uVrms at
quarter bias, and the post-filter 140.4 and 140.1 uVrms, each integrated from
10 Hz to 1 GHz by .noise. ``python/noise_estimate.py`` turned these and the
capacitors' kT/C into 260 uVrms at out in the 20 kHz range and 263 uVrms in
the 2 kHz range, with each opamp's noise referred to its biquad's input with
the noise gain (C1 + C3)/C1, which is 2. Without that gain the estimate of
commit e2bd6f6 read 251 and 276 uVrms. The datasheet gives the parts. A lone
rppd into 2.25 pF read 42.5 uVrms against 42.9 uVrms of kT/C, so the kit's
rppd makes noise in .noise. ``python/noise_estimate.py`` turned these and the
capacitors' kT/C into 251 uVrms at out in the 20 kHz range and 276 uVrms in
the 2 kHz range. The datasheet gives the parts. A lone rppd into 2.25 pF read
42.5 uVrms against 42.9 uVrms of kT/C, so the kit's rppd makes noise in
.noise.
