# ============================================================================
# test_loop_bench.py   Operating point handover of the loop decks
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import loop_bench  # noqa: E402
from loopgain import LoopError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def write_levels(folder, deck, levels):
    """A wrdata table of one point, whose first column is the op plot's scale."""
    with open(os.path.join(folder, f"{deck}_op.dat"), "w") as handle:
        handle.write(" vdd " + " ".join(f"v({name})" for name in levels) + "\n")
        handle.write(" 3.3 " + " ".join(f"{value:.9e}" for value in levels.values()) + "\n")


# ----------------------------------------------------------------------------
# Operating point record
# ----------------------------------------------------------------------------

def test_rawfile_nodes():
    nodes = loop_bench.read_operating_point(case("loop_dc.rawfile"))
    assert nodes["vcm"] == pytest.approx(1.65012, abs=1e-9)
    assert nodes["xs2a.xi2.f"] == pytest.approx(1.70311, abs=1e-9)
    assert nodes["xs1c.xi1.amp"] == pytest.approx(1.62002, abs=1e-9)
    assert not any("branch" in name for name in nodes)


def test_nodeset_leaves_internal_nodes_and_currents_out(tmp_path):
    nodes = loop_bench.read_operating_point(case("loop_dc.rawfile"))
    path = tmp_path / "loop_a.nodeset"
    loop_bench.write_nodeset(path, nodes)
    lines = path.read_text().splitlines()
    assert lines == [".nodeset v(vcm)=1.650120000e+00", ".nodeset v(xs1c.xi1.amp)=1.620020000e+00"]


@pytest.mark.parametrize("name", ["loop_dc_garbled.rawfile", "loop_dc_short.rawfile", "no_such.rawfile"])
def test_bad_rawfile_fails(name):
    with pytest.raises(LoopError):
        loop_bench.read_operating_point(case(name))


# ----------------------------------------------------------------------------
# Agreement of the two operating points
# ----------------------------------------------------------------------------

def test_equal_levels_pass(tmp_path):
    nodes = loop_bench.read_operating_point(case("loop_dc.rawfile"))
    write_levels(tmp_path, "loop_a", {"vcm": 1.65012, "xs2a.xi2.f": 1.70351})
    loop_bench.check_levels("loop_a", nodes, tmp_path)


@pytest.mark.parametrize("shift", [+2e-3, -2e-3])
def test_moved_level_fails_either_way(tmp_path, shift):
    nodes = loop_bench.read_operating_point(case("loop_dc.rawfile"))
    write_levels(tmp_path, "loop_a", {"vcm": 1.65012, "xs2a.xi2.f": 1.70311 + shift})
    with pytest.raises(LoopError, match="xs2a.xi2.f"):
        loop_bench.check_levels("loop_a", nodes, tmp_path)


def test_level_missing_from_the_operating_point_fails(tmp_path):
    nodes = loop_bench.read_operating_point(case("loop_dc.rawfile"))
    write_levels(tmp_path, "loop_a", {"vcm": 1.65012, "xs3a.xi1.f": 1.6})
    with pytest.raises(LoopError, match="xs3a.xi1.f"):
        loop_bench.check_levels("loop_a", nodes, tmp_path)


# ----------------------------------------------------------------------------
# Fallback of the operating point
# ----------------------------------------------------------------------------

def test_transient_fallback_is_seen():
    with open(case("loop_dc_transient.log")) as handle:
        assert loop_bench.fell_back(handle.read())
    assert not loop_bench.fell_back("Note: Starting dynamic gmin stepping\n"
                                    "Note: Dynamic gmin stepping completed\n")
