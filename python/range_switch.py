#!/usr/bin/env python3
# ============================================================================
# range_switch.py   Clock phases, settle flag and output across a range switch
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
SLOW_CYCLES  = 3
FAST_CYCLES  = 20
PHASES       = ["p1", "p2", "p1e", "p2e"]

WINDOW_COLUMNS = ["v(vdd)", "v(vddl)", "v(xdut.fclk)", "v(out)", "v(range_src)"] + \
                 [f"v(xdut.xcore.{phase})" for phase in PHASES]
FULL_COLUMNS   = ["v(xdut.fclk)", "v(out)", "v(vcm)", "v(vddl)", "v(range_src)", "v(settled_v)"]


class SwitchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Edges and pulses
# ----------------------------------------------------------------------------

def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise SwitchError(f"no {what} after {start:.6g} s")
    return later[0]


def pulse_widths(time, level, threshold, what):
    """High and low times of the whole pulses in a record."""
    rises = crossings(time, level, threshold, True)
    falls = crossings(time, level, threshold, False)
    edges = np.sort(np.concatenate([rises, falls]))
    kinds = np.isin(edges, rises)
    widths = np.diff(edges)
    high = widths[kinds[:-1]]
    low = widths[~kinds[:-1]]
    if len(high) == 0 or len(low) == 0:
        raise SwitchError(f"no whole high or low time of {what}")
    return high, low


def range_edges(time, range_src, threshold):
    return np.sort(np.concatenate([crossings(time, range_src, threshold, True),
                                   crossings(time, range_src, threshold, False)]))


# ----------------------------------------------------------------------------
# Output average per filter-clock cycle
# ----------------------------------------------------------------------------

def cycle_averages(time, out, rises):
    """Starts, ends and time-weighted means of out over each fclk cycle."""
    starts, ends = rises[:-1], rises[1:]
    grid = np.concatenate([time, rises])
    order = np.argsort(grid, kind="stable")
    grid = grid[order]
    values = np.interp(grid, time, out)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    integral = np.interp(rises, grid, area)
    return starts, ends, np.diff(integral) / (ends - starts)


def disturbance(starts, ends, means, edge, until):
    """Largest move of the cycle average from the last whole cycle before edge."""
    before = np.nonzero(ends <= edge)[0]
    if len(before) == 0:
        raise SwitchError(f"no whole filter-clock cycle before the range_hi edge at {edge:.6g} s")
    reference = means[before[-1]]
    after = (ends > edge) & (ends <= until)
    if not np.any(after):
        raise SwitchError(f"no filter-clock cycle after the range_hi edge at {edge:.6g} s")
    return float(np.max(np.abs(means[after] - reference)))


# ----------------------------------------------------------------------------
# Short window around both changes
# ----------------------------------------------------------------------------

def measure_window(time, vdd, vddl, fclk, out, range_src, *phases):
    logic_level = np.median(vddl) / 2
    edges = range_edges(time, range_src, logic_level)
    if len(edges) != 2 or np.interp(edges[0] + 1e-9, time, range_src) > logic_level:
        raise SwitchError(f"range_hi must fall once and rise once, {len(edges)} edges found")
    down, up = edges

    # low range ran between the edges, and 2 MHz long enough after the return
    rises = crossings(time, fclk, logic_level, True)
    periods = np.diff(rises)
    slow = np.nonzero(periods > 4 * HIGH_PERIOD)[0]
    if np.count_nonzero((rises[slow] > down) & (rises[slow + 1] < up)) < SLOW_CYCLES:
        raise SwitchError(f"fewer than {SLOW_CYCLES} low-range cycles between the range_hi edges")
    back = rises[slow[-1] + 1]
    if np.count_nonzero(rises > back) < FAST_CYCLES:
        raise SwitchError(f"record ends fewer than {FAST_CYCLES} 2 MHz cycles after the return")

    figures = {}
    phase_level = np.median(vdd) / 2
    for name, level in zip(PHASES, phases):
        high, _ = pulse_widths(time, level, phase_level, name)
        figures[f"{name}_min_high_ns"] = float(np.min(high)) * 1e9
    figures["phase_min_high_ns"] = min(figures.values())

    starts, ends, means = cycle_averages(time, out, rises)
    figures["disturbance_down_mv"] = disturbance(starts, ends, means, down, up) * 1e3
    figures["disturbance_up_mv"] = disturbance(starts, ends, means, up, time[-1]) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Whole switch and settle
# ----------------------------------------------------------------------------

def measure_full(time, fclk, out, vcm, vddl, range_src, settled):
    threshold = np.median(vddl) / 2
    high, low = pulse_widths(time, fclk, threshold, "the filter clock")

    # settled falls at a range_hi edge at which it was high, and the settle
    # count runs from the last edge
    edges = range_edges(time, range_src, threshold)
    if len(edges) == 0:
        raise SwitchError("no range_hi edge in the record")
    switch = edges[-1]
    settled_rise = first_after(crossings(time, settled, 0.5, True), switch, "rise of settled")
    settled_falls = crossings(time, settled, 0.5, False)
    fall_delays = []
    for edge in edges:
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

    starts, ends, means = cycle_averages(time, out, crossings(time, fclk, threshold, True))
    for number, edge in enumerate(edges):
        until = edges[number + 1] if number + 1 < len(edges) else end
        name = "disturbance_up_mv" if np.interp(edge + 1e-9, time, range_src) > threshold \
            else "disturbance_down_mv"
        figures[name] = max(figures.get(name, 0.0), disturbance(starts, ends, means, edge, until) * 1e3)
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def read_record(path, columns):
    header, data = read_table(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise SwitchError(f"{path}: no column {' '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SwitchError(f"{path}: time does not rise through the record")
    return time, [data[:, header.index(name)] for name in columns]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a range-switch record and print its figures.")
    parser.add_argument("mode", choices=["window", "full"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None:
            raise SwitchError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.mode == "window":
            time, columns = read_record(os.path.join(args.dir, "range_switch.dat"), WINDOW_COLUMNS)
            figures = measure_window(time, *columns)
        else:
            time, columns = read_record(os.path.join(args.dir, "range_switch_full.dat"), FULL_COLUMNS)
            figures = measure_full(time, *columns)
    except (SwitchError, RecordError) as error:
        print(f"range_switch: {error}", file=sys.stderr)
        return 1
    if args.mode == "full" and "settled_fall_ns" not in figures:
        print("range_switch: settled was low at every range_hi edge, so its fall was not seen",
              file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
