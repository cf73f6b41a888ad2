# eskbq6

eskbq6 is a sixth-order Butterworth switched-capacitor low-pass filter IP in IHP SG13G2 for the channel ADC of an automotive sensor interface. Its cutoff tracks the clock at fclk/100 in two ranges: 2 kHz from a 200 kHz clock (quarter opamp bias) and 20 kHz from a 2 MHz clock (full bias). It runs from 3.0 to 3.6 V over -40 to 125 C and is built on sg13_hv MOS, cap_cmim and rppd only.

Every amplifier is the same two-stage Miller opamp. Its nulling resistor is a triode PMOS whose gate comes from a replica branch of the same mirror, so the compensating zero tracks the second stage's 1/gm at every corner and at both bias levels. The device ratio that places the zero on the non-dominant pole is independent of process, temperature and bias current.

## 1. Block diagram

```
 clk 2 MHz --> range_ctrl --fclk, fclk_b, reset--> clkgen --p1 p1e p2 p2e (+ complements), rst--+
 range_hi  -->  (vddl)    --quarter, quarter_b--> bias --vbn--> biquad and vcm opamps            |
 rst_n     -->            --> settled              --vbn_pf--> post-filter follower              |
 ibias (10 uA in) -------------------------------> bias --vcm_div--> vcm follower --> vcm        v
 in (through 1 kOhm) --> biquad A --> biquad B --> biquad C --> post-filter --> out (2 pF)
                         Q 0.518      Q 0.707      Q 1.932      Sallen-Key 100 kHz
```

The range-control logic `range_ctrl` (SystemVerilog) divides the 2 MHz master clock by 1 or 10, switches between the two ratios without a glitch, sets the bias level with the range, holds the integrators in reset after rst_n, and raises `settled` 512 filter-clock periods after a range change has completed. In the whole-filter benches it runs inside ngspice through d_cosim in Icarus (`netlist/eskbq6.sp`). The datasheet is `doc/datasheet.rst`.

## 2. Results

The figures below come from the sign-off run that `.ci/run` made on a clean clone of commit 75e8593 (`signoff run`, one ngspice thread a run). The whole-filter benches simulate biquad C from its drawn layout (Magic extraction, capacitance only) and every other block from its schematic with estimated wire loads. Gains are at the post-filter output, read by the tone fit from 250-cycle records. Nothing here comes from the model, which does not exist yet.

| Row | Limit | tt 20 kHz | tt 2 kHz | slow_cold 20 kHz | slow_cold 2 kHz | fast_hot 20 kHz | fast_hot 2 kHz |
|---|---|---|---|---|---|---|---|
| gain_fc (dB) | -3.5 to -2.5 | -3.040 | -3.016 | -3.061 | -3.020 | -3.028 | -3.013 |
| stop_2fc (dB) | at most -33 | -35.82 | -36.01 | -35.91 | -36.01 | -35.80 | -36.00 |
| passband, passband_tt (dB) | -0.3 to 0.3 | +0.004 | -0.005 | +0.001 | -0.007 | +0.003 | -0.005 |
| idd_high, idd_low (mA) | 1.5, 0.5 | 1.138 | 0.348 | | | | |
| startup (mV) | at most 20 | 1.04 | | 0.91 | | 1.34 | |
| thd (dBc, stretch) | at most -60 | -77.6 | | | | | |
| clock_tone (uVrms, stretch) | at most 100 | 1.02 | 36.2 | | | | |

The phase margins come from the loop bench in the same run. Each figure is the lowest of the 18 integrator opamps in three held clock states (pm) or of the post-filter and vcm followers (pm_buffers). In every run the lowest integrator is one of biquad C's, inside the drawn cell.

| Row | Limit | tt full | tt quarter | slow_cold full | slow_cold quarter | fast_hot full | fast_hot quarter |
|---|---|---|---|---|---|---|---|
| pm (deg) | at least 55 | 76.5 | 73.6 | 84.5 | 80.6 | 69.6 | 67.5 |
| pm_buffers (deg) | at least 45 | 60.7 | 60.6 | 67.4 | 67.2 | 55.0 | 55.1 |

Two plots of the same run, written by `python/plots.py` (`make plots`), show the response records at tt in both ranges (`doc/response_tt.png`) and the loop gain of the integrator opamp with the lowest margin at each bias level (`doc/loop_tt.png`).

The drawn biquad C has its own configuration, `signoff/biquad_c.toml`, which ended SIGNOFF PASS in the same CI run: no DRC violation, an LVS match of 115 devices and 21 ports, 69,095 um2 of area and 1603.8 fF of extracted wiring capacitance. Its one row, the phase margin of both opamps inside the extracted cell with the block fed by bench fixtures, read 67.6 deg at the lowest (fast_hot, quarter bias) against 55 deg. The layout is shown in `doc/biquad_c_layout.png` and described in `doc/biquad_c_layout.rst`.

The project's own row on the post-filter follower's input headroom (postfilter_headroom, tail margin at slow process and 3.0 V, -40 and 125 C, both bias levels) read 23 to 85 mV against a minimum of 0. The corner crossings, the mismatch spreads on transistors and the in-place comparison of the triode Rz with a fixed resistor and with none are in the design notes, each with the run that made it.

That CI run took 47 minutes on 8 cores against an aim of 30, and both configurations ended with exit code 0 (biquad_c SIGNOFF PASS in 277 s, eskbq6 SIGNOFF OPEN in 2833 s with every open item on the pending list). The spec stage of eskbq6 took 1777 s, set by the 600-cycle thd run (1286 s) and by the six loop runs (553 to 777 s), which start after the response runs. The faults stage took 1055 s, set by the six loop runs of the planted Rz fault, of which slow_cold at quarter bias took 1052 s. The fault read pm 39.1 to 47.5 deg at five of the six corner and bias settings and 61.1 deg at slow_cold full bias, so it fails the row. The design notes give the cost of each run.

The rows on the model (gain_fc_mismatch, offset_sigma, offset_mean, model_agreement), on the range-control logic and on its flow are not built yet and are listed in `signoff/pending`.

## 3. Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with d_cosim, Icarus Verilog (`iverilog`, with libvvp for ngspice), xschem, Magic, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, make and Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which the test command prints.

The main job, the response bench at typical in both ranges:

    make response

It builds the leaf netlists and the drawn biquad C, then runs the two ranges side by side, one ngspice process each, which took 10 to 12 minutes each in the sign-off run. `signoff sim` judges each printed figure against every row that reads it, so the 2 MHz run's supply current is also held to idd_low (0.5 mA) and printed as missed. That row belongs to the 200 kHz run alone, and `signoff run` applies it only there.

The tests (build, measurement tests, sign-off of every configuration, the pending list and the time of each stage), which CI runs through `.ci/run` after installing what is missing:

    scripts/check

The datasheet plots, after a sign-off run, need matplotlib:

    make plots

Runs outside CI, each of whose results is recorded in the design notes: `make crossings` (the block benches at the corner crossings, about 5 minutes on two cores), `make rz_compare` (the loop bench with the triode Rz, a fixed resistor and none, about 100 CPU minutes), `make model_sweep` (the model's magnitude response from fc/10 to 10 fc, about 1 minute), `make model_mismatch` (the model's gain at fc over 300 mismatch samples in each range, about 6 CPU hours), `make noise` (the output noise estimate) and `make layout-png` (the layout picture, with KLayout's Python module).

## 4. Contents

The table below lists where each part of the design lives.

| Path | Content |
|---|---|
| `xschem/` | Leaf schematics, the source of every leaf cell |
| `netlist/` | Hand-written levels above the leaves: biquads, post-filter, core, the drawn biquad C cell and the IP with its logic (`eskbq6.sp`) |
| `layout/biquad_c_cell.tcl` | Magic script of the drawn biquad C: both opamps, bqc_array and their routing (`make layout`) |
| `benches/` | Whole-filter benches (`response`, `loop`, `startup`, `thd`, `feedthrough`, `range_switch`) around the IP (`benches/include/top_fixture.sp`), the model's decks in `benches/model/`, block benches in `benches/blocks/`, the crossing corners (`benches/crossings.toml`, `make crossings`) and the Rz variants of `make rz_compare` |
| `python/filter_design.py` | z-domain design, capacitor ratios and design poles (`make ratios`) |
| `python/tonefit.py` | Tone-fitting DFT with the filter's start-up modes, post script of the transient benches |
| `python/loopgain.py` | Phase margins from the loop bench's Tian probes |
| `python/bqc_loopgain.py` | Phase margins of the drawn biquad C's own loop bench |
| `python/charge.py`, `python/capratio.py` | Switch charge and offset from `array_charge`, capacitor ratios and their gain at fc from `cap_ratio` |
| `python/records.py` | Reader of the benches' wrdata records, shared by both post scripts |
| `rtl/range_ctrl.sv` | Range-control logic; its testbench and reset test are in `tests/logic/`, run by `scripts/logic` |
| `flow/`, `scripts/flow` | Configuration, constraints and driver of the stock OpenROAD flow on range_ctrl |
| `model/` | Real-number model of the filter and its testbench |
| `python/characterise.py` | Characterisation of the model from transistor block benches, the benches `model`, `model_check` and `model_sweep` |
| `python/range_switch.py` | Clock, settle flag and output across the range switch |
| `python/noise_estimate.py` | Output noise estimate from .noise and kT/C |
| `python/datasheet.py` | Characteristics tables of the datasheet from a sign-off run |
| `python/plots.py` | Datasheet plots from a sign-off run (`make plots`) |
| `signoff/` | Sign-off configurations (whole filter, drawn biquad C), locked limits and the pending list |
| `scripts/` | Test driver, Rz comparison, wire-load stripping of the drawn cell's leaves, layout picture |
| `doc/` | Datasheet, design review, design notes and the biquad C layout |
