#!/usr/bin/env python3
# ============================================================================
# bqc_loopgain.py   Phase margins of the drawn biquad C loop bench
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopgain import LEVEL_WINDOW, LoopError, phase_margin, read_loop  # noqa: E402
from records import RecordError, read_table  # noqa: E402

PROBES = [(state, amp) for state in (1, 2, 3) for amp in (1, 2)]


def margins(folder):
    header, data = read_table(os.path.join(folder, "bqc_loop_op.dat"))
    levels = dict(zip(header, data[0]))
    if "v(vcm)" not in levels:
        raise LoopError("bqc_loop_op.dat: no column v(vcm)")
    vcm = levels["v(vcm)"]
    figures = {}
    for state, amp in PROBES:
        column = f"v(xs{state}.amp{amp})"
        if column not in levels:
            raise LoopError(f"bqc_loop_op.dat: no column {column}")
        offset = levels[column] - vcm
        if abs(offset) > LEVEL_WINDOW:
            raise LoopError(f"s{state} amp{amp} output sits {offset:+.3f} V from vcm, outside "
                            f"{LEVEL_WINDOW} V, so its margin does not count")
        name = f"s{state}_amp{amp}"
        frequency, gain = read_loop(os.path.join(folder, f"bqc_loop_{name}.dat"))
        try:
            unity, margin = phase_margin(frequency, gain)
        except LoopError as error:
            raise LoopError(f"{name}: {error}")
        figures[name] = (unity, margin, offset)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margins of the bqc_loop bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise LoopError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = margins(args.dir)
    except (LoopError, RecordError) as error:
        print(f"bqc_loopgain: {error}", file=sys.stderr)
        return 1

    for name, (unity, margin, offset) in figures.items():
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"ugb_{name}_mhz = {unity / 1e6:.4g}")
        print(f"level_{name}_mv = {offset * 1000:.4g}")
    worst = min(figures, key=lambda name: figures[name][1])
    print(f"pm_deg = {figures[worst][1]:.4g}")
    print(f"worst loop: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
