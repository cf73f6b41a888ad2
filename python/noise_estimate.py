#!/usr/bin/env python3
# ============================================================================
# noise_estimate.py   Output noise estimate from .noise and kT/C
# ============================================================================
#
# Each biquad's sampled noise is referred to its own input as a white
# sequence, one sample a clock, and passes the rest of the cascade:
#
#   kT/C      2 kT Cj / C1^2 for each switched capacitor Cj (two phases)
#   opamp     the follower's total output noise from .noise, once for each
#             of the biquad's two opamps, times the noise gain (C1 + C3)/C1
#             from the summing node that C1 and C3 sample to the input
#
# The variance at out is that sum times the noise bandwidth of the cascade
# from the biquad onwards, sum(h[n]^2). The post-filter's own noise, from
# .noise, adds at out. This is an estimate: the sampled sources are all put
# at the biquad's input, and the opamp in place is taken as a follower.

import argparse
import cmath
import math
import sys

import filter_design

BOLTZMANN = 1.380649e-23
POINTS    = 20000


def noise_bandwidth(sections):
    """sum(h[n]^2) of the realised cascade, from its response on the unit circle."""
    total = 0.0
    for i in range(POINTS):
        z = cmath.exp(1j * math.pi * (i + 0.5) / POINTS)
        h = 1.0
        for section in sections:
            b1, b2, dc = filter_design.realised_section(section["units"])
            h *= dc * filter_design.section_response(b1, b2, z)
        total += abs(h) ** 2
    return total / POINTS


def estimate(follower_uvrms, post_uvrms, temp_c, unit_ff=filter_design.UNIT_FF):
    sections = filter_design.design()
    kelvin = temp_c + 273.15
    parts = {}
    for index, section in enumerate(sections):
        units = section["units"]
        c1 = units["C1"] * unit_ff * 1e-15
        switched = sum(units[name] for name in ("C1", "C2", "C3", "C4")) * unit_ff * 1e-15
        ktc = 2 * BOLTZMANN * kelvin * switched / c1 ** 2
        noise_gain = (units["C1"] + units["C3"]) / units["C1"]
        opamps = 2 * (noise_gain * follower_uvrms * 1e-6) ** 2
        bandwidth = noise_bandwidth(sections[index:])
        parts[f"ktc_{section['name']}"] = ktc * bandwidth
        parts[f"opamp_{section['name']}"] = opamps * bandwidth
    parts["post"] = (post_uvrms * 1e-6) ** 2
    total = math.sqrt(sum(parts.values()))
    return total, {name: math.sqrt(value) * 1e6 for name, value in parts.items()}


def read_log(path):
    """Figures printed by the noise bench as 'name = value'."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals and name.strip() in ("follower_uvrms", "post_uvrms"):
                figures[name.strip()] = float(value)
    for name in ("follower_uvrms", "post_uvrms"):
        if name not in figures or not figures[name] > 0:
            raise SystemExit(f"{path}: no positive {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="run.log of the noise bench")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    for path in args.logs:
        figures = read_log(path)
        total, parts = estimate(figures["follower_uvrms"], figures["post_uvrms"], args.temp)
        print(path)
        for name, value in parts.items():
            print(f"  {name:<10} {value:8.1f} uVrms")
        print(f"  {'total':<10} {total * 1e6:8.1f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
