#!/usr/bin/env python3
# ============================================================================
# range_switch.py   Clock, settle flag and output across a range switch
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from charge import crossings  # noqa: E402
from records import RecordError, read_table  # noqa: E402

HIGH_PERIOD  = 0.5e-6
LAST_PERIODS = 20
COLUMNS      = ["v(xdut.fclk)", "v(out)", "v(vcm)", "v(vddl)", "v(range_src)", "v(settled_v)"]


class SwitchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise SwitchError(f"no {what} after {start:.6g} s")
    return later[0]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(time, fclk, out, vcm, vddl, range_src, settled):
    threshold = np.median(vddl) / 2
    rises = crossings(time, fclk, threshold, True)
    falls = crossings(time, fclk, threshold, False)
    if len(rises) < 2 or len(falls) < 2:
        raise SwitchError("the filter clock does not run in this record")

    # pulse widths between alternate edges
    edges = np.sort(np.concatenate([rises, falls]))
    kinds = np.isin(edges, rises)
    widths = np.diff(edges)
    high = widths[kinds[:-1]]
    low = widths[~kinds[:-1]]
    if len(high) == 0 or len(low) == 0:
        raise SwitchError("no whole high or low time of the filter clock")

    # settled falls at a range_hi edge at which it was high, and the settle
    # count runs from the last edge
    range_edges = np.sort(np.concatenate([crossings(time, range_src, threshold, True),
                                          crossings(time, range_src, threshold, False)]))
    if len(range_edges) == 0:
        raise SwitchError("no range_hi edge in the record")
    switch = range_edges[-1]
    settled_rise = first_after(crossings(time, settled, 0.5, True), switch, "rise of settled")
    settled_falls = crossings(time, settled, 0.5, False)
    fall_delays = []
    for edge in range_edges:
        if np.interp(edge, time, settled) > 0.5:
            later = settled_falls[settled_falls > edge]
            if len(later):
                fall_delays.append(later[0] - edge)

    # settled value from the last periods, read at the rise as a period average
    end = time[-1]
    if end - settled_rise < LAST_PERIODS * HIGH_PERIOD:
        raise SwitchError(f"record ends {end - settled_rise:.4g} s after settled rose, "
                          f"{LAST_PERIODS} periods are needed")
    last = time >= end - LAST_PERIODS * HIGH_PERIOD
    at_rise = (time >= settled_rise - HIGH_PERIOD) & (time <= settled_rise)
    if np.count_nonzero(at_rise) < 2:
        raise SwitchError("too few points in the period before settled rose")
    final = np.mean(out[last])
    distance = final - np.mean(vcm[last])
    if abs(distance) < 1e-3:
        raise SwitchError(f"settled output {distance:.4g} V from vcm, too close to scale an error")
    error = (np.mean(out[at_rise]) - final) / distance * 100

    figures = {"fclk_min_high_ns": float(np.min(high)) * 1e9,
               "fclk_min_low_ns": float(np.min(low)) * 1e9,
               "settle_periods": (settled_rise - switch) / HIGH_PERIOD,
               "settle_error_pct": abs(error)}
    if fall_delays:
        figures["settled_fall_ns"] = max(fall_delays) * 1e9
    return figures


def read_record(path):
    header, data = read_table(path)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SwitchError(f"{path}: no column {' '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SwitchError(f"{path}: time does not rise through the record")
    return time, [data[:, header.index(name)] for name in COLUMNS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a range-switch record and print its figures.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise SwitchError("no run folder: give --dir or set SIGNOFF_DIR")
        time, columns = read_record(os.path.join(args.dir, "range_switch.dat"))
        figures = measure(time, *columns)
    except (SwitchError, RecordError) as error:
        print(f"range_switch: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "settled_fall_ns" not in figures:
        print("range_switch: settled was low at the range_hi edge, so its fall was not seen",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
