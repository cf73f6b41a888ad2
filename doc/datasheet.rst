=======================================================
eskbq6 sixth-order switched-capacitor low-pass filter
=======================================================

1. Description
==============

eskbq6 is a sixth-order Butterworth switched-capacitor low-pass filter IP in
IHP SG13G2 for the channel ADC of an automotive sensor interface. Its cutoff
is fclk/100 in two ranges, 20 kHz from a 2 MHz filter clock and 2 kHz from
200 kHz, both derived on chip from one 2 MHz master clock. The analog part
runs from 3.0 to 3.6 V and the range-control logic from the 1.2 V core
supply. It is built on sg13_hv MOS, cap_cmim and rppd only.

The signal passes three SC biquads (Q of 0.518, 0.707 and 1.932, lowest Q
first) and a unity-gain Sallen-Key post-filter at 100 kHz that smooths the
held output. Every amplifier is the same two-stage Miller opamp. Its nulling
resistor is a triode PMOS whose gate is biased from a replica branch of the
same mirror, so the compensating zero follows the second stage's 1/gm at
every corner and at both bias levels. In the low range the opamps run at a
quarter of their bias current. The analog ground vcm is made on chip at
vdd/2. Each biquad inverts, so the output is inverted about vcm (a DC gain
of -1).

The block diagram is shown below.

::

   clk 2 MHz --> range_ctrl --fclk------> clkgen --phases, rst--+
   range_hi  -->   (1.2 V)  --quarter_b-> bias --vbn, vbn_pf--+  |
   rst_n     -->            --clear_n---> clkgen             |  |
                            --> settled   --vcm_div--> vcm follower --> vcm
   in --> biquad A --> biquad B --> biquad C --> post-filter --> out
          Q 0.518      Q 0.707      Q 1.932      Sallen-Key 100 kHz

2. Pins
=======

The IP has the pins listed below. Logic pins are at core-supply levels.
In the IP netlist clk, range_hi and rst_n are event inputs of the logic and
settled is an event output. Drive the inputs from a digital source or through
an adc_bridge whose in_low equals its in_high (vddl/2), because the logic
counts a pass through the unknown state as a second clock edge.

==========  =========  ====================  =========================================
Pin         Direction  Level                 Function
==========  =========  ====================  =========================================
vdd, vss    supply     3.0 to 3.6 V          Analog supply
vddl        supply     1.08 to 1.32 V        Core supply of the logic and the level
                                             shifters' inputs
in          input      vcm +/- 0.5 V         Signal input
out         output     vcm +/- 0.5 V         Post-filter output, 2 pF load
vcm         output     vdd/2                 Analog ground, decoupled on chip
ibias       input      10 uA into the pin    Bias reference
clk         input      vddl                  2 MHz master clock
range_hi    input      vddl                  High selects 20 kHz, low selects 2 kHz
rst_n       input      vddl                  Reset, active low. Clears the logic and
                                             closes the integrator reset switches
settled     output     vddl                  High once the output has settled after
                                             reset or a range change
==========  =========  ====================  =========================================

3. Operating conditions
=======================

The figures of section 4 hold under the conditions below.

========================  ===================================
Condition                 Range
========================  ===================================
Analog supply vdd         3.0 to 3.6 V
Core supply vddl          1.08 to 1.32 V
Temperature               -40 to 125 C
Master clock              2 MHz, 50% duty
Bias reference            10 uA into ibias
Signal source             1 kOhm
Output load               2 pF
========================  ===================================

The three sign-off corners are tt (typical process, 3.3 V, 1.2 V, 27 C),
slow_cold (slow process, worst-case resistors and capacitors, 3.0 V, 1.08 V,
-40 C) and fast_hot (fast process, best-case passives, 3.6 V, 1.32 V,
125 C).

4. Electrical characteristics
=============================

Every row of the specification is judged by ``signoff run`` at the three
corners and, where the row says so, in both ranges or at both bias levels.
The tables below give each row at each condition with its limit, its figure
and the margin to the limit, and where the figure comes from. "Schematic,
biquad C extracted" means the whole circuit on transistors, every block from
its schematic with estimated wire loads except biquad C, which is simulated
from its drawn and extracted layout. "Model" means the real-number model fed
by transistor block benches at the same corner and mismatch sample, "model
and schematic" a comparison of the two on the same tone, and "model with the
RTL" the model run with range_ctrl in Icarus. The mean and sigma rows are
over 30 fixed-seed mismatch samples at tt. Each model sample takes its
capacitors, its opamp figures and its switch charges and offsets from three
separate block runs, each with its own mismatch draw, so a sample is not one
drawn core and its spreads are those of independent draws. Rows marked stretch are printed
and gate nothing. The logic's rows have no process corner: its testbench runs
the RTL, and the flow times the routed logic at the slow and fast Liberty
corners. The range switch's pulse widths, flag delays and settle count are
RTL figures of the logic testbench, over all its cases; switch_flag_rise is
counted in filter-clock periods of the 20 kHz range (500 ns). The whole
switch on transistors is given in section 7.

Every figure below comes from the release run, ``signoff run --release`` on
a clean clone of commit b1bd0a4, whose verdict is given in section 9. The CI
run on a clean clone of the same commit read the same figures, and so did the
CI run on commit 7908332, which has the same circuits, but for thd: its
bench now records 550 cycles and read -76.00 dBc (-77.37 over 600).

.. include:: datasheet_figures.rst

The supply current is drawn from vdd. The logic's current from vddl is not
simulated.

5. Typical curves
=================

The plots below come from the release run of section 4 (``signoff run
--release`` on a clean clone of commit b1bd0a4) and from ``make
model_sweep`` on the same clone. They are written by the plot functions of
``python/plots.py``; the range-switch plot of section 7 comes from an older
run, named there.

The magnitude response of the model at tt, characterised from transistor
block benches without mismatch, is drawn with the transistor points of the
response bench at fc/2, fc and 2fc. Above about 3 fc the two ranges differ,
because the post-filter's corner is 100 kHz in both.

.. image:: model_response_tt.png

The loop gain of the integrator opamp with the lowest margin, at full and
quarter bias, at tt in place (Tian probe, schematic with biquad C extracted).

.. image:: loop_tt.png

The gain at fc and the output offset of the 30 mismatch samples in each
range, from the model.

.. image:: mismatch_tt.png

The harmonics of the output for a 1 Vpp input at fclk/500 in the 20 kHz
range at tt, from the tone fit of the thd bench's 600-cycle record
(schematic with biquad C extracted). The record holds 1.2 periods of the
tone, so the harmonics are fitted rather than read from an FFT.

.. image:: spectrum_tt.png

The response records at tt in both ranges (tones at fc/2, fc and 2fc).

.. image:: response_tt.png

6. Clock feedthrough and noise
==============================

The tone at fclk at the output, with the input held at vcm, is the stretch
row clock_tone of section 4.

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the output noise is an estimate. ``make noise`` runs .noise
on the opamp as a follower with a 1 pF load and on the post-filter, both at
tt from the schematic, and ``python/noise_estimate.py`` adds the kT/C of every
switched capacitor and the sampled noise of every opamp, each referred to its
biquad's input with the noise gain (C1 + C3)/C1 and weighted by the noise
bandwidth of the cascade from there on. The estimate puts every sampled
source at the biquad's input and takes the opamp in place as a follower, so
it is coarse. The table gives the estimate made with ``make noise`` on
commit 6a410f2, with the input pair of commit 4c4452e (integrated from
10 Hz to 1 GHz).

=====================================  =============  =============
Contribution (uVrms at out)            20 kHz range   2 kHz range
=====================================  =============  =============
kT/C, biquads A, B, C                  66, 92, 130    66, 92, 130
Sampled opamp noise, A, B, C           56, 77, 96     58, 80, 100
Post-filter (.noise)                   140            140
Total                                  260            263
=====================================  =============  =============

A full-scale sine of 1 Vpp (354 mVrms) is thus about 63 dB above the
estimated noise. The bench's lone rppd into 2.25 pF read 42.5 uVrms against
42.9 uVrms of kT/C, so the kit's rppd is noisy in .noise.

7. Logic timing
===============

range_ctrl runs from the 2 MHz master clock on vddl. The table gives the
timing of a range change and of reset, counted in master-clock periods
(500 ns) and in filter-clock periods of the new range. The first four rows
are the longest or shortest that the logic's testbench found in RTL.

======================================  =======================================
Event                                   Delay
======================================  =======================================
range_hi edge to settled low            3 master periods at most (1.5 us)
settled low to bias or clock change     1 master period at least
Quarter change to the first fclk edge   17.5 us at most (35 master periods)
of the new range
Switch complete to settled high         512 filter-clock periods exactly
                                        (256 us high range, 2.56 ms low)
rst_n low to clock stop and reset       immediate (asynchronous)
rst_n high to integrators released      4 filter-clock rising edges after
                                        the first switch that follows
Shortest fclk high or low time          250 ns (half a master period)
======================================  =======================================

After changing range_hi, a user should wait 1.5 us and then poll settled, and
take the output once settled is high. The integrators keep their state
through a range change, so the output moves only by the disturbance of the
bias and clock change. The core takes the logic's fclk, quarter_b and
clear_n at vddl levels, each through one standard-cell buffer, and each level
shifter makes its line's complement at 3.3 V. The three lines at zero stop
the clock low, select quarter bias and hold the integrators in reset, which
is the logic's reset state.

A range change was run in place on transistors (``make range_switch_full``,
schematic with biquad C extracted and the logic in the run, tt, commit
6916c90). The filter runs in the 20 kHz range from reset with its input
0.25 V above vcm. range_hi is taken low at 270 us, after settled has risen,
and high again at 300 us. The shortest fclk high and low times at the core's
input were 250 ns, and settled fell 1250.5 ns after the range_hi edge. It
rose 530.5 periods after the last edge (the switch's own time and the
512-period count), when the output was within 0.058% of its final value. The
plot shows range_hi and settled, the filter clock around the two changes,
and the output, which sits below vcm because the filter inverts.

In the sign-off run the switch's timing is judged on the RTL (the logic
bench, over 32 range_hi phases), clkgen's phases across both changes on a
short transistor window (bench range_switch, every phase at least 235 ns),
and the output's settling on the model with range_ctrl (bench range_settle,
within 1% of a 0.25 V input step from the rise of settled on).

.. image:: range_switch_tt.png

8. Layout
=========

Biquad C, the stage with the highest Q, is drawn as one Magic cell of
107,433 um2 holding its two opamps, its capacitor array in common centroid
with a ring of dummies, vcm shields beside its summing nodes, and their
routing. Its extraction (capacitance only, 2430 fF of wiring, CI run on
commit b1bd0a4) is simulated in every whole-filter bench. The other blocks
are simulated from their schematics with estimated wire loads (those of
biquads A and B scaled from that extraction), and their layout is not
drawn. range_ctrl, placed and routed by
the kit's stock OpenROAD flow, holds 158 standard cells, fill excluded, with
2665 um2 of cell area on a 100 x 100 um die (design notes, section 10; the
same area in the CI run on commit b1bd0a4). The plot below is written by
``make layout-png`` from the cell of commit b1bd0a4.

.. image:: biquad_c_layout.png

9. Verification
===============

Each planted fault is a patch that the sign-off run applies to a copy of the
design. The table lists them and what catches each.

=======================  ==================================================  ==================
Fault                    Slip                                                Caught by
=======================  ==================================================  ==================
rz_gate_to_rail          Gate of the triode nulling resistor on vss          rz_tracking
                         instead of the replica node                         (opamp_zero)
layout_unit_wrong_group  One unit of bqc_array wired to the wrong group      LVS of biquad C
                         in the layout script
coupling_cap_halved      Coupling capacitor C2 of biquad A at half its       model_gain_fc
                         area                                                (model, no mismatch)
clock_switch_no_sync     The clock switch selects fclk straight from the     logic_bench
                         range, without its synchronisers
=======================  ==================================================  ==================

Each block's shortest bench was run once outside the sign-off run at the
corner crossings that the ranges allow (slow process at -40 C and 3.6 V, fast
process at 125 C and 3.0 V, and passives against transistors), on the
schematic (commit a900f8e). Every block worked at every crossing. The
charge bench array_charge ran again at the four crossings on commit 4c4452e
(biquad C extracted): the largest charge into a summing node was 0.089 fC
(biquad C, fast process with worst-case passives), inside the 0.15 fC that
the offset budget allows a node, and the offset at out from charge and
opamps lay between -0.24 and +0.06 mV.

In the CI run on commit b1bd0a4 the faults read as the table below gives.

=======================  ==========================================================
Fault                    Figure on the patched copy
=======================  ==========================================================
rz_gate_to_rail          rz_tracking 0.076 to 0.345 at the six settings, every one
                         outside 0.85 to 1.15
layout_unit_wrong_group  LVS mismatch (XC1_1 of area 100 in the schematic and 200
                         in the layout, XCA_1 of 1734.8 and 1634.8)
coupling_cap_halved      model gain at fc -9.342 to -9.270 dB at every corner and
                         in both ranges (-9.38 dB from the z-domain design)
clock_switch_no_sync     20 failures of the logic testbench
=======================  ==========================================================

The CI run on a clean clone of commit b1bd0a4, with an empty HOME, met 29 of
29 spec items and ended with these lines after 2257 s (37.6 minutes, over
the 30 minutes that the specification aims at):

::

    SIGNOFF PASS biquad_c: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS eskbq6: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The CI run on a clean clone of commit 7908332, with the same circuits and the
thd bench at 550 cycles, ended with the same two lines after 2725 s (45.4
minutes; the same runs took about a third longer than on b1bd0a4) and read
the same figures but thd.

The release run, ``signoff run --release`` on each configuration on a clean
clone of commit b1bd0a4 (biquad_c on 2 cores and eskbq6 on 8, at once, with
no other simulation on the machine), met 29 of 29 spec items with the same
figures and caught every planted fault. It ended with these lines, biquad_c
after 527 s and eskbq6 after 2498 s:

::

    SIGNOFF PASS biquad_c: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS eskbq6: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The CI runs before it had failed. On commit 3975a37 the 200 kHz response at
tt found no operating point, and on commits 3975a37 and 238e4e3 offset_mean
read -3.226 mV at tt and 200 kHz against 3 mV. On commit 1458e86 the
transistor run of model_check stopped at fast_hot and 2 MHz, and the
start-up figure fell below what signoff's unit guard accepts. The response
bench's single tone source (design notes, failure row 45), the input pair of
design notes section 2.1, and rows 46 and 47 there answer them.
