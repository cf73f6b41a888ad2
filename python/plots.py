#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from a sign-off run folder
# ============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
from tonefit import read_record  # noqa: E402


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


def main():
    parser = argparse.ArgumentParser(description="Plots of a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/eskbq6/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    response_plot(args.spec, args.corner, os.path.join(args.out, "response_tt.png"))
    loop_plot(args.spec, args.corner, os.path.join(args.out, "loop_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
