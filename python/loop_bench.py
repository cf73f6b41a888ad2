#!/usr/bin/env python3
# ============================================================================
# loop_bench.py   Loop decks of every opamp in place, run one by one
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
from characterise import CharacteriseError, Sample  # noqa: E402
from loopgain import DECKS, LoopError  # noqa: E402
from records import RecordError, read_table  # noqa: E402

# KLU cannot place a nodeset on a node whose row has no diagonal entry, and
# stops with an error. vddl and each probe's node f (between the 0 V sources
# of biquad C's joints) are such nodes. The nodes held by the decks' sources
# are left out with them, and every f sits 0 V from a node that has one.
HELD_NODES = {"vdd", "vddl", "hi", "quarter_b"}

# ngspice's last resort when gmin and source stepping fail
TRANSIENT_START = "Transient op started"

# Largest distance between a probe's output level in the AC deck and in the
# operating point found from scratch
LEVEL_AGREEMENT = 1e-3

OPERATING_POINT = """.control
set num_threads=1
set filetype=ascii
op
write {deck}_dc.raw
.endc"""

LOOP_GAIN = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
wrdata {deck}_op.dat v(vcm) {levels}

foreach probe {probes}
  alter @v.{{$probe}}.vt[acmag] = 1
  ac dec 10 10k 1g
  set first = $curplot
  let vy1 = v({{$probe}}.f) + 1
  let iy1 = i(v.{{$probe}}.vt)
  alter @v.{{$probe}}.vt[acmag] = 0
  alter @i.{{$probe}}.it[acmag] = 1
  ac dec 10 10k 1g
  let vy2 = v({{$probe}}.f)
  let iy2 = i(v.{{$probe}}.vt)
  alter @i.{{$probe}}.it[acmag] = 0
  let gain = -1/(1 - 1/(2*({{$first}}.iy1*vy2 - {{$first}}.vy1*iy2) + {{$first}}.vy1 + iy2))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata loop_{{$probe}}.dat gain_re gain_im
end
.endc"""


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages of an ASCII rawfile of one operating point."""
    if not os.path.isfile(path):
        raise LoopError(f"no operating point {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        variables = [line.split() for line in lines[start:start + count]]
        fields = " ".join(lines[values_at:]).split()
        values = [float(field) for field in fields[1:1 + count]]
    except (StopIteration, ValueError, IndexError):
        raise LoopError(f"{path}: not an ASCII rawfile of one point")
    if len(values) != count or any(len(variable) < 3 for variable in variables):
        raise LoopError(f"{path}: {len(values)} values for {count} variables")
    nodes = {}
    for (_, name, kind, *_), value in zip(variables, values):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        nodes[name] = value
    if "vcm" not in nodes:
        raise LoopError(f"{path}: no node vcm")
    return nodes


def write_nodeset(path, nodes):
    """Every node of the operating point as a .nodeset line, except the probe
    nodes, those the sources hold and the device-internal ones (with a #)."""
    with open(path, "w") as handle:
        for name, value in nodes.items():
            if "#" not in name and name not in HELD_NODES and name.split(".")[-1] != "f":
                handle.write(f".nodeset v({name})={value:.9e}\n")


def check_levels(deck, nodes, folder):
    """The AC deck's operating point must be the one found from scratch."""
    header, data = read_table(os.path.join(folder, f"{deck}_op.dat"))
    for column, level in zip(header, data[0]):
        if not (column.startswith("v(") and column.endswith(")")):
            continue
        name = column[2:-1]
        if name not in nodes:
            raise LoopError(f"{deck}: {name} is not in the operating point from scratch")
        if abs(level - nodes[name]) > LEVEL_AGREEMENT:
            raise LoopError(f"{deck}: {name} sits at {level:.6f} V in the AC deck and "
                            f"{nodes[name]:.6f} V from scratch")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fell_back(log):
    return TRANSIENT_START in log


def run_deck(sample, deck, probes):
    """Operating point from scratch, then every probe's two sweeps from it.

    Each ac in ngspice recomputes the operating point, and from scratch that
    takes gmin stepping on the held integrators, most of a sweep's time. The
    sweeps therefore start from the first run's solution as a nodeset.

    A first run that fell back to a transient operating point is only near a
    DC solution (up to 80 mV at held outputs), so it only seeds the nodeset.
    The sweeps' own operating point must then be reached without a fallback.
    Returns whether the first run fell back."""
    template = f"benches/{deck}.sp"
    log = sample.spice(f"{deck}_dc", template,
                       {"NODESET": "", "ANALYSIS": OPERATING_POINT.format(deck=deck)})
    from_transient = fell_back(log)
    nodes = read_operating_point(sample.path(f"{deck}_dc.raw"))
    write_nodeset(sample.path(f"{deck}.nodeset"), nodes)

    levels = " ".join(f"v({probe}.f)" for probe in probes)
    analysis = LOOP_GAIN.format(deck=deck, levels=levels, probes=" ".join(probes))
    log = sample.spice(deck, template, {"NODESET": f".include {deck}.nodeset", "ANALYSIS": analysis})
    if fell_back(log):
        raise LoopError(f"{deck}: the sweeps' operating point fell back to a transient one")
    if not from_transient:
        check_levels(deck, nodes, sample.folder)
    return from_transient


def main():
    try:
        sample = Sample(clocked=False)
        seeded = {deck: run_deck(sample, deck, probes) for deck, probes in DECKS.items()}
        figures = loopgain.margins(sample.folder)
    except (CharacteriseError, LoopError, RecordError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1

    loopgain.report(figures)
    for deck, from_transient in seeded.items():
        print(f"{deck}_seeded_by_transient = {int(from_transient)}")
    for name, seconds in sample.costs.items():
        print(f"{name}_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
