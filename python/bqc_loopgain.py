#!/usr/bin/env python3
# ============================================================================
# bqc_loopgain.py   Phase margins of the drawn biquad C loop bench
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopgain import LoopError, output_levels, print_figures, probe_figures  # noqa: E402
from records import RecordError  # noqa: E402

PROBES = [(state, amp) for state in (1, 2, 3) for amp in (1, 2)]


def margins(folder):
    levels = output_levels(os.path.join(folder, "bqc_loop_op.dat"))
    vcm = levels["v(vcm)"]
    figures = {}
    for state, amp in PROBES:
        column = f"v(xs{state}.amp{amp})"
        if column not in levels:
            raise LoopError(f"bqc_loop_op.dat: no column {column}")
        name = f"s{state}_amp{amp}"
        record = os.path.join(folder, f"bqc_loop_{name}.dat")
        figures[name] = probe_figures(record, f"s{state} amp{amp}", levels[column], vcm)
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

    print_figures(figures)
    worst = min(figures, key=lambda name: figures[name][1])
    print(f"pm_deg = {figures[worst][1]:.4g}")
    print(f"worst loop: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
