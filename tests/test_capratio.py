# ============================================================================
# test_capratio.py   Known-answer tests of the sampled-gain reader
# ============================================================================

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import capratio  # noqa: E402
import filter_design  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "python", "capratio.py")
CASES  = os.path.join(HERE, "cases")


def design_ratios():
    ratios = {}
    for section in filter_design.design():
        u, x = section["units"], section["name"]
        ratios[x] = {"c1_ca": u["C1"] / u["CA"], "c3_ca": u["C3"] / u["CA"],
                     "c2_cb": u["C2"] / u["CB"], "c4_cb": u["C4"] / u["CB"]}
    return ratios


def write_log(path, ratios):
    lines = ["Doing analysis at TEMP = 27.000000", "c1_ff_a = 151.6"]
    for x, values in ratios.items():
        for name, value in values.items():
            lines.append(f"ratio_{name}_{x} = {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if "=" in line}


def test_design_ratios_give_the_design_gain(tmp_path):
    write_log(tmp_path / "run.log", design_ratios())
    got = figures(run_cli(str(tmp_path / "run.log")).stdout)
    sections = filter_design.design()
    for name, ratio in (("gain_half_fc_db", 200), ("gain_fc_db", 100), ("gain_2fc_db", 50)):
        assert got[name] == pytest.approx(filter_design.realised_db(sections, ratio), abs=1e-5)
    assert got["gain_fc_db"] == pytest.approx(-3.0235, abs=1e-3)


def test_halved_input_capacitor_costs_six_db(tmp_path):
    ratios = design_ratios()
    ratios["a"]["c1_ca"] /= 2
    write_log(tmp_path / "run.log", ratios)
    got = figures(run_cli(str(tmp_path / "run.log")).stdout)
    assert got["gain_fc_db"] == pytest.approx(-3.0235 - 20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("first, second", [("c2_cb", "c4_cb"), ("c4_cb", "c2_cb")])
def test_swapped_ratios_of_biquad_c_move_the_gain(tmp_path, first, second):
    ratios = design_ratios()
    ratios["c"][first], ratios["c"][second] = ratios["c"][second], ratios["c"][first]
    write_log(tmp_path / "run.log", ratios)
    got = figures(run_cli(str(tmp_path / "run.log")).stdout)
    assert abs(got["gain_fc_db"] + 3.0235) > 1.0


def test_missing_log_fails(tmp_path):
    result = run_cli(str(tmp_path / "run.log"))
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_missing_ratio_fails():
    result = run_cli(os.path.join(CASES, "capratio_missing.log"))
    assert result.returncode != 0
    assert "ratio_c4_cb_c" in result.stderr


def test_garbled_ratio_fails():
    result = run_cli(os.path.join(CASES, "capratio_garbled.log"))
    assert result.returncode != 0
