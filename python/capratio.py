#!/usr/bin/env python3
# ============================================================================
# capratio.py   Sampled gain from measured capacitor ratios
# ============================================================================
#
# Reads the capacitor ratios that the cap_ratio bench printed and puts them
# into the z-domain response of filter_design. With CA = CB = 1,
#
#   b2 = 1 / (1 + C4/CB),   K = (C2/CB)(C3/CA) / (1 + C4/CB),   DC = C1/C3
#
# so the gain at fc, fc/2 and 2fc follows from the four ratios of each biquad.
# The continuous post-filter is not included.

import argparse
import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filter_design  # noqa: E402

RATIOS  = ("c1_ca", "c3_ca", "c2_cb", "c4_cb")
FIGURE  = re.compile(r"^\s*(ratio_\w+)\s*=\s*(\S+)\s*$")


class RatioError(Exception):
    pass


def read_ratios(path):
    if not os.path.isfile(path):
        raise RatioError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RatioError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value) or value <= 0:
                raise RatioError(f"{match.group(1)} = {value} is not a capacitor ratio")
            found[match.group(1)] = value
    sections = []
    for name in filter_design.NAMES:
        keys = [f"ratio_{ratio}_{name}" for ratio in RATIOS]
        missing = [key for key in keys if key not in found]
        if missing:
            raise RatioError(f"missing {', '.join(missing)}")
        sections.append(dict(zip(RATIOS, (found[key] for key in keys))))
    return sections


def section_from_ratios(ratios):
    units = {"C1": ratios["c1_ca"], "C3": ratios["c3_ca"], "CA": 1.0,
             "C2": ratios["c2_cb"], "C4": ratios["c4_cb"], "CB": 1.0}
    return {"units": units}


def gain_db(sections, cycles_per_period):
    return filter_design.realised_db([section_from_ratios(s) for s in sections],
                                     cycles_per_period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default=None)
    args = parser.parse_args(argv)
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        sections = read_ratios(path)
    except RatioError as error:
        print(f"capratio: {error}", file=sys.stderr)
        return 1
    ratio = filter_design.CLOCK_RATIO
    print(f"gain_half_fc_db = {gain_db(sections, 2 * ratio):.6f}")
    print(f"gain_fc_db = {gain_db(sections, ratio):.6f}")
    print(f"gain_2fc_db = {gain_db(sections, ratio / 2):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
