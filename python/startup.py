#!/usr/bin/env python3
# ============================================================================
# startup.py   Clock and reset of the filter in the start-up read
# ============================================================================
#
# The start-up bench reads the output's distance from vcm over one period,
# 200 periods after the supply ramp. A filter held in reset gives a small
# distance too, so the same record shows that the filter runs there: p1 must
# rise once a period over the ten periods up to the read, and the integrator
# reset must stay low over them.

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, read_table  # noqa: E402

RAMP          = 10e-6
READ_PERIODS  = 200
CHECK_PERIODS = 10
COLUMNS       = ["v(xdut.xcore.p1)", "v(xdut.xcore.rst)"]


class StartupError(Exception):
    pass


def rising_edges(time, values, level, start, stop):
    """Times at which values rise through level within [start, stop)."""
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    times = time[rises]
    return times[(times >= start) & (times < stop)]


def measure(time, p1, rst, fclk, vdd):
    period = 1 / fclk
    stop = RAMP + READ_PERIODS * period
    start = stop - CHECK_PERIODS * period
    if time[0] > start or time[-1] < stop:
        raise StartupError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"the check needs {start:.4g} to {stop:.4g} s")
    window = (time >= start) & (time <= stop)
    return {"p1_edges": len(rising_edges(time, p1, vdd / 2, start, stop)),
            "reset_max_v": float(np.max(rst[window]))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read clock and reset from a start-up record.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fclk", type=float, default=os.environ.get("SIGNOFF_FCLK"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)

    try:
        for name in ("dir", "fclk", "vdd"):
            if getattr(args, name) is None:
                raise StartupError(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
        header, data = read_table(os.path.join(args.dir, "startup.dat"))
        missing = [name for name in ["time"] + COLUMNS if name not in header]
        if missing:
            raise StartupError(f"startup.dat lacks {', '.join(missing)}")
        time = data[:, header.index("time")]
        p1, rst = (data[:, header.index(name)] for name in COLUMNS)
        figures = measure(time, p1, rst, float(args.fclk), float(args.vdd))
    except (StartupError, RecordError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"p1_edges = {figures['p1_edges']}")
    print(f"reset_max_v = {figures['reset_max_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
