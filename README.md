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

The IP now runs with its logic in every transient whole-filter bench, and every row of the specification has its bench. The figures below come from `signoff sim` runs made while designing, one ngspice thread a run, on the schematic with the drawn and extracted biquad C (the runs are named under each table). A sign-off run of the whole design (`.ci/run` on a clean clone of commit fb195ad) was started and its figures are not in this README yet. The datasheet `doc/datasheet.rst` describes the IP, and its characteristics tables are written from a sign-off run by `python/datasheet.py`.

The whole-filter rows with the logic in the run are given below. The tt figures come from commit bd9d351 and the slow_cold and fast_hot response figures from commit 6932bb9, which differs from it only in the model's deck and the range-switch bench. The startup figures come from commit fb195ad, which runs that bench on KLU. Gains are at the post-filter output, read by the tone fit from 250-cycle records.

| Row | Limit | tt 20 kHz | tt 2 kHz | slow_cold 20 kHz | slow_cold 2 kHz | fast_hot 20 kHz | fast_hot 2 kHz |
|---|---|---|---|---|---|---|---|
| gain_fc (dB) | -3.5 to -2.5 | -3.029 | -3.019 | -3.045 | -3.021 | -3.019 | -3.018 |
| stop_2fc (dB) | at most -33 | -35.81 | -36.02 | -35.91 | -36.02 | -35.80 | -36.02 |
| passband, passband_tt (dB) | -0.3 to 0.3 | +0.001 | -0.017 | +0.008 | -0.018 | -0.008 | -0.022 |
| idd_high, idd_low (mA) | 1.5, 0.5 | 1.108 | 0.348 | | | | |
| startup (mV) | at most 20 | 1.085 | | 0.898 | | 1.282 | |
| thd (dBc, stretch) | at most -60 | -75.0 | | | | | |
| clock_tone (uVrms, stretch) | at most 100 | 1.09 | 35.7 | | | | |

The phase margins are unchanged by the logic, because the loop bench holds the core's clock states directly. In the sign-off run on commit 75e8593 the lowest integrator margin (pm) was 67.5 deg and the lowest buffer margin (pm_buffers) 55.0 deg, against 55 and 45 deg. The drawn biquad C's own configuration (`signoff/biquad_c.toml`) ended SIGNOFF PASS in that run.

The model rows come from the real-number model fed by transistor block benches at the same corner and sample. Over 30 fixed-seed samples at tt (commit 4903d35, the model's branch) the gain at fc lay within -3.129 to -2.991 dB at 20 kHz and -3.089 to -2.951 dB at 2 kHz (limit -3.6 to -2.4 dB), and the output offset had a mean of 0.63 and 1.03 mV (limit 3 mV) and a sigma of 5.01 and 5.27 mV (limit 10 mV). The model agreed with the transistors within 0.014 dB at fc at every corner and in both ranges on the core fixture (same commits), and within 0.018 dB at tt with the logic in the run (commit 6932bb9), against 0.3 dB.

The range-control logic's testbench found no failure and its reset test no unknown output, and the stock OpenROAD flow routed it with a worst slack of 0.122 ns over the slow and fast corners with a 5% derate and no violation (commit 6932bb9). The range-switch bench (20 kHz range from reset, range_hi low for 60 periods after settled has risen, then high again) has not completed a run: its first run at tt was stopped by its 30-minute limit, which is now 60 minutes.

Planted faults: the Rz gate on a rail fails pm (39.1 to 47.5 deg at five of six settings, sign-off run on 75e8593), a bqc_array unit wired to the wrong group fails LVS of biquad C, biquad A's C2 at half its area moves the model's gain at fc to -9.33 dB (two samples at tt, 20 kHz range), and the clock switch without its synchronisers gives 20 failures of the logic testbench (zero-width fclk pulses).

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
