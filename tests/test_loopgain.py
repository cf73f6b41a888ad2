# ============================================================================
# test_loopgain.py   Known-answer tests of the phase-margin reader
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import loopgain  # noqa: E402

SCRIPT    = os.path.join(HERE, "..", "python", "loopgain.py")
FREQUENCY = np.logspace(3, 9, 121)


# ----------------------------------------------------------------------------
# Loops with known answers
# ----------------------------------------------------------------------------

def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    """Unity-gain frequency and margin of two_pole, by bisection on |T| = 1."""
    low, high = first, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole(dc_gain, first, second, np.array([mid]))[0]) > 1:
            low = mid
        else:
            high = mid
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def write_loop(path, gain, frequency=FREQUENCY):
    with open(path, "w") as handle:
        handle.write(" frequency gain_re gain_im\n")
        for f, g in zip(frequency, gain):
            handle.write(f" {f:.9e} {g.real:.9e} {g.imag:.9e}\n")


def write_bench(folder, margins_of, levels=None, vcm=None):
    """Records of every probe; margins_of maps a probe to its second pole,
    levels a probe to its offset and vcm a deck to its vcm."""
    for deck, probes in loopgain.DECKS.items():
        deck_vcm = (vcm or {}).get(deck, 1.65)
        columns = ["v(vcm)"] + [f"v({p}.f)" for p in probes]
        values = [deck_vcm] + [1.65 + (levels or {}).get(p, 0.0) for p in probes]
        with open(os.path.join(folder, f"{deck}_op.dat"), "w") as handle:
            handle.write(" " + " ".join(columns) + "\n")
            handle.write(" " + " ".join(f"{v:.9e}" for v in values) + "\n")
    for probe in loopgain.BUFFERS + loopgain.INTEGRATORS:
        write_loop(os.path.join(folder, f"loop_{probe}.dat"),
                   two_pole(2000, 5e3, margins_of.get(probe, 40e6)))


def run_cli(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)],
                          capture_output=True, text=True)


def figures_of(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_two_pole_margin():
    unity, margin = loopgain.phase_margin(FREQUENCY, two_pole(2000, 5e3, 12e6))
    expected_unity, expected_margin = exact_margin(2000, 5e3, 12e6)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_of_an_inverted_loop_is_not_read_as_stable():
    unity, margin = loopgain.phase_margin(FREQUENCY, -two_pole(2000, 5e3, 12e6))
    _, expected = exact_margin(2000, 5e3, 12e6)
    assert abs(margin - expected) > 90


@pytest.mark.parametrize("worse, better", [("xs2c.xi2", "xs1a.xi1"), ("xs1a.xi1", "xs2c.xi2")])
def test_worst_integrator_in_both_orders(tmp_path, worse, better):
    write_bench(tmp_path, {worse: 6e6, better: 200e6})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    _, expected = exact_margin(2000, 5e3, 6e6)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert worse in result.stdout.splitlines()[-1]


def test_buffers_are_reported_apart(tmp_path):
    write_bench(tmp_path, {"xbuf_pf": 8e6, "xs3b.xi1": 6e6})
    figures = figures_of(run_cli(tmp_path))
    assert figures["pm_buffer_deg"] == pytest.approx(exact_margin(2000, 5e3, 8e6)[1], abs=0.5)
    assert figures["pm_deg"] == pytest.approx(exact_margin(2000, 5e3, 6e6)[1], abs=0.5)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_railed_output_voids_the_figure(tmp_path):
    write_bench(tmp_path, {}, levels={"xs2b.xi2": -0.8})
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "xs2b.xi2" in result.stderr
    assert "pm_deg" not in result.stdout


def test_level_is_taken_against_its_own_decks_vcm(tmp_path):
    low = {probe: -0.35 for probe in loopgain.DECKS["loop_b"]}
    write_bench(tmp_path, {}, levels={**low, "xs2b.xi2": 0.3}, vcm={"loop_b": 1.3})
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "xs2b.xi2" in result.stderr

    write_bench(tmp_path, {}, levels={**low, "xs2b.xi2": -0.3}, vcm={"loop_b": 1.3})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["level_xs2b_xi2_mv"] == pytest.approx(50, abs=0.01)
    assert figures["level_xs1b_xi1_mv"] == pytest.approx(0, abs=0.01)


def test_every_probe_is_reported_once(tmp_path):
    write_bench(tmp_path, {})
    figures = figures_of(run_cli(tmp_path))
    names = [name for name in figures if name.startswith("pm_") and name.endswith("_deg")]
    assert len(names) == 20 + 2
    assert sorted(sum(loopgain.DECKS.values(), [])) == sorted(loopgain.BUFFERS + loopgain.INTEGRATORS)


def test_missing_deck_fails(tmp_path):
    write_bench(tmp_path, {})
    os.remove(tmp_path / "loop_c_op.dat")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "loop_c_op.dat" in result.stderr


def test_missing_probe_fails(tmp_path):
    write_bench(tmp_path, {})
    os.remove(tmp_path / "loop_xs3c.xi1.dat")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "loop_xs3c.xi1.dat" in result.stderr


def test_garbled_probe_fails(tmp_path):
    write_bench(tmp_path, {})
    path = tmp_path / "loop_xs1b.xi2.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "loop_xs1b.xi2.dat:6" in result.stderr


def test_loop_without_gain_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(FREQUENCY, two_pole(0.5, 5e3, 12e6))
