# eskbq6

eskbq6 is a sixth-order Butterworth switched-capacitor low-pass filter IP in IHP SG13G2 for the channel ADC of an automotive sensor interface. Its cutoff tracks the clock at fclk/100 in two ranges: 2 kHz from a 200 kHz clock (quarter opamp bias) and 20 kHz from a 2 MHz clock (full bias). It runs from 3.0 to 3.6 V over -40 to 125 C and is built on sg13_hv MOS, cap_cmim and rppd only.

Every amplifier is the same two-stage Miller opamp. Its nulling resistor is a triode PMOS whose gate comes from a replica branch of the same mirror, so the compensating zero tracks the second stage's 1/gm at every corner and at both bias levels. The device ratio that places the zero on the non-dominant pole is independent of process, temperature and bias current.

## 1. Block diagram

```
 fclk, fclk_b, reset --> clkgen --p1 p1e p2 p2e (+ complements), rst--+
 quarter, quarter_b  --> bias --vbn--> biquad and vcm opamps          |
 ibias (10 uA in)    -->      --vbn_pf--> post-filter follower        |
                              --vcm_div--> vcm follower --> vcm       v
 in (through 1 kOhm) --> biquad A --> biquad B --> biquad C --> post-filter --> out (2 pF)
                         Q 0.518      Q 0.707      Q 1.932      Sallen-Key 100 kHz
```

The range-control logic (prescaler, glitch-free clock switch, settle flag) is not built yet, so the core is driven directly on fclk, fclk_b, quarter, quarter_b and reset at vddl levels.

## 2. Results

The figures below come from the schematic (leaf netlists from xschem with estimated wire and plate loads), in the sign-off run that `.ci/run` made on a clean clone of commit b6db34b (`signoff run signoff/eskbq6.toml`, one ngspice thread a run, verdict SIGNOFF OPEN). Gains are at the post-filter output, measured by the tone fit from 400-cycle records. Nothing here comes from a layout or from the model, neither of which exists yet.

| Row | Limit | tt 20 kHz | tt 2 kHz | slow_cold 20 kHz | slow_cold 2 kHz | fast_hot 20 kHz | fast_hot 2 kHz |
|---|---|---|---|---|---|---|---|
| gain_fc (dB) | -3.5 to -2.5 | -3.056 | -3.023 | -3.081 | stopped | stopped | -3.023 |
| stop_2fc (dB) | at most -33 | -35.94 | -36.08 | -35.99 | stopped | stopped | -36.09 |
| passband, passband_tt (dB) | -0.3 to 0.3 | +0.002 | +0.002 | +0.003 | stopped | stopped | +0.002 |
| idd_high, idd_low (mA) | 1.5, 0.5 | 1.218 | 0.332 | | | | |
| startup (mV) | at most 20 | 1.0 | | 0.8 | | 1.3 | |
| thd (dBc, stretch) | at most -60 | -74.6 | | | | | |
| clock_tone (uVrms, stretch) | at most 100 | 0.51 | 38.2 | | | | |

"Stopped" marks a run in which ngspice stops with "timestep too small" on a clock edge (see the design notes). Those rows stay on the pending list. The whole-filter operating point converges only through ngspice's transient fallback, which signoff notes, and the integrator reset holds the filter at zero state through it.

That CI run took 50 minutes on 8 cores, of which the sign-off took 3001 s. The longest runs were the two slow_cold loop runs (36 and 38 minutes).

The phase margins come from the loop bench in the same run. Each figure is the lowest of the 18 integrator opamps (pm) or of the post-filter and vcm followers (pm_buffers), both limits at every corner and both bias levels.

| Row | Limit | tt full | tt quarter | slow_cold full | slow_cold quarter | fast_hot full | fast_hot quarter |
|---|---|---|---|---|---|---|---|
| pm (deg) | at least 55 | 97.4 | 92.1 | 104.8 | 99.4 | 90.4 | 84.8 |
| pm_buffers (deg) | at least 45 | 72.9 | 72.7 | 80.6 | 79.9 | 65.8 | 66.0 |

Two plots of the same run, written by `python/plots.py`, show the response records at tt in both ranges (`doc/response_tt.png`) and the loop gain of the integrator opamp with the lowest margin at each bias level (`doc/loop_tt.png`).

The rows on the model (gain_fc_mismatch, offset_sigma, offset_mean, model_agreement), on the range-control logic and on its flow are not built yet and are listed in `signoff/pending`.

## 3. Use

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45, xschem, make and Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which the test command prints.

The main job, the response bench at typical in both ranges:

    make response

It runs the two ranges side by side, one ngspice process each, and takes about 11 minutes on two free cores. `signoff sim` judges each printed figure against every row that reads it, so the 2 MHz run's supply current is also held to idd_low (0.5 mA) and printed as missed. That row belongs to the 200 kHz run alone, and `signoff run` applies it only there.

The tests (build, measurement tests, sign-off of every configuration, the pending list and the time of each stage), which CI runs through `.ci/run` after installing what is missing:

    scripts/check

The datasheet plots, after a sign-off run, need matplotlib:

    make plots

## 4. Contents

The table below lists where each part of the design lives.

| Path | Content |
|---|---|
| `xschem/` | Leaf schematics, the source of every leaf cell |
| `netlist/` | Hand-written levels above the leaves: biquads, post-filter, core, the drawn biquad C cell |
| `layout/biquad_c_cell.tcl` | Magic script of the drawn biquad C: both opamps, bqc_array and their routing (`make layout`) |
| `benches/` | Whole-filter benches (`response`, `loop`, `startup`, `thd`, `feedthrough`), block benches in `benches/blocks/`, the crossing corners (`benches/crossings.toml`, `make crossings`) and the Rz variants of `make rz_compare` |
| `python/filter_design.py` | z-domain design, capacitor ratios and design poles (`make ratios`) |
| `python/tonefit.py` | Tone-fitting DFT with the filter's start-up modes, post script of the transient benches |
| `python/loopgain.py` | Phase margins from the loop bench's Tian probes |
| `python/bqc_loopgain.py` | Phase margins of the drawn biquad C's own loop bench |
| `python/charge.py`, `python/capratio.py` | Switch charge and offset from `array_charge`, capacitor ratios and their gain at fc from `cap_ratio` |
| `python/records.py` | Reader of the benches' wrdata records, shared by both post scripts |
| `python/plots.py` | Datasheet plots from a sign-off run (`make plots`) |
| `signoff/` | Sign-off configurations (whole filter, drawn biquad C), locked limits and the pending list |
| `scripts/` | Test driver, Rz comparison, wire-load stripping of the drawn cell's leaves, layout picture |
| `doc/` | Design review, design notes and the biquad C layout |
