#!/usr/bin/env python3
# ============================================================================
# loopgain.py   Phase margins from the loop bench's Tian probes
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, read_table  # noqa: E402

# Probes of each deck, named by instance as in the decks
DECKS = {f"loop_{biquad}": [f"xs{state}{biquad}.xi{amp}" for state in (1, 2, 3) for amp in (1, 2)]
         for biquad in "abc"}
DECKS["loop_followers"] = ["xbuf_vcm", "xbuf_pf"]

BUFFERS      = DECKS["loop_followers"]
INTEGRATORS  = DECKS["loop_a"] + DECKS["loop_b"] + DECKS["loop_c"]
LEVEL_WINDOW = 0.5


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_loop(path):
    header, data = read_table(path)
    if header[:3] != ["frequency", "gain_re", "gain_im"]:
        raise LoopError(f"{path}: expected frequency gain_re gain_im, found {' '.join(header)}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin at the last 0 dB crossing."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")
    above = np.nonzero(magnitude > 1)[0]
    last = above[-1]
    if last == len(gain) - 1:
        raise LoopError("loop gain does not fall below 1 in the swept range")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    x0, x1 = np.log10(frequency[last]), np.log10(frequency[last + 1])
    y0, y1 = np.log10(magnitude[last]), np.log10(magnitude[last + 1])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + phase[last] + share * (phase[last + 1] - phase[last])
    return unity, margin


def output_levels(path):
    header, data = read_table(path)
    levels = dict(zip(header, data[0]))
    if "v(vcm)" not in levels:
        raise LoopError(f"{path}: no column v(vcm)")
    return levels


def probe_figures(record, name, level, vcm):
    """Unity-gain frequency, margin and DC offset of one probe, if its output sits near vcm."""
    offset = level - vcm
    if abs(offset) > LEVEL_WINDOW:
        raise LoopError(f"{name} output sits {offset:+.3f} V from vcm, outside "
                        f"{LEVEL_WINDOW} V, so its margin does not count")
    frequency, gain = read_loop(record)
    try:
        unity, margin = phase_margin(frequency, gain)
    except LoopError as error:
        raise LoopError(f"{name}: {error}")
    return unity, margin, offset


def print_figures(figures):
    for name, (unity, margin, offset) in figures.items():
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"ugb_{name}_mhz = {unity / 1e6:.4g}")
        print(f"level_{name}_mv = {offset * 1000:.4g}")


def margins(folder):
    """Figures of every probe, each output level taken against its own deck's vcm."""
    figures = {}
    for deck, probes in DECKS.items():
        levels = output_levels(os.path.join(folder, f"{deck}_op.dat"))
        vcm = levels["v(vcm)"]
        for probe in probes:
            column = f"v({probe}.f)"
            if column not in levels:
                raise LoopError(f"{deck}_op.dat: no column {column}")
            record = os.path.join(folder, f"loop_{probe}.dat")
            figures[probe] = probe_figures(record, probe, levels[column], vcm)
    return {probe: figures[probe] for probe in BUFFERS + INTEGRATORS}


def report(figures):
    print_figures({probe.replace(".", "_"): values for probe, values in figures.items()})
    worst = min(INTEGRATORS, key=lambda probe: figures[probe][1])
    print(f"pm_deg = {figures[worst][1]:.4g}")
    print(f"pm_buffer_deg = {min(figures[probe][1] for probe in BUFFERS):.4g}")
    print(f"worst integrator: {worst}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the loop bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise LoopError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = margins(args.dir)
    except (LoopError, RecordError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
