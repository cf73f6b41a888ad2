# ============================================================================
# test_range_switch.py   Known-answer tests of the range-switch reader
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import range_switch  # noqa: E402

SCRIPT  = os.path.join(HERE, "..", "python", "range_switch.py")
VDDL    = 1.2
VCM     = 1.65
STEP    = 10e-9
SWITCH  = 40e-6
FALL    = 41e-6
RISE    = SWITCH + 520 * 0.5e-6
END     = RISE + 40 * 0.5e-6

# mean of exp(-t / 2 us) over the period before the rise, against its value there
AVERAGE = (np.exp(0.25) - 1) / 0.25


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def clock(time, short_high, short_low):
    """5 us periods, then one short high and one short low pulse, then 0.5 us periods."""
    level = np.zeros_like(time)
    level[(time % 5e-6) < 2.5e-6] = VDDL
    level[time >= 30e-6] = 0
    level[(time >= 31e-6) & (time < 31e-6 + short_high)] = VDDL
    start = 31e-6 + short_high + short_low
    fast = (time >= start) & (((time - start) % 0.5e-6) < 0.25e-6)
    level[fast] = VDDL
    return level


def record(short_high=300e-9, short_low=400e-9, error=0.005):
    time = np.arange(0, END, STEP)
    fclk = clock(time, short_high, short_low)
    final = VCM + 0.25
    out = final + (error * 0.25) * np.exp(-(time - RISE) / 2e-6)
    range_src = np.where(time < SWITCH, 0.0, VDDL)
    settled = np.where((time >= FALL) & (time < RISE), 0.0, 1.0)
    vcm = np.full_like(time, VCM)
    vddl = np.full_like(time, VDDL)
    return time, [fclk, out, vcm, vddl, range_src, settled]


def write(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(range_switch.COLUMNS) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_record():
    time, columns = record()
    figures = range_switch.measure(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["settled_fall_ns"] == pytest.approx(1000, abs=2 * STEP * 1e9)
    assert figures["settle_periods"] == pytest.approx(520, abs=0.05)
    assert figures["settle_error_pct"] == pytest.approx(0.5 * AVERAGE, rel=0.01)


def test_short_pulses_in_both_orders():
    time, columns = record(short_high=120e-9, short_low=600e-9)
    figures = range_switch.measure(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(120, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    time, columns = record(short_high=600e-9, short_low=120e-9)
    figures = range_switch.measure(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(120, abs=2 * STEP * 1e9)


def test_two_edges_fall_from_first_and_count_from_last():
    time, columns = record()
    back = SWITCH - 10e-6
    columns[4] = np.where(time < back, VDDL, np.where(time < SWITCH, 0.0, VDDL))
    columns[5] = np.where(time < back + 1.2e-6, 1.0, np.where(time < RISE, 0.0, 1.0))
    figures = range_switch.measure(time, *columns)
    assert figures["settled_fall_ns"] == pytest.approx(1200, abs=2 * STEP * 1e9)
    assert figures["settle_periods"] == pytest.approx(520, abs=0.05)


def test_error_below_vcm():
    time, columns = record(error=-0.02)
    columns[1] = 2 * VCM - columns[1]
    figures = range_switch.measure(time, *columns)
    assert figures["settle_error_pct"] == pytest.approx(2 * AVERAGE, rel=0.01)


def test_settled_never_falls(tmp_path):
    time, columns = record()
    columns[5] = np.where(time < RISE, 0.0, 1.0)
    assert "settled_fall_ns" not in range_switch.measure(time, *columns)
    write(tmp_path / "range_switch.dat", time, columns)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "settled_fall_ns" not in result.stdout


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    time, columns = record()
    write(tmp_path / "range_switch.dat", time, columns)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_periods = 520" in result.stdout


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    with open(os.path.join(HERE, "cases", "range_switch_garbled.dat")) as source:
        (tmp_path / "range_switch.dat").write_text(source.read())
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_record_fails(tmp_path):
    time, columns = record()
    keep = time < RISE + 5 * 0.5e-6
    write(tmp_path / "range_switch.dat", time[keep], [column[keep] for column in columns])
    result = run(tmp_path)
    assert result.returncode != 0
