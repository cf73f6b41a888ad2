#!/usr/bin/env python3
# ============================================================================
# charge.py   Switch charge per clock and output offset
# ============================================================================
#
# Each integrator's charge balance is read once a clock from the record of
# the array_charge bench. Over one clock the integrating capacitor's charge
# on its summing-node plate changes by what the sampling capacitors draw from
# that node plus what the switches inject. With voltages at the instants named
# below, the switch charge into sum1 (integrating on p2e) and sum2 (on p1e) is
#
#   Q1 = CA d(sum1 - out1) + C1 (sum1 - in)|p2e + C3 (sum1 - out2)|p2e
#   Q2 = CB d(sum2 - out2) + C2 ((sum2 - vcm)|p1e + (out1 - vcm)|p2e)
#        + C4 (sum2 - out2)|p1e
#
# where d() is taken between the hold instants before two successive rising
# edges of the integrating phase, and |p2e and |p1e at the falling edge that
# ends the transfer. The summing node's error from vcm is then the opamp's
# own offset in place, and at DC each biquad's output stands at
#
#   out2 = (C1 + C3)/C3 e1 - Q1/C3 - C1/C3 in
#
# so Q2 and e2 move only out1. The parasitic capacitance of the right plates
# times e1 is left out. The plates were once estimated at about 10 fF (under
# 0.02 fC for e1 of 1.5 mV); extracted they carry 55 to 86 fF, so the term
# can reach about 0.13 fC and is an open error of this reading.

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filter_design  # noqa: E402
from records import RecordError, read_table  # noqa: E402

GUARD       = 3e-9           # sample this long before the phase edge
MIN_CYCLES  = 3
BIQUADS     = ("a", "b", "c")
INPUTS      = {"a": "v(in)", "b": "v(xdut.out_a)", "c": "v(xdut.out_b)"}


class ChargeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class Record:
    def __init__(self, path):
        header, data = read_table(path)
        self.columns = {name: data[:, i] for i, name in enumerate(header)}
        self.time = self.column("time")

    def column(self, name):
        if name not in self.columns:
            raise ChargeError(f"record has no column {name}")
        return self.columns[name]

    def at(self, name, times):
        times = np.asarray(times)
        if np.any(times < self.time[0]) or np.any(times > self.time[-1]):
            raise ChargeError(f"sample of {name} outside the record")
        return np.interp(times, self.time, self.column(name))


def phase_edges(record, name):
    values = record.column(name)
    level = (values.max() + values.min()) / 2
    if values.max() - values.min() < 1.0:
        raise ChargeError(f"{name} does not switch")
    return (crossings(record.time, values, level, True),
            crossings(record.time, values, level, False))


def transfers(rises, falls):
    """Hold instants before successive rising edges and the fall between each pair."""
    holds = rises - GUARD
    holds = holds[holds >= 0]
    pairs = []
    for start, stop in zip(holds[:-1], holds[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ChargeError(f"{len(inside)} falling edges between holds at {start:.4g} s")
        pairs.append((start, stop, inside[0] - GUARD))
    return pairs


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------

def capacitors(unit_ff):
    """Capacitors of each biquad in fF, from the rounded design units."""
    return {section["name"]: {n: u * unit_ff for n, u in section["units"].items()}
            for section in filter_design.design()}


def analyse(record):
    rst = record.column("v(xdut.rst)")
    if rst.max() > rst.min() + 1.0 or rst[0] > 1.0:
        raise ChargeError("reset is asserted inside the record")
    unit_ff = float(np.median(record.column("unit_ff")))
    caps = capacitors(unit_ff)

    rises2, falls2 = phase_edges(record, "v(xdut.p2e)")
    rises1, falls1 = phase_edges(record, "v(xdut.p1e)")
    p2_transfers = transfers(rises2, falls2)
    p1_transfers = transfers(rises1, falls1)
    if len(p2_transfers) < MIN_CYCLES or len(p1_transfers) < MIN_CYCLES:
        raise ChargeError("too few clock cycles in the record")

    def diff(a, b, times):
        return record.at(a, times) - record.at(b, times)

    result = {"unit_ff": unit_ff}
    for x in BIQUADS:
        c = caps[x]
        sum1, sum2 = f"v(xdut.xbq{x}.sum1)", f"v(xdut.xbq{x}.sum2)"
        out1, out2 = f"v(xdut.xbq{x}.out1)", f"v(xdut.out_{x})"
        vin = INPUTS[x]

        # integrator 1, p2e
        start, stop, fall = (np.array(v) for v in zip(*p2_transfers))
        q1 = (c["CA"] * (diff(sum1, out1, stop) - diff(sum1, out1, start))
              + c["C1"] * diff(sum1, vin, fall)
              + c["C3"] * diff(sum1, out2, fall))
        input_charge = c["C1"] * diff(vin, "v(vcm)", fall)
        e1 = diff(sum1, "v(vcm)", fall) * 1e3

        # integrator 2, p1e, with the p2e fall that sampled out1 before it
        start, stop, fall = (np.array(v) for v in zip(*p1_transfers))
        sampled = np.array([falls2[falls2 < t].max() if np.any(falls2 < t) else np.nan
                            for t in start]) - GUARD
        keep = np.isfinite(sampled)
        start, stop, fall, sampled = start[keep], stop[keep], fall[keep], sampled[keep]
        q2 = (c["CB"] * (diff(sum2, out2, stop) - diff(sum2, out2, start))
              + c["C2"] * (diff(sum2, "v(vcm)", fall) + diff(out1, "v(vcm)", sampled))
              + c["C4"] * diff(sum2, out2, fall))
        e2 = diff(sum2, "v(vcm)", fall) * 1e3

        result[x] = {
            "q1": q1.mean(), "q2": q2.mean(),
            "q1_total": (q1 + input_charge).mean(),
            "q1_spread": q1.std(), "q2_spread": q2.std(),
            "e1": e1.mean(), "e2": e2.mean(),
            "vin": (input_charge / c["C1"]).mean(),
            "caps": c,
        }

    window = (record.time >= p2_transfers[0][0]) & (record.time <= p2_transfers[-1][1])
    post = record.column("v(out)")[window] - record.column("v(xdut.xpost.mid)")[window]
    result["e_post"] = post.mean() * 1e3
    return result


def offsets(result):
    """DC offset at each biquad output and at out, in mV: total, charge alone, opamps alone."""
    totals, charge_only, opamp_only = {}, {}, {}
    before = (result["a"]["vin"] * 1e3, 0.0, 0.0)
    for x in BIQUADS:
        r, c = result[x], result[x]["caps"]
        gain = -c["C1"] / c["C3"]
        from_opamp = (c["C1"] + c["C3"]) / c["C3"] * r["e1"]
        from_charge = -r["q1"] / c["C3"] * 1e3
        totals[x] = gain * before[0] + from_opamp + from_charge
        charge_only[x] = gain * before[1] + from_charge
        opamp_only[x] = gain * before[2] + from_opamp
        before = (totals[x], charge_only[x], opamp_only[x])
    totals["out"] = totals["c"] + result["e_post"]
    charge_only["out"] = charge_only["c"]
    opamp_only["out"] = opamp_only["c"] + result["e_post"]
    return totals, charge_only, opamp_only


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(result):
    totals, charge_only, opamp_only = offsets(result)
    lines = []
    for x in BIQUADS:
        r = result[x]
        lines += [
            (f"qnet_sum1_fc_{x}", r["q1"]),
            (f"qnet_sum2_fc_{x}", r["q2"]),
            (f"qtotal_sum1_fc_{x}", r["q1_total"]),
            (f"vos_sum1_mv_{x}", r["e1"]),
            (f"vos_sum2_mv_{x}", r["e2"]),
            (f"offset_mv_{x}", totals[x]),
        ]
    spread = max(max(result[x]["q1_spread"], result[x]["q2_spread"]) for x in BIQUADS)
    lines += [
        ("vos_post_mv", result["e_post"]),
        ("qnet_cycle_spread_fc", spread),
        ("offset_charge_mv", charge_only["out"]),
        ("offset_opamp_mv", opamp_only["out"]),
        ("offset_out_mv", totals["out"]),
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=None)
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "array_charge.dat")
    try:
        result = analyse(Record(path))
    except (RecordError, ChargeError) as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
