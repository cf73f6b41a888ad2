# ============================================================================
# test_arrays.py   Built array netlists against the ratio design
# ============================================================================

import os
import re
import sys
from collections import defaultdict

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
import filter_design  # noqa: E402

UNIT_SIDE = 10e-6
GROUPS    = ("C1", "C2", "C3", "C4", "CA", "CB")
DEVICE    = re.compile(r"^XC([1-4AB])_\d+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.M)


def array_units(cell):
    """Drawn area of each capacitor group of a built array netlist, in units."""
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    with open(path) as netlist:
        text = netlist.read()
    units = defaultdict(float)
    for group, width, length in DEVICE.findall(text):
        units["C" + group] += float(width) * float(length) / UNIT_SIDE ** 2
    return units


@pytest.mark.parametrize("section", filter_design.design(), ids=lambda s: s["name"])
def test_array_holds_designed_capacitors(section):
    units = array_units(f"bq{section['name']}_array")
    for group in GROUPS:
        assert units[group] == pytest.approx(section["units"][group], abs=0.005), group


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        array_units("nosuch_array")
