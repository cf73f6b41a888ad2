#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from a sign-off run folder
# ============================================================================

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
from charge import crossings  # noqa: E402
import tonefit  # noqa: E402
from tonefit import read_record  # noqa: E402

RANGES = ((2e6, "20 kHz range"), (2e5, "2 kHz range"))


def response_plot(spec, corner, out):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis, fclk, label in zip(axes, (2e6, 2e5), ("20 kHz range", "2 kHz range")):
        folder = os.path.join(spec, "response", f"{corner}_fclk_{fclk}")
        time, (vin, vout) = read_record(os.path.join(folder, "response.dat"), ["v(in)", "v(out)"])
        cycles = time * fclk
        axis.plot(cycles, vin, linewidth=0.6, label="in")
        axis.plot(cycles, vout, linewidth=0.6, label="out")
        axis.set_ylabel("V")
        axis.set_title(f"{label}, tones at fc/2, fc and 2fc", fontsize=9)
        axis.legend(fontsize=8, loc="upper right")
    axes[-1].set_xlabel("clock cycles")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def loop_plot(spec, corner, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for quarter, label in ((0, "full bias"), (1, "quarter bias")):
        folder = os.path.join(spec, "loop", f"{corner}_quarter_{quarter}")
        figures = loopgain.margins(folder)
        worst = min(loopgain.INTEGRATORS, key=lambda probe: figures[probe][1])
        frequency, gain = loopgain.read_loop(os.path.join(folder, f"loop_{worst}.dat"))
        unwrapped = np.degrees(np.unwrap(np.angle(gain)))
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}, {worst}")
        phase.semilogx(frequency, unwrapped)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain, dB")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("Hz")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def read_values(spec):
    with open(os.path.join(spec, "values.csv"), newline="") as handle:
        return list(csv.DictReader(handle))


def model_response_plot(spec, model, corner, out):
    """Model magnitude with the transistor points of the response bench."""
    values = read_values(spec)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for fclk, label in RANGES:
        table = np.genfromtxt(os.path.join(model, f"response_fclk_{fclk}.csv"),
                              delimiter=",", skip_header=1, names=True)
        line, = axis.semilogx(table["frequency_over_fc"], table["gain_db"],
                              linewidth=0.9, label=f"model, {label}")
        points = []
        for row, ratio in (("passband_tt", 0.5), ("gain_fc", 1.0), ("stop_2fc", 2.0)):
            for entry in values:
                if entry["row"] == row and entry["where"] == f"{corner} fclk={fclk}":
                    points.append((ratio, float(entry["value"])))
        if len(points) != 3:
            raise SystemExit(f"transistor points missing for {corner} fclk={fclk}")
        ratios, gains = zip(*points)
        axis.plot(ratios, gains, "o", color=line.get_color(), markerfacecolor="none",
                  label=f"transistors, {label}")
    axis.set_xlabel("f / fc")
    axis.set_ylabel("gain, dB")
    axis.set_ylim(-140, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def sample_figures(spec, bench, name):
    """One printed figure of every mismatch sample, by range."""
    figures = {}
    for folder in glob.glob(os.path.join(spec, bench, "*_sample_*")):
        match = re.search(r"fclk_([0-9.e+]+)_sample_(\d+)$", folder)
        if not match:
            continue
        with open(os.path.join(folder, "command.log")) as handle:
            for line in handle:
                if line.startswith(name + " = "):
                    figures.setdefault(float(match.group(1)), []).append(float(line.split("=")[1]))
    if not figures:
        raise SystemExit(f"no {name} in the {bench} samples of {spec}")
    return figures


def mismatch_plot(spec, out):
    gains = sample_figures(spec, "model", "gain_fc_db")
    offsets = sample_figures(spec, "model", "offset_mv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    for fclk, label in RANGES:
        left.hist(gains.get(fclk, []), bins=12, histtype="step", label=label)
        right.hist(offsets.get(fclk, []), bins=12, histtype="step", label=label)
    left.set_xlabel("gain at fc, dB")
    right.set_xlabel("output offset, mV")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectrum_plot(spec, corner, out):
    """Harmonics of the thd record from the tone fit, in dB from the fundamental.

    The 600-cycle record holds 1.2 periods of the fclk/500 tone, too few for
    an FFT, so the fitted harmonic amplitudes are plotted instead."""
    folder = glob.glob(os.path.join(spec, "thd", f"{corner}_*"))
    if len(folder) != 1:
        raise SystemExit(f"no single thd run of {corner} in {spec}")
    fclk = float(re.search(r"fclk_([0-9.e+]+)", folder[0]).group(1))
    time, (vout,) = read_record(os.path.join(folder[0], "thd.dat"), ["v(out)"])
    grid, uout = tonefit.uniform(time, vout, fclk, 600)
    tone = fclk / 500
    harmonics = np.arange(1, 8)
    amplitudes, _, _ = tonefit.fit(grid, uout, list(harmonics * tone), tonefit.pole_rates(fclk),
                                   tonefit.SKIP_CYCLES / fclk)
    level = 20 * np.log10(np.abs(amplitudes) / abs(amplitudes[0]))
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.stem(harmonics * tone / 1e3, level, bottom=-140)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("kHz")
    axis.set_ylabel("dB from the fundamental")
    axis.set_title(f"output harmonics, {2 * abs(amplitudes[0]):.2f} Vpp at fclk/500, 20 kHz range",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def range_switch_plot(spec, out):
    """range_hi, settled, the filter clock near the switch and the output, from
    the whole switch on transistors (make range_switch_full)."""
    folder = glob.glob(os.path.join(spec, "range_switch_full", "tt*"))
    if len(folder) != 1:
        raise SystemExit(f"no single range_switch_full run in {spec}")
    time, (fclk, vout, vcm, vddl, range_src, settled) = read_record(
        os.path.join(folder[0], "range_switch_full.dat"),
        ["v(xdut.fclk)", "v(out)", "v(vcm)", "v(vddl)", "v(range_src)", "v(settled_v)"])
    level = np.median(vddl)
    edges = np.sort(np.concatenate([crossings(time, range_src, level / 2, True),
                                    crossings(time, range_src, level / 2, False)]))
    if len(edges) < 2:
        raise SystemExit("fewer than two range_hi edges in the range_switch record")
    micro = time * 1e6
    figure, (flags, clock, output) = plt.subplots(3, 1, figsize=(6.4, 5.6))
    flags.plot(micro, range_src / level + 1.2, linewidth=0.8, label="range_hi")
    flags.plot(micro, settled, linewidth=0.8, label="settled")
    flags.set_yticks([])
    flags.set_xlabel("us")
    flags.legend(fontsize=7, loc="center right")
    near = (time > edges[0] - 10e-6) & (time < edges[-1] + 20e-6)
    clock.plot(micro[near], fclk[near], linewidth=0.6, label="fclk")
    clock.plot(micro[near], range_src[near], linewidth=0.8, label="range_hi")
    clock.set_ylabel("V")
    clock.set_xlabel("us, near the switch")
    clock.legend(fontsize=7, loc="center right")
    output.plot(micro, (vout - vcm) * 1e3, linewidth=0.6)
    output.set_ylabel("out - vcm, mV")
    output.set_xlabel("us")
    for axis in (flags, output):
        for edge in edges:
            axis.axvline(edge * 1e6, color="grey", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Plots of a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/eskbq6/spec")
    parser.add_argument("--model", default="build/model", help="folder of make model_sweep's CSV files")
    parser.add_argument("--range-switch", default="build/range_switch_full/spec",
                        help="spec folder of make range_switch_full")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    response_plot(args.spec, args.corner, os.path.join(args.out, "response_tt.png"))
    loop_plot(args.spec, args.corner, os.path.join(args.out, "loop_tt.png"))
    model_response_plot(args.spec, args.model, args.corner, os.path.join(args.out, "model_response_tt.png"))
    mismatch_plot(args.spec, os.path.join(args.out, "mismatch_tt.png"))
    spectrum_plot(args.spec, args.corner, os.path.join(args.out, "spectrum_tt.png"))
    range_switch_plot(args.range_switch, os.path.join(args.out, "range_switch_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
