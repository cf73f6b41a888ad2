=====================================
eskbq6 design review of the plan
=====================================

1. First review
===============

The plan was reviewed before design work by reading and hand calculation. No
circuit was simulated by the review. The table below lists each failing case
that it showed, the fix taken into the plan and what covers it in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1.1
     - The loop bench has no DC operating point. The summing node sees only
       capacitors and a gate, so the opamp rails and the AC result is void.
     - high
     - The loop bench instantiates opamp and array directly, holds the clock
       state, adds a bench-only DC path from each output to its summing node
       and breaks each loop with a Tian probe. The path is 100 MOhm, because
       with 1 GOhm the operating point of the held-p2 copies did not converge. Each output's DC level is read
       and a margin counts only within 0.5 V of vcm.
     - Bench ``loop`` (rows ``pm``, ``pm_buffers``). The level check and the
       margin reader are tested in ``tests/test_loopgain.py``.
   * - 1.2
     - A tone fit with tones and DC alone misreads an ideal filter over 400
       cycles, because the slowest mode decays with 61.5 clock periods.
     - high
     - The fit includes damped sinusoids at the six design poles and skips
       the first 25 cycles.
     - ``tests/test_tonefit.py``: the ideal bilinear Butterworth case reads
       -0.001, -3.011 and -36.18 dB, and misreads fc by more than 0.5 dB with
       the pole terms removed.
   * - 1.3
     - With no integrator reset the start-up state is undefined, and biquad C
       can start 1 V off.
     - high
     - A reset transmission gate across each integrating capacitor, driven by
       the level-shifted reset and held through the supply ramp. Every
       transient bench holds reset for its first cycles.
     - Bench ``startup`` (row ``startup``) at every corner.
   * - 1.4
     - A planted one-unit change in a 31-unit integrating capacitor moves no
       row.
     - high
     - The capacitor fault halves a coupling capacitor and is aimed at the
       model's mismatch row.
     - Not built yet: listed in ``signoff/pending`` with the model.
   * - 1.5
     - With a large Miller capacitor the Rz fault is not caught and the
       tracking zero does no work.
     - high
     - Cc is the smallest that slew and settling allow. The Rz gate tied to a
       rail is the planted fault of the loop bench.
     - Loop bench. The fault entry is not built yet and is listed in
       ``signoff/pending``.
   * - 1.6
     - The offset budget ignores systematic charge injection (about 27 mV a
       biquad with unsized switches).
     - medium to high
     - Summing-node and vcm switches are sized for zero net charge at vcm,
       with half-size dummies.
     - Block bench ``array_charge``. Rows ``offset_mean`` and
       ``offset_sigma`` need the model, listed in ``signoff/pending``.
   * - 1.7
     - CI takes about 46 minutes with the first row order.
     - medium
     - Locked rows ordered longest first, shorter thd and model_check runs.
     - Elapsed time of each CI stage, printed by ``scripts/check``.
   * - 1.8
     - Low-range runs with the logic in the run cost twice their budget.
     - medium
     - The master clock enters the co-simulated logic as a digital source.
     - Not built yet: the logic is listed in ``signoff/pending``.
   * - 1.9
     - Smaller budget corrections: cmim total, quarter-bias slew, settling
       window at slow_cold, lowest feedback factor, level-shifter overdrive.
     - low
     - Budgets corrected in the plan.
     - Block benches ``opamp_settle`` and ``clkgen_phases`` at slow_cold.

2. Second review
================

A second reading of the plan gave four more cases. Nothing was simulated by
that review. The table gives what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - Only the two leaves of biquad C are drawn, so the rows on the extracted
       biquad miss the routing between the opamps and the array.
     - medium
     - biquad_c is to be drawn as one Magic cell holding both opamps, the
       array and their routing, and that cell's extraction is used in the
       response and loop benches.
     - ``signoff/biquad_c.toml`` (DRC, LVS, extraction and the row pm on
       bench ``bqc_loop``), and the whole-filter benches through the cell's
       ``layout`` key in ``signoff/eskbq6.toml``.
   * - 2.2
     - The post-filter follower's NMOS pair may run out of input headroom at
       3.0 V and -40 C for a full-scale input with overshoot (0.86 V).
     - medium
     - Not fixed. The case holds: the tail leaves saturation by 49 mV at
       0.86 V and slow_cold. No sizing of the bias unit and input pair met
       every other opamp budget (design notes, post-filter input headroom).
     - Block bench ``postfilter_swing`` at slow_cold, and the pending row
       ``postfilter_headroom``.
   * - 2.3
     - The phase margin is measured in one clock phase only, while the
       feedback factor is higher in the other phase and in reset.
     - medium
     - The loop bench holds p1, p2 and p1 with reset closed, in three copies
       of the three biquads, and reports the lowest margin of all 18
       integrator opamps as ``pm_deg``.
     - Bench ``loop`` (row ``pm``).
   * - 2.4
     - The plan never says when ``settled`` falls, so a controller can read a
       stale high after a range change.
     - medium
     - ``settled`` must clear when the synchronised ``range_hi`` changes,
       before the bias or clock moves, and its count restarts on every
       change. The logic bench must check both edges and the polling delay.
     - Not built yet: the logic is listed in ``signoff/pending`` with this
       rule.

3. Review of the first landing
==============================

The landed filter was read as netlists and benches, and short runs were made
on scratch copies at the corner named. The table below gives each case, the
fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - Runs stop on a NaN in the Newton solution, not on a time step
       (response at fast_hot 2 MHz and slow_cold 200 kHz). ``ibias`` is only
       the first undriven node, so ngspice names it whatever fails. The
       whole filter's operating point was found only by the transient
       fallback at slow_cold.
     - high
     - No clkgen node floats: the clock-gated PMOS of each NOR stack sits at
       vdd and an NMOS holds the stack's middle node while that PMOS is off.
       Each transient deck picks its solver by range (KLU at 2 MHz, the
       default solver with 1 pS on every node at 200 kHz) and limits the step
       to period/64 but at most 40 ns. The measurements behind the choice are
       in the design notes, simulation cost.
     - Every response, startup and loop run of the sign-off completing from
       an operating point found by gmin stepping.
   * - 3.2
     - CI took 50 minutes against an aim of 30.
     - high
     - The loop benches run on KLU, the response record is 250 cycles (fc
       within 0.008 dB of a 400-cycle record in both ranges), and the two
       sign-off configurations run side by side.
     - The time of each stage and of each configuration, printed by
       ``scripts/check``.
   * - 3.3
     - The tracking Rz was sized for about 2.2 pF of load while the opamps
       drive 0.5 to 1.2 pF in place, so the zero sat near half the second
       pole and a fixed rppd gave nearly the same margin.
     - high
     - MZ is sized by the device-ratio equation for the 0.82 pF that the
       most heavily loaded integrator drives in place (20u/1u, M9 4u/1u).
       In place the triode device keeps 72.1 deg or more, where a fixed rppd
       falls to 52.9 deg at fast_hot and quarter bias.
     - Block bench ``opamp_zero`` (Rz gm6 against (Cc + CL)/Cc at every
       corner and bias level), ``make rz_compare`` (design notes, section 2)
       and the planted fault ``rz_gate_to_rail`` on row ``pm``.
   * - 3.4
     - The replica sink M10 was 57 mV from triode at slow_cold.
     - medium
     - M9 widened to 4u/1u. M10 keeps 185 mV above saturation at slow_cold.
     - Block bench ``opamp_zero``, which prints the margin and the replica
       current against a unit.
   * - 3.5
     - The charge-injection bench ran on ideal clocks and ideal summing
       nodes, and read 0.03 mV at the output where the startup rows read 0.8
       to 1.3 mV.
     - medium
     - The bench runs the whole core with its clock generator and line
       loads, the real bias and vcm follower and each biquad's own opamps,
       and reads the charge from each integrator's balance. It reads 0.03 to
       0.11 fC a clock and predicts -0.85 mV at out, against -0.99 mV from a
       startup run at tt.
     - Block bench ``array_charge`` with its reader's known-answer tests
       (``tests/test_charge.py``), design notes sections 6 and 7.
   * - 3.6
     - The post-filter follower's tail leaves saturation by 49 mV at
       slow_cold for a full-scale step with its overshoot.
     - medium
     - The follower keeps the Sallen-Key topology and the one opamp cell,
       and runs at quarter current density in both ranges from its own bias
       line, vbn_pf (section 4). The tail margin is +23 mV or more at slow
       process and 3.0 V, -40 and 125 C, both bias levels, where it was
       -49 mV.
     - Project row ``postfilter_headroom`` (block bench
       ``postfilter_swing``).
   * - 3.7
     - The schematics were written by a script and marked as not to be
       edited.
     - medium
     - The xschem schematics are the source of every leaf cell, with the
       reason for each size beside its device. The writer and its make target
       are removed.
     - ``tests/test_arrays.py`` checks that the built array netlists hold the
       capacitor units of the ratio design.
   * - 3.8
     - Smaller cases: the vcm isolation and decoupling were written twice,
       the tone fit's feedthrough figure kept an unused DC level, and
       ``make response`` ran the two ranges one after the other.
     - low
     - ``netlist/vcm_filter.sp`` serves the core and the loop bench, the
       unused value is gone, and ``make response`` runs both ranges at once.
       The README explains why ``signoff sim`` shows idd_low as missed on
       the 2 MHz run.
     - Bench ``loop`` and every whole-filter bench include the shared
       netlist.

4. Review of the post-filter bias change
========================================

The post-filter follower was moved to its own bias line at quarter current
density in both ranges (case 3.6). Before the change was built, a reviewer who
had only the specification and the changed plan worked cases through it by
hand and with small ngspice decks of a stand-in opamp on the kit's devices.
The table gives what it showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - At quarter bias the follower's output impedance rises, and the leak
       through the Sallen-Key network's first capacitor sets a floor on the
       rejection at 2 MHz: -44 to -49 dB against -52 dB at full bias (stand-in
       opamp, four corners).
     - low
     - No change. The rejection at fclk is what the stretch row clock_tone
       measures at the output, on transistors.
     - Bench ``feedthrough`` (row ``clock_tone``) in both ranges.
   * - 4.2
     - The plan showed the headroom at slow_cold only. At slow process,
       3.0 V and 125 C the pair's VGS is lower but the tail's saturation
       voltage higher, and a long pair was worse there than at -40 C.
     - low to medium
     - The project row ``postfilter_headroom`` runs at slow process and
       3.0 V at both -40 and 125 C and at both bias levels. The follower's
       pair is 50u/1u, which the reviewer found 58 mV better hot.
     - Row ``postfilter_headroom``.
   * - 4.3
     - The plan still drew vbn to every opamp, and did not say that the
       loop bench biases the follower from the new line.
     - low
     - The README's block diagram shows vbn_pf. The loop bench biases the
       post-filter probe from vbn_pf, so row ``pm_buffers`` at quarter = 0
       and 1 covers the follower in both ranges.
     - Bench ``loop`` (row ``pm_buffers``).

The reviewer found sound the headroom at the other crossings and at the top of
the swing, the new mirror devices' headroom, the branch's start-up (it has no
self-biased loop), the follower's slew (4 V/us against about 0.06 V/us
needed) and distortion (about -87 dBc at 4 kHz and 1 Vpp), the Sallen-Key
response and the supply current. It estimated the copy's current density 6 to
19% high from DIBL, because the copy runs at about 2 V of drain voltage. The
block bench ``bias_levels`` read the follower's tail at 11.6 uA (full bias)
and 12.8 uA (quarter bias) against 10 uA at tt, 16 and 28% high.

5. Review of the logic and the top level
========================================

The plan's range-control logic was written out register by register, the
logic was given an integrator reset output, and the top level was planned as
the core with the logic co-simulated in Icarus through d_cosim. A reviewer
who had only the specification and that changed plan modelled the logic as
written in SystemVerilog, ran it in Icarus with sweeps and 240 random
sequences, and read ngspice's sources of d_cosim, d_osc and dac_bridge. It
simulated no circuit. The review was still running when the first RTL was
written, so its findings were applied to that RTL afterwards. The table gives
what it showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - d_cosim sets every output to zero at the operating point and until its
       first event, so the core would start with both clock lines and both
       quarter lines low and the integrator reset open.
     - high
     - The integrator reset leaves the logic active low (clear_n). In the top
       netlist the core's fclk_b, quarter_b and reset come from digital
       inverters on fclk, quarter and clear_n ahead of their bridges, which
       the event-driven operating point evaluates, so the operating point has
       complementary lines and the integrators in reset. Bridges with swapped
       levels were tried and rejected, because they gave 8 ps edges.
     - Every transient whole-filter bench starts from that operating point;
       the reset test in Icarus checks that no output is unknown.
   * - 5.2
     - d_osc schedules only its next edge from each analog time point, so a
       step longer than 250 ns drops master-clock edges.
     - medium
     - Every deck that runs the logic keeps its step at 40 ns or less.
     - Bench ``range_switch`` reads the shortest high time of every clkgen
       phase across both range changes (row ``switch_phase_min``). ``make
       range_switch_full`` reads the shortest fclk pulse and the settle count
       over the whole switch.
   * - 5.3
     - With each synchroniser cut to one flip-flop, no random sequence gave a
       short fclk pulse, so that slip would not be caught.
     - medium
     - The planted fault removes both synchroniser pairs and selects fclk
       straight from the applied range, which gives zero-width fclk pulses.
     - Fault ``clock_switch_no_sync`` (row ``logic_bench``, 20 failures on a
       copy).
   * - 5.4
     - range_now changes on the clk edge at which clk_div falls, so the slow
       enable's first stage samples the new value in RTL and the old one in
       a hold-repaired netlist, and the switch can end one slow period (5 us)
       later in silicon.
     - low
     - No change. Both orders give a glitch-free switch and only move the
       switch time, which the settle count follows.
     - Testbench ``logic`` (shortest pulse, settle count from the first fclk
       edge of the new range).
   * - 5.5
     - A change undone while the switch is in progress can leave both enables
       high for about 1.5 clk periods.
     - low
     - No change. Every fclk edge stays on a clk edge, so no pulse is shorter
       than 250 ns.
     - Testbench ``logic``, cases of changes during a switch.
   * - 5.6
     - The integrator reset could be released before the phases run, if the
       release count counted clk edges while fclk was still low.
     - low
     - The release count advances only on filter-clock edges while the
       selected branch is enabled.
     - Testbench ``logic`` (clear_n must stay low until the fourth fclk edge).
   * - 5.7
     - On a fast-to-slow change quarter rises two 2 MHz periods before the
       fast clock stops, so two phases settle at quarter bias with about 6%
       error.
     - low
     - No change. The disturbance decays long before settled rises (512
       periods).
     - Bench ``range_switch`` reads the output's disturbance across both
       changes on transistors, and bench ``range_settle`` the output's error
       from the rise of settled on, on the model with range_ctrl (row
       ``switch_settling``).
   * - 5.8
     - A fast-to-slow switch can hold fclk low for 25 clk periods, longer
       than the plan stated.
     - low
     - The datasheet states the longest switch time that the testbench
       found, 17.5 us from a move of quarter to the first fclk edge of the
       new range.
     - Testbench ``logic`` (longest switch 17.5 us from a move of quarter).
   * - 5.9
     - settled rose at the 512th counted edge, 511.5 periods after the switch.
     - low
     - The switch is complete at the first fclk rising edge in the new range,
       and settled rises exactly 512 periods after it.
     - Testbench ``logic`` checks the exact edge.
   * - 5.10
     - Found after landing: clk through an adc_bridge thresholded at 0.3 and
       0.7 vddl doubled the 2 kHz range's clock; Icarus counts 0-x-1 as two
       edges.
     - medium
     - The datasheet's section 2 asks for one threshold or a digital source.
     - No test.

The reviewer found sound the minimum fclk pulse of 250 ns, the absence of a
deadlock, the order of settled against quarter and the clock select, the
polling delay (1490 ns at most in RTL), reset release in both ranges, a range
change during reset, and synthesis on the kit's standard cells.

6. Review of the landings up to commit 0a0a6c5 and of the changed plan
=======================================================================

This table holds the cases of the review of the landings up to commit 0a0a6c5
and of the review of the changed plan. The first cases below are those of
sign-off cost and of model_check. They come from CI runs of commits 064cef6
and 0a0a6c5, the release run of commit 4fc6013, and one model record read by
both of model_check's measurements; the review of the changed plan, which a
reviewer made from the specification and the changed plan, with runs of
opamp_zero's operating point and of the model on scratch copies, gave its
cases 3.1, 3.4 and 3.5 on the same subjects. Cases 6.4 and 6.5 were found
while the fixes were built. Cases 1.1 to 1.6 are the review's other cases,
numbered as in its list of repairs, and were found by reading the landed
design and by short runs on scratch copies at the corner named. The table
gives each case, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6.1
     - CI runs beyond one CI run. ``.ci/run`` on commit 064cef6 took 8637 s
       on a loaded machine, and on a clean clone of commit 0a0a6c5 on another
       8-core machine the spec stage alone took 7846 s and ended in an error,
       because range_switch reached its 60-minute time-out. One CI run is cut
       at 120 minutes. The review of the changed plan (its case 3.1) put the
       set of runs near 300 core-minutes against about 240 that fit in 30
       minutes on the slower machine.
     - high
     - CI is budgeted in core-minutes from loaded runs. The range switch's
       pulse widths, flag delays and settle count are read on the logic
       bench; the transistor range_switch keeps a short window around both
       changes, and its full run is ``make range_switch_full``. The loop rows
       run as one deck per biquad and one for the followers. The feedthrough
       bench records 75 cycles, model_check 175, and the model's charge deck
       4.6 cycles in place of 7. The capacitor fault aims at the model's gain
       at fc without mismatch at each corner, in place of 60 mismatch samples.
       The cost of a clock cycle was measured; trtol 14, the one setting that
       cut it by a quarter, moved the fast_hot response by 0.042 dB and
       stopped on a NaN at slow_cold, so it was not taken (design notes,
       sections 3 and 4).
     - ``.ci/run`` prints each stage's wall time, each run of 5 minutes or
       more, and the core-minutes of the spec and faults stages (stage ``run
       times``). On a clean clone of commit 2d3ff01 it passed in 1967 s, with
       214 and 11 core-minutes in the spec and faults stages, so the aim of 30
       minutes is still missed by 2.8 minutes; the design notes (section 4.7)
       give why the order of the runs cannot close that, and that the cost
       of a clock cycle is the lever left.
   * - 6.2
     - model_check measured its two sides two ways: the transistor gain by a
       200-cycle tone fit with start-up terms, the model's by a single-bin
       DFT over cycles 800 to 1200 of a settled run. On one model record the
       two methods differ by 0.008 dB with ideal parameters and by up to
       0.06 dB with a capacitor off by 3%, while the agreement recorded was
       0.0003 to 0.0175 dB. At fc the figure barely sees what is not a
       capacitor (0.034 dB for all of the model's opamp, settling and
       post-filter parts). A row on the gain at 2fc (the changed plan's case
       3.4) would not fail either: the model's opamp moves it by only 0.15
       to 0.19 dB.
     - medium
     - Both sides take the same tone, whose amplitude is one constant, from
       the same reset release, are recorded from t = 0 over 175 cycles and
       are read by the same tone fit. The output's mean from that fit is
       compared too, at every corner and in both ranges, within 0.5 mV (row
       ``model_mean``), since the model's switch charge and offsets move it.
     - Rows ``model_agreement`` and ``model_mean``. On a scratch copy of
       commit 4bfc09f whose model leaves out the switch charge, model_check
       at tt read a mean error of 0.735 mV at 200 kHz and 0.843 mV at 2 MHz,
       against 0.278 and 0.367 mV without the change. Tests of the model's
       record and of the shared fit in ``tests/test_model.py``.
   * - 6.3
     - ``make response`` ended with an error on a fresh clone, because
       ``--at fclk=2e5,2e6`` made ``signoff sim`` hold the 2 MHz run's supply
       current to idd_low, a false miss.
     - low
     - ``make response`` runs the response bench at tt with each row's own
       ranges, so idd_high is judged at 2 MHz and idd_low at 200 kHz.
     - ``make response`` on a fresh clone of commit b0223a0 with an empty
       HOME ended without an error, every row it printed met.
   * - 6.4
     - The model's settling error read only at the rise of settled depends
       on the phase of biquad C's ring at that moment, and with a DC input
       (the changed plan's case 3.5) no settle count could fail at all.
     - medium
     - The model with range_ctrl in Icarus steps its input by 0.25 V at each
       range_hi edge and switches its per-range parameters with quarter_b;
       the figure is the largest error from the rise of settled on, with the
       error at the rise printed beside it.
     - Row ``switch_settling`` (bench ``range_settle``). On a scratch copy
       whose settle count is 250 periods in place of 512 the error read
       1.016%, against 0.015% (design notes, section 11.4).
   * - 6.5
     - In a per-biquad loop deck the operating point can fail gmin and
       source stepping on a held integrator and fall back to a transient
       one, which leaves held outputs up to 80 mV from a DC solution. A
       sweep started from it would read margins at the wrong bias.
     - medium
     - A fallback in a deck's first operating point only seeds the nodeset of
       its sweeps; the sweeps' own operating point must converge without a
       fallback, or the bench fails. The bench prints for each deck whether
       its seed came from a fallback.
     - ``tests/test_loop_bench.py`` with a log of such a fallback in
       ``tests/cases``; bench ``loop`` (rows ``pm`` and ``pm_buffers``).
   * - 1.1
     - The core's reset, fclk_b and quarter existed in no silicon view. The
       top netlist made them with three XSPICE inverters (10 ps) from the
       logic's fclk, quarter_b and clear_n and fed every line through a
       plain 200 Ohm resistor. range_ctrl had no active-high reset, yet
       clkgen took one, and clkgen's differential input never saw the skew
       of real complementary outputs.
     - high
     - range_ctrl drives only fclk, quarter_b, clear_n and settled, and the
       core takes exactly those lines. Each level shifter makes its line's
       complement at 3.3 V from one vddl input (one NMOS gated by the line,
       the other gated by vddl with its source on the line). Each line
       leaves its bridge through the kit's sg13g2_buf_1 at transistor level
       on the vddl port. The three lines at zero stop the clock low, select
       quarter bias and hold the integrators in reset.
     - Every whole-filter bench in CI. On a scratch copy of commit af1aa7a
       the whole filter's operating point converged without a transient
       fallback at every corner and in both ranges, in the safe state
       (design notes, section 11.1). The flow on the changed RTL (bench
       flow, rows flow_slack and flow_violations), and the logic bench.
   * - 1.2
     - The tracking zero missed the second pole by a factor 0.59 to 1.66:
       Rz gm6 read 1.268 to 1.724 against (Cc + CL)/Cc of 1.43 to 1.45. The
       replica carried 0.86 to 1.01 of its share of M7, M6, M9 and MZ sat at
       different inversion levels, and MZ was sized on 130 fF of output load
       against about 300 fF extracted.
     - medium
     - M7 and M10 at 2.5 um, M9 at 2.5 times M8's W/L and 2 um long, MZ
       62.08u/2u on the extracted load (design notes, section 2). The replica
       carries 0.95 to 1.00 of its share, R/T reads 0.938 to 1.070 and
       fz/fp2 0.83 to 1.21 at the six settings on the schematic at commit
       d47285a.
     - Project row ``rz_tracking`` (R/T from 0.85 to 1.15, bench
       opamp_zero, every corner and both bias levels, with I10/(I7/9) and
       fz/fp2 printed beside it). The planted Rz gate fault now aims at it:
       on a patched copy of d47285a R/T read 0.076 to 0.342. Rows pm and
       pm_buffers measured again in place.
   * - 1.3
     - Biquads A and B carried wire loads 25 to 48 times lighter than biquad
       C's extraction. In the drawn cell out2 coupled 7.6 fF into sum1 and
       vbn 13 fF into sum2, and the vcm shield reached sum1 but not sum2,
       because the bus channel's shield track was never drawn.
     - medium
     - Every channel of the drawn biquad C carries three vcm shields, each
       summing node runs between two of them, and vbn no longer runs beside
       sum2: out2 to sum1 1.24 fF, vbn to sum2 0.64 fF, vcm to sum2
       65.9 fF. The arrays of A and B carry estimates from that extraction,
       node by node and scaled by unit count (design notes, section 6.1).
     - ``signoff run signoff/biquad_c.toml`` (LVS and DRC of the drawn cell),
       and array_charge, opamp_offset, cap_ratio and the model bench run
       again at tt on commit 02428b4. The model's rows at every corner in CI.
   * - 1.4
     - The startup row could not tell a running filter from one held in
       reset: with rst_n never released it read 0.205 mV at tt.
     - medium
     - The start-up runs also print the rises of p1 over the ten periods up
       to the read and the highest level of the integrator reset over them.
     - Project rows ``startup_clock`` (10 rises) and ``startup_released`` (at
       most 0.3 V), read from the locked start-up runs. On a scratch copy
       with rst_n held low, at tt, the bench read 0 rises and 3.3 V, and
       both rows failed; the running filter read 10 rises and 5.8 mV.
   * - 1.5
     - The documents misquoted a verdict and two sources: the release run's
       SIGNOFF FAIL lines stood as the CI run's, the README opened its
       results with "every row met" ahead of the verdict, postfilter_headroom
       was labelled as a whole-filter figure, and the datasheet said the
       core's complements were made in the logic.
     - medium
     - The README's results and the datasheet's verification section open
       with the verdict lines and name their run. Rows from block benches
       are labelled "schematic, block bench" by ``python/datasheet.py``, the
       switch rows "RTL", and the datasheet describes the three lines and
       their level shifters.
     - Reading the README and datasheet against the CI run's folder.
   * - 1.6
     - Smaller cases. vbn_pf ran 8 to 28% high from DIBL in MC. The
       summing-switch dummies sat on the right plates, not the summing
       nodes, and a crossing read 0.172 fC against the 0.15 fC budget. The
       drawn input pair ABBAABBAAB was not common centroid and CA's
       centroid was off centre. slow_meta and slow_en were clocked by
       clk_div, the SDC put a generated clock on an inverter, and nothing
       checked for unclocked registers. The noise estimate left out the
       (C1+C3)/C1 noise gain. The documents did not say that the model's
       capacitor, offset and charge spreads come from independent draws.
     - low
     - A cascode MK at vcm_div holds MC's drain at 0.5 to 1.0 V (tail margin
       32.3 mV at slow_cold, 22.7 before). The dummies stay on the right
       plates: moved onto the summing nodes they cancel nothing over a clock,
       and every node took 1.43 to 1.66 fC a clock at tt (offset at out
       -9.73 mV) on a scratch copy, so the review's fix was not taken. With
       the shields the largest crossing charge is 0.153 fC (biquad C's sum2
       at ff_wcs), 0.003 fC over the budget. The pair is drawn as ABBA five
       times, CA's fraction is split over both ends of its row. The slow
       pair runs on clk's falling edge with an enable, the SDC holds clk
       alone, and the flow fails on a register not clocked by clk. The
       noise estimate carries the noise gain, and the datasheet and design
       notes say how the model's spreads are drawn.
     - postfilter_headroom; the crossings and array_charge on commit 02428b4
       (design notes, section 6.1); LVS of biquad C; the flow on a scratch
       copy with the slow pair on clk_div stopped with 28 registers, 26
       clocked by clk; ``tests/test_noise_estimate.py``.
