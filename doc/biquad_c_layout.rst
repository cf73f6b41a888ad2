===============
Biquad C layout
===============

Biquad C (Q 1.932) is drawn as one Magic cell, ``biquad_c_cell``, holding
both opamps, bqc_array and the routing between them. The script
``layout/biquad_c_cell.tcl`` places and wires every device, and ``make
layout`` writes the cell and its GDS under ``build/layout``. The device
sizes are constants at the top of the script. Every position is computed from
them, so a wider replica, Rz, tail or second-stage device only widens its row.

.. image:: biquad_c_layout.png
   :width: 100%

1. Floorplan
============

The cell is built bottom to top from rows of MOS fingers and the routing
channels between them: the NMOS row of both opamps, their PMOS row in one
well, the two Miller capacitors above their opamps, the NMOS and PMOS switch
rows of the array, and the capacitor array on top. Each finger is drawn as its
own device with its gate contact on top. Its source and drain go down on
metal2 to metal3 tracks in the channel below, and its gate goes up to a track
in the channel above. Each net has one track in each channel that it uses.
Metal4 spines at the right-hand edge join a net's tracks, and the spines of
each opamp's inner nodes sit beside that opamp. Every port is labelled on its
spine.

Each row has a tap strip under the supply track of the channel below it. The
opamps' NMOS and PMOS rows and the PMOS switch row also have a tap above
their gates and one at each end, joined to that strip, so that every part of
every finger lies within the kit's 20 um latch-up distance of a tie. The tops
of the opamps' 10 um NMOS fingers lie 21.2 um above their strip, beyond that
distance. No part of N+Activ outside NWell lies more than 17.2 um from a tie;
that furthest part is in the NMOS switch row, whose 2 um fingers have no ring.

2. Matching
===========

Each opamp's input pair is interdigitated as ABBAABBAAB (ten 10 um fingers)
and its mirror as ABBA (four 4 um fingers), both with a dummy finger at each
end whose terminals are all tied to the rail.

The array holds 11 columns by 5 rows of 10 x 10 um units inside a ring of
36 dummy units, whose plates are tied together to vss on a Metal5 ring that
keeps 1.0 um from them. A column holds units of
one integrator only, so at most two top-plate nets run in each channel.
Integrator 2 takes columns 1, 3, 4, 6, 8, 9 and 11 and integrator 1 columns 2,
5, 7 and 10. Both sets are symmetric about column 6. The table below gives the
placement of the groups.

=====  =====================================================  ====================
Group  Units                                                  Centroid
=====  =====================================================  ====================
CB     30 in the integrator 2 columns, fraction in (9, 3)     array centre
C2     (6, 2) and (6, 4), fraction in (3, 3)                  centre, fraction off
C4     (6, 3)                                                 array centre
CA     17 in the integrator 1 columns, fraction in (2, 3)     0.24 pitch right
C1     (5, 3)                                                 one pitch left
C3     (7, 3)                                                 one pitch right
=====  =====================================================  ====================

A single unit cannot share the centroid of the array, so C1 and C3 sit either
side of the centre, mirrored. The top plate of every unit is on its summing
side (sum or right node), the bottom plate on its driven side.

3. Routing
==========

Driven nets (in, the left plates, out1, out2) and virtual grounds (sum1,
sum2, right1, right2) are kept apart in every channel by a vcm track that runs
the whole width of the channel. The spines follow a fixed order: clocks,
vdd, driven nets, vcm, virtual grounds, vss and vbn. Each opamp output has its
own spine beside the array node that it drives, and the level above joins the
two (``netlist/biquad_c.sp``), which leaves room for a Tian probe at that
joint.

4. Ports
========

The ports of ``biquad_c_cell`` are listed below in the order of
``netlist/biquad_c_cell.sp``.

===========================  ====================================================
Port                         Use
===========================  ====================================================
vdd, vss                     Supplies; vss also ties the dummy ring
in                           Input from biquad B
vcm, vbn                     Analog ground and opamp bias
sum1, sum2                   Summing nodes, for the loop bench's DC paths only
out1, out2                   Array nodes driven by opamp 1 and opamp 2
out1_amp, out2_amp           Opamp outputs, joined to out1 and out2 one level up
p1 ... p2e_b, rst, rst_b     Clock phases and integrator reset
===========================  ====================================================

5. Results
==========

The figures below come from ``signoff run signoff/biquad_c.toml -j 2`` on
the layout script as committed with this page (opamp with M9 at 4u/1u and MZ
at 20u/1u in four fingers), which ended SIGNOFF PASS. The phase margins are
those of the extracted cell.

=============================  ======================================
Item                           Result
=============================  ======================================
DRC (kit KLayout deck)         no violation
LVS                            115 devices and 21 ports match
Area                           69,095 um2
Wiring capacitance             1604 fF
Planted fault (unit in C1)     caught by LVS
=============================  ======================================

The kit's KLayout deck checks M5.f as the separation between Metal5 and its
parts wider than 10 um, which passes a gap between two parts of one joined
shape, and LU.b on each N+Activ region as a whole, which passes a finger that
reaches the 20 um zone of a tie at any point. The cell keeps to both rules in
the stricter reading too, by the ring clearance of section 2 and the tap rings
of section 1. A KLayout script of those two readings, run on the GDS that
``make layout`` writes from the layout script as it stands, found no
violation. The script is not part of the project, and CI does not check the
two readings.

The two added MZ fingers lengthen each opamp's PMOS row by 6.6 um, and the
wider M9 finger stays within the row's height. The array sets the width of the
cell, so the area is unchanged.

The phase margin of both opamps inside the extracted cell, over the three held
clock states (bench ``bqc_loop``), is given below in degrees. The lowest
margin at every corner is that of opamp 2 with the integrator reset closed.

===========  ===========  ============
Corner       Full bias    Quarter bias
===========  ===========  ============
tt           76.2         73.6
slow_cold    84.3         80.4
fast_hot     69.5         67.6
===========  ===========  ============

The margins are 12 to 17 degrees below those of the earlier opamp sizes
(M9 2u/1u, MZ 10u/1u), because the wider MZ halves Rz. A scratch ngspice run
of the earlier testbench, with the bias block, the vcm follower and the
post-filter from their schematics, gave 76.0 and 73.2 degrees on the same
extraction at tt, so the change of testbench moves the figures by less than
0.5 degree.

The testbench feeds the cell from fixtures of kit devices and bench sources,
so the row depends on the drawn cell alone. They are listed in the table
below.

==============  =============================================================
Net             Fixture
==============  =============================================================
vbn             One 10u/1u sg13_hv_nmos diode, the bias block's reference
                unit, with its 20 kOhm rppd gate filter and 130 fF of wire.
                It takes 10 uA at full bias and 2.5 uA at quarter bias, the
                current density of the bias block's four units at 10 uA.
vcm             A vdd/2 source through the filter's vcm isolation and
                decoupling (3.3 kOhm rppd, 20 pF cap_cmim) and 80 fF of wire
out             The post-filter's first rppd (972/0.5 um) returned to vdd/2,
                and 20 fF of wire
in              vcm through 1 kOhm
Clocks          Held high or low by bench sources, in three states
==============  =============================================================

At tt the fixture's vbn equals that of the bias block within 1 uV at both
bias levels. Every node of the testbench is shunted by 1 pS. Without the
shunt the operating point falls back to a transient one at tt and slow_cold
and leaves the held outputs up to 70 mV off their DC level. With it, the held
outputs sit 1.4 to 6.8 mV above vcm. The lowest margins, those of the reset
state, are the same as in the fallback runs, and the others move by at most
0.5 degree.

6. In the filter
================

The cell's ``layout`` key in ``signoff/eskbq6.toml`` puts its extraction in
place of biquad C in every whole-filter bench, and ``benches/loop.sp`` breaks
its loops at the joints of ``netlist/biquad_c.sp``. The table below compares
single ``signoff sim`` runs of the whole filter with the extracted biquad C
(the other blocks from their schematics) against the schematic figures of
the README. Phase margins are the lowest of the integrator opamps.

========================  =================  =========  =========
Figure                    Run                Schematic  Extracted
========================  =================  =========  =========
gain_fc (dB)              tt, 2 MHz          -3.056     -3.061
stop_2fc (dB)             tt, 2 MHz          -35.94     -35.81
gain at fc/2 (dB)         tt, 2 MHz          +0.002     -0.007
gain_fc (dB)              tt, 200 kHz        -3.023     -3.029
stop_2fc (dB)             tt, 200 kHz        -36.08     -35.99
gain at fc/2 (dB)         tt, 200 kHz        +0.002     -0.012
pm (deg)                  tt, full           97.4       93.4
pm (deg)                  tt, quarter        92.1       87.0
pm (deg)                  fast_hot, quarter  84.8       79.7
========================  =================  =========  =========

In every loop run the lowest margin belongs to an opamp of biquad C.

The table was made with the earlier opamp sizes and has not been repeated in
full. After the resize, a run of ``signoff sim signoff/eskbq6.toml loop
--corner tt --at quarter=0,1`` gave 76.4 degrees at full bias and 73.6 at
quarter bias with the extracted biquad C, again the lowest in biquad C (opamp
2 with the reset closed). The response figures have not been rerun.
