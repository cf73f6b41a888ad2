# ============================================================================
# test_range_settle.py   Known-answer tests of the range-switch settle run
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import filter_design  # noqa: E402
import range_settle  # noqa: E402
from test_model import ideal_parameters  # noqa: E402

SCRIPT = os.path.join(ROOT, "python", "range_settle.py")


def step_errors(count):
    """Error of the ideal z-domain filter's step response, in percent, at each period."""
    x = np.ones(count + 2000)
    for section in filter_design.design():
        b1, b2, dc = filter_design.realised_section(section["units"])
        y = np.zeros_like(x)
        for n in range(1, len(x)):
            y[n] = dc * (1 + b1 + b2) * x[n - 1] - b1 * y[n - 1] - (b2 * y[n - 2] if n > 1 else 0)
        x = y
    return np.abs(x[:count] / x[-1] - 1) * 100


def short_count(tmp_path, periods):
    """range_ctrl with a shorter settle count, as a scratch copy."""
    with open(os.path.join(ROOT, "rtl", "range_ctrl.sv")) as handle:
        text = handle.read()
    assert "SETTLE_PERIODS = 512" in text
    path = tmp_path / "range_ctrl.sv"
    path.write_text(text.replace("SETTLE_PERIODS = 512", f"SETTLE_PERIODS = {periods}"))
    return [str(path)] + range_settle.SOURCES[1:]


def parameter_files(tmp_path, high, low):
    paths = []
    for name, parameters in (("high", high), ("low", low)):
        path = tmp_path / f"{name}.params"
        characterise.write_parameters(path, parameters)
        paths.append(str(path))
    return paths


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_filter_at_the_design_count(tmp_path):
    high, low = parameter_files(tmp_path, ideal_parameters(), ideal_parameters())
    result = range_settle.run_settle(str(tmp_path), high, low)
    errors = step_errors(560)
    at_rise = result["settle_error_at_rise_down_pct"]
    assert errors[512:540].min() * 0.9 < at_rise < errors[512:540].max() * 1.1
    assert result["settle_error_down_pct"] >= at_rise
    assert result["settle_error_pct"] == max(result["settle_error_down_pct"],
                                             result["settle_error_up_pct"])
    assert result["settle_error_pct"] < 0.02


def test_short_count_matches_step_response(tmp_path):
    # The held output of the ideal model is the z-domain step response, read
    # at the number of filter clocks since the step. It rings up to 5.54% at
    # clock 164 after 4.59% at clock 155, where the count of 150 ends in the
    # low range, and 3.81% at clock 152, where it ends in the high range.
    high, low = parameter_files(tmp_path, ideal_parameters(), ideal_parameters())
    result = range_settle.run_settle(str(tmp_path), high, low, short_count(tmp_path, 150))
    errors = step_errors(400)
    at_rise = result["settle_error_at_rise_down_pct"]
    assert np.min(np.abs(errors[151:160] / at_rise - 1)) < 0.01
    assert result["settle_error_down_pct"] == pytest.approx(errors[151:].max(), rel=0.01)
    assert np.min(np.abs(errors[145:165] / result["settle_error_at_rise_up_pct"] - 1)) < 0.01
    assert result["settle_error_up_pct"] == pytest.approx(errors[151:].max(), rel=0.01)
    assert result["settle_error_pct"] == result["settle_error_down_pct"]


def test_quarter_b_picks_the_set(tmp_path):
    # a follower offset only in the low range's set moves the output's start
    # and end there, and both cancel in the error
    low = ideal_parameters()
    low["post_vos_mv"] = 40.0
    high, low = parameter_files(tmp_path, ideal_parameters(), low)
    result = range_settle.run_settle(str(tmp_path), high, low)
    assert result["settle_error_pct"] < 0.05
    log = (tmp_path / "settle.log").read_text()
    assert "down: before 0.000000 V" in log
    assert "final -0.210000 V" in log
    assert "up: before -0.210000 V" in log


def test_two_sets_refuse_an_unknown_quarter_b(tmp_path):
    path = tmp_path / "ideal.params"
    characterise.write_parameters(path, ideal_parameters())
    bench = tmp_path / "open_tb.sv"
    bench.write_text("`timescale 1ns/1ps\nmodule open_tb;\n  real in = 0.0, out;\n  reg fclk = 0;\n"
                     "  eskbq6_model dut (.in(in), .fclk(fclk), .out(out));\n"
                     "  initial begin #100 fclk = 1; #100 $finish; end\nendmodule\n")
    binary = str(tmp_path / "open.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, range_settle.SOURCES[1], str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", binary, f"+eskbq6_params_high={path}",
                           f"+eskbq6_params_low={path}"], capture_output=True, text=True)
    assert "quarter_b is z" in done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", binary, f"+eskbq6_params={path}"], capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_low_file_fails(tmp_path):
    high, _ = parameter_files(tmp_path, ideal_parameters(), ideal_parameters())
    with pytest.raises(characterise.CharacteriseError, match="cannot open"):
        range_settle.run_settle(str(tmp_path), high, str(tmp_path / "none.params"))


def test_garbled_set_fails(tmp_path):
    high, _ = parameter_files(tmp_path, ideal_parameters(), ideal_parameters())
    garbled = os.path.join(HERE, "cases", "model_garbled.params")
    with pytest.raises(characterise.CharacteriseError):
        range_settle.run_settle(str(tmp_path), high, garbled)


def test_count_never_reached_fails(tmp_path):
    high, low = parameter_files(tmp_path, ideal_parameters(), ideal_parameters())
    with pytest.raises(characterise.CharacteriseError, match="settled never rose"):
        range_settle.run_settle(str(tmp_path), high, low, short_count(tmp_path, 1000))


def test_command_without_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""


def test_each_range_characterised_at_its_own_clock(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    seen = []

    def fake(sample):
        with open(sample.deck("probe", "benches/model/opamp.sp", {})) as handle:
            seen.append((sample.fclk, sample.quarter, handle.read()))
        parameters = ideal_parameters()
        parameters["phase_ns"] = 0.1 / sample.fclk * 1e9
        return parameters

    monkeypatch.setattr(range_settle, "characterise", fake)
    files, _ = range_settle.characterise_ranges(str(tmp_path))
    assert [(fclk, quarter) for fclk, quarter, _ in seen] == [(2e6, 0), (2e5, 1)]
    assert ".param fclk = 2000000.0" in seen[0][2] and f".include {header}" in seen[0][2]
    assert ".param fclk = 200000.0" in seen[1][2]
    assert "phase_ns         50" in open(files["high"]).read()
    assert "phase_ns         500" in open(files["low"]).read()
