==================
eskbq6 design notes
==================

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
branch: a PMOS diode (M8) at the current density of the second stage, so its
VSG equals VSG6, followed by a second diode (M9) whose VSG is also the Rz
device's. The device-ratio equation
``(W/L)_z = Cc/(Cc+CL) * sqrt((W/L)_9 (W/L)_6 I6/I9)`` then places the zero on
the second pole independently of process, temperature and bias current. Cc is
1.85 pF, the smallest that keeps the slew rate above 16 V/us at slow_cold.

The table below gives the phase margin of the opamp in an integrator load
(feedback factor 0.76, then near 1 with the reset switch closed) at tt process
against temperature, for the triode Rz, for a fixed rppd Rz of the same value
at 27 C and full bias, and without Rz. It was run on the schematic with the
block bench ``opamp_loop`` and scratch copies of the opamp.

=====================  ===========================  ===========================  ===========================
Rz                     -40 C (full/quarter, unity)  27 C                         125 C
=====================  ===========================  ===========================  ===========================
Triode MOS, replica    83.8 / 82.4, 70.6 / 70.9     81.9 / 80.3, 68.9 / 69.2     79.4 / 77.7, 66.8 / 66.8
Fixed rppd 4.87 kOhm   87.4 / 65.4, 74.1 / 52.0     82.3 / 62.5, 69.2 / 49.0     75.7 / 59.5, 62.9 / 45.7
None                   29.9 / 38.3, 12.0 / 19.8     29.2 / 39.0, 11.1 / 20.8     29.4 / 40.1, 11.1 / 22.2
=====================  ===========================  ===========================  ===========================

A fixed resistor sized at full bias fails the 55 degree limit at quarter bias
at every temperature, because Rz must scale with 1/gm6 when the current drops
by four. The replica-biased device holds the margin within 4 degrees over
both bias levels and the whole temperature range.

3. Design failures
==================

Each failure met during design is listed with its cause and fix.

FAILURES_TABLE

4. Simulation cost
==================

SIMULATION_COST
