# eskbq6

eskbq6 is a sixth-order Butterworth switched-capacitor low-pass filter IP in IHP SG13G2 for the channel ADC of an automotive sensor interface. Its cutoff tracks the clock at fclk/100 in two ranges: 2 kHz from a 200 kHz clock (quarter opamp bias) and 20 kHz from a 2 MHz clock (full bias). It runs from 3.0 to 3.6 V over -40 to 125 C and is built on sg13_hv MOS, cap_cmim and rppd only.

Every amplifier is the same two-stage Miller opamp. Its nulling resistor is a triode PMOS whose gate comes from a replica branch of the same mirror, so the compensating zero tracks the second stage's 1/gm at every corner and at both bias levels. On the schematic the zero sits between 0.82 and 1.18 of the non-dominant pole at every corner and both bias levels (block bench opamp_zero in the load of biquad C's second integrator with its extracted wiring; design notes, section 2), and the project row rz_tracking holds Rz·gm6 within 15% of the value that puts it on the pole.

## 1. Block diagram

```
 clk 2 MHz --> range_ctrl --fclk, clear_n-------> clkgen --p1 p1e p2 p2e (+ complements), rst--+
 range_hi  -->  (vddl)    --quarter_b-----------> bias --vbn--> biquad and vcm opamps            |
 rst_n     -->            --> settled              --vbn_pf--> post-filter follower              |
 ibias (10 uA in) -------------------------------> bias --vcm_div--> vcm follower --> vcm        v
 in (through 1 kOhm) --> biquad A --> biquad B --> biquad C --> post-filter --> out (2 pF)
                         Q 0.518      Q 0.707      Q 1.932      Sallen-Key 100 kHz
```

The range-control logic `range_ctrl` (SystemVerilog) divides the 2 MHz master clock by 1 or 10, switches between the two ratios without a glitch, sets the bias level with the range, holds the integrators in reset after rst_n, and raises `settled` 512 filter-clock periods after a range change has completed. In the whole-filter benches it runs inside ngspice through d_cosim in Icarus (`netlist/eskbq6.sp`). The datasheet is `doc/datasheet.rst`.

## 2. Results

The last CI run, on a clean clone of commit 7908332 with an empty HOME, ended with these lines after 2725 s:

    SIGNOFF PASS biquad_c: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS eskbq6: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

It met 29 of 29 spec items and both stretch rows, caught every planted fault (faults stage 120 s, 3.9 core-minutes; spec stage 2568 s, 316.9 core-minutes), and the pending list was empty. The run took 45.4 minutes on this machine, over the 30 minutes that the specification aims at; the thd run alone took 2059 s of it. The same runs took 37.6 minutes in the CI run on commit b1bd0a4, so the machine alone varies by about a third between runs (design notes, section 4.9). Its figures equal those of the CI and release runs on commit b1bd0a4, whose circuits it shares, except thd: the bench now records 550 cycles in place of 600 and reads -76.00 dBc in place of -77.37 (design notes, section 4.3). A drawing of biquad C with fewer, wider fingers cut the cost of a step by 18% but took its fingers past the kit's 10 um range and lost three operating points in the CI run on commit ed9cb84, so it was withdrawn (design notes, section 4.8 and failure row 48).

The release run, `signoff run --release` on each configuration on a clean clone of commit b1bd0a4 (biquad_c on 2 cores and eskbq6 on 8, at once, with no other simulation on the machine; a few seconds of plotting from the CI run's folder ran beside it), ended with these lines, biquad_c after 527 s and eskbq6 after 2498 s:

    SIGNOFF PASS biquad_c: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS eskbq6: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Its spec check met 29 of 29 items in 2386 s with the same figures as the CI run, and its faults check caught every planted fault. This is the release.

The CI run on commit 238e4e3 had failed on offset_mean alone: -3.226 mV at tt and 200 kHz (limit 3 mV). The opamp's input pair is now 70u/1.4u and its mirror 12u/1.5u, which cut the opamp's offset sigma from 1.63 to 1.06 mV (30 samples at tt, schematic, block bench opamp_offset) and the output's from 7.1 to 4.8 mV, at a cost of 4.3 deg of pm at fast_hot (design notes, section 2.1). A CI run on commit 1458e86, with that opamp, then failed on two items. The transistor run of model_check stopped at fast_hot and 2 MHz on 'timestep too small'; it now pivots at pivrel 0.1 on KLU (design notes, failure row 47). The start-up error had fallen to between 0.016 and 0.395 mV, which signoff's unit guard took for a figure without its prefix; the startup bench now lists that figure as printed in mV, and startup_clock and startup_released catch a filter held in reset.

The table gives each row's figure with the least margin over its corners, ranges and bias levels in the release run (the CI runs on commits b1bd0a4 and 7908332 read the same figures, but thd in the latter, above), written by `python/datasheet.py --summary` from the run folder. The datasheet `doc/datasheet.rst` gives every condition (section 4), the curves, the logic's timing and the planted faults. "Schematic, biquad C extracted" means the whole circuit on transistors with the logic in the run, every block from its schematic with estimated wire loads except biquad C, which is simulated from its drawn and extracted layout. "Schematic, block bench" is a bench of one or two blocks from their schematics. Model rows come from the real-number model fed by transistor block benches at the same corner and mismatch sample; "model with the RTL" is the model run with range_ctrl in Icarus.

| Row | Limit | Worst figure | Margin | Unit | At | Source |
|---|---|---|---|---|---|---|
| thd (stretch) | at most -60 | -77.37 | 17.37 | dBc | tt 20 kHz range | schematic, biquad C extracted |
| gain_fc | -3.5 to -2.5 | -2.956 | 0.4560 | dB | fast_hot 2 kHz range | schematic, biquad C extracted |
| stop_2fc | at most -33 | -35.75 | 2.747 | dB | fast_hot 20 kHz range | schematic, biquad C extracted |
| passband | -0.3 to 0.3 | 0.03712 | 0.2629 | dB | slow_cold 20 kHz range | schematic, biquad C extracted |
| passband_tt | -0.3 to 0.3 | 0.02547 | 0.2745 | dB | tt 20 kHz range | schematic, biquad C extracted |
| idd_high | at most 1.5 | 1.044 | 0.4563 | mA | tt 20 kHz range | schematic, biquad C extracted |
| idd_low | at most 0.5 | 0.3657 | 0.1343 | mA | tt 2 kHz range | schematic, biquad C extracted |
| model_agreement | at most 0.3 | 0.04096 | 0.2590 | dB | fast_hot 20 kHz range | model and schematic |
| startup | at most 20 | 0.3950 | 19.61 | mV | fast_hot 20 kHz range | schematic, biquad C extracted |
| clock_tone (stretch) | at most 100 | 36.30 | 63.70 | uVrms | tt 2 kHz range | schematic, biquad C extracted |
| pm | at least 55 | 59.64 | 4.640 | deg | fast_hot full bias | schematic, biquad C extracted |
| pm_buffers | at least 45 | 56.91 | 11.91 | deg | fast_hot full bias | schematic, biquad C extracted |
| gain_fc_mismatch | -3.6 to -2.4 | -3.116 | 0.4841 | dB | tt 20 kHz range | model |
| offset_sigma | at most 10 | 4.845 | 5.155 | mV | tt 20 kHz range, sigma of 30 samples | model |
| offset_mean | -3 to 3 | -0.7129 | 2.287 | mV | tt 2 kHz range, mean of 30 samples | model |
| logic_bench | at most 0 | 0.0 | 0.0 |  | RTL, no corner | RTL |
| logic_reset | at most 0 | 0.0 | 0.0 |  | RTL, no corner | RTL |
| flow_slack | at least 0 | 0.1138 | 0.1138 | ns | slow and fast Liberty, 5% derate | routed layout |
| flow_violations | at most 0 | 0.0 | 0.0 |  | slow and fast Liberty, 5% derate | routed layout |
| postfilter_headroom | at least 0 | 0.03873 | 0.03873 | V | slow_cold quarter bias -40 C | schematic, block bench |
| startup_clock | 10 to 10 | 10.00 | 0.0 |  | tt 20 kHz range | schematic, biquad C extracted |
| startup_released | -0.3 to 0.3 | 0.007448 | 0.2926 | V | fast_hot 20 kHz range | schematic, biquad C extracted |
| rz_tracking | 0.85 to 1.15 | 1.081 | 0.06927 |  | slow_cold quarter bias | schematic, block bench |
| switch_pulse_high | at least 245 | 250.0 | 5.000 | ns | RTL, no corner | RTL |
| switch_pulse_low | at least 245 | 250.0 | 5.000 | ns | RTL, no corner | RTL |
| switch_flag_fall | at most 1500 | 1499.0 | 1.000 | ns | RTL, no corner | RTL |
| switch_flag_rise | 512 to 540 | 514.0 | 2.025 |  | RTL, no corner | RTL |
| switch_phase_min | at least 235 | 238.6 | 3.626 | ns | tt | schematic, biquad C extracted |
| switch_settling | at most 1 | 0.01519 | 0.9848 | % | tt | model with the RTL |
| model_mean | at most 0.5 | 0.3181 | 0.1819 | mV | fast_hot 2 kHz range | model and schematic |
| model_gain_fc | -3.5 to -2.5 | -3.071 | 0.4286 | dB | slow_cold 20 kHz range | model |

The drawn biquad C's own configuration (`signoff/biquad_c.toml`: DRC, LVS, extraction of 2430 fF of wiring on 107,433 um2, and its loop bench on the extracted cell, lowest margin 59.24 deg) passed in the CI run and in the release run. All four planted faults turned their rows from passing to failing in both (datasheet, section 9).

## 3. Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with d_cosim, Icarus Verilog (`iverilog`, with libvvp for ngspice), xschem, Magic, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, make and Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which the test command prints.

The main job, the response bench at typical in both ranges:

    make response

It builds the leaf netlists and the drawn biquad C, then runs the two ranges side by side, one ngspice process each, and judges every row that reads the bench in the ranges that the row names: idd_high at 2 MHz, idd_low at 200 kHz and the gain rows in both. On a fresh clone of commit b0223a0 with an empty HOME it took 10.7 minutes in all, with three other runs on the machine, and ended with every row met.

The tests (build, measurement tests, sign-off of every configuration, the pending list, the time of each stage and the core-minutes of the sign-off runs), which CI runs through `.ci/run` after installing what is missing:

    scripts/check

The datasheet plots, after a sign-off run, `make model_sweep` and `make range_switch_full`, need matplotlib:

    make plots

Runs outside CI, each of whose results is recorded in the design notes: `make crossings` (the block benches at the corner crossings, about 5 minutes on two cores), `make rz_compare` (the loop bench with the triode Rz, a fixed resistor and none, every opamp from its schematic, eighteen runs of under a minute each), `make model_sweep` (the model's magnitude response from fc/10 to 10 fc, about 1 minute), `make model_mismatch` (the model's gain at fc over 300 mismatch samples in each range, 600 characterisations of about 25 s each, about 4 CPU hours), `make range_switch_full` (the whole range switch and settle on transistors with the logic in the run, about 40 minutes on one core), `make noise` (the output noise estimate) and `make layout-png` (the layout picture, with KLayout's Python module).

## 4. Contents

The table below lists where each part of the design lives.

| Path | Content |
|---|---|
| `xschem/` | Leaf schematics, the source of every leaf cell |
| `netlist/` | Hand-written levels above the leaves: biquads, post-filter, core, the drawn biquad C cell and the IP with its logic (`eskbq6.sp`) |
| `layout/biquad_c_cell.tcl` | Magic script of the drawn biquad C: both opamps, bqc_array and their routing (`make layout`) |
| `benches/` | Whole-filter benches (`response`, `loop`, `startup`, `thd`, `feedthrough`, `range_switch`, `range_switch_full`) around the IP (`benches/include/top_fixture.sp`), the model's decks in `benches/model/`, block benches in `benches/blocks/`, the crossing corners (`benches/crossings.toml`, `make crossings`) and the Rz variants of `make rz_compare` |
| `python/filter_design.py` | z-domain design, capacitor ratios and design poles (`make ratios`) |
| `python/tonefit.py` | Tone-fitting DFT with the filter's start-up modes, post script of the transient benches |
| `python/loopgain.py` | Phase margins from the loop bench's Tian probes |
| `python/bqc_loopgain.py` | Phase margins of the drawn biquad C's own loop bench |
| `python/charge.py`, `python/capratio.py` | Switch charge and offset from `array_charge`, capacitor ratios and their gain at fc from `cap_ratio` |
| `python/records.py` | Reader of the benches' wrdata records, shared by both post scripts |
| `rtl/range_ctrl.sv` | Range-control logic; its testbench, reset test and range-switch test are in `tests/logic/`, run by `scripts/logic` |
| `flow/`, `scripts/flow` | Configuration, constraints and driver of the stock OpenROAD flow on range_ctrl |
| `model/` | Real-number model of the filter and its testbench |
| `python/characterise.py` | Characterisation of the model from transistor block benches, the benches `model`, `model_check` and `model_sweep` |
| `python/range_switch.py` | Clock phases, settle flag and output across the range switch |
| `python/range_settle.py` | The model with range_ctrl across a range switch and an input step (bench `range_settle`) |
| `python/run_times.py` | Wall time and core-minutes of each sign-off stage, printed by CI |
| `python/noise_estimate.py` | Output noise estimate from .noise and kT/C |
| `python/datasheet.py` | Characteristics tables of the datasheet from a sign-off run |
| `python/plots.py` | Datasheet plots from a sign-off run (`make plots`) |
| `signoff/` | Sign-off configurations (whole filter, drawn biquad C), locked limits and the pending list |
| `scripts/` | Test driver, Rz comparison, wire-load stripping of the drawn cell's leaves, layout picture |
| `doc/` | Datasheet, design review, design notes and the biquad C layout |
