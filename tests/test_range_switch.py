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
VDD     = 3.3
VDDL    = 1.2
VCM     = 1.65
STEP    = 10e-9
SWITCH  = 40e-6
FALL    = 41e-6
RISE    = SWITCH + 520 * 0.5e-6
END     = RISE + 40 * 0.5e-6

# mean of exp(-t / 2 us) over the period before the rise, against its value there
AVERAGE = (np.exp(0.25) - 1) / 0.25

# window record: 2 MHz, range_hi low at 15 us, 200 kHz from 20 us, range_hi
# high at 55 us, 2 MHz again from 60 us
DOWN      = 15.1e-6
UP        = 55.1e-6
SLOW_FROM = 20e-6
FAST_FROM = 60e-6
WIN_END   = 80e-6
GAP       = 8e-9
LEAD      = 4e-9


def run(folder, mode):
    return subprocess.run([sys.executable, SCRIPT, mode, "--dir", str(folder)],
                          capture_output=True, text=True)


def write(path, names, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Full record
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


def test_known_record():
    time, columns = record()
    figures = range_switch.measure_full(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["settled_fall_ns"] == pytest.approx(1000, abs=2 * STEP * 1e9)
    assert figures["settle_periods"] == pytest.approx(520, abs=0.05)
    assert figures["settle_error_pct"] == pytest.approx(0.5 * AVERAGE, rel=0.01)
    assert "disturbance_up_mv" in figures and "disturbance_down_mv" not in figures


def test_short_pulses_in_both_orders():
    time, columns = record(short_high=120e-9, short_low=600e-9)
    figures = range_switch.measure_full(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(120, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    time, columns = record(short_high=600e-9, short_low=120e-9)
    figures = range_switch.measure_full(time, *columns)
    assert figures["fclk_min_high_ns"] == pytest.approx(250, abs=2 * STEP * 1e9)
    assert figures["fclk_min_low_ns"] == pytest.approx(120, abs=2 * STEP * 1e9)


def test_two_edges_fall_from_first_and_count_from_last():
    time, columns = record()
    back = SWITCH - 10e-6
    columns[4] = np.where(time < back, VDDL, np.where(time < SWITCH, 0.0, VDDL))
    columns[5] = np.where(time < back + 1.2e-6, 1.0, np.where(time < RISE, 0.0, 1.0))
    figures = range_switch.measure_full(time, *columns)
    assert figures["settled_fall_ns"] == pytest.approx(1200, abs=2 * STEP * 1e9)
    assert figures["settle_periods"] == pytest.approx(520, abs=0.05)
    assert "disturbance_down_mv" in figures


def test_error_below_vcm():
    time, columns = record(error=-0.02)
    columns[1] = 2 * VCM - columns[1]
    figures = range_switch.measure_full(time, *columns)
    assert figures["settle_error_pct"] == pytest.approx(2 * AVERAGE, rel=0.01)


def test_settled_never_falls(tmp_path):
    time, columns = record()
    columns[5] = np.where(time < RISE, 0.0, 1.0)
    assert "settled_fall_ns" not in range_switch.measure_full(time, *columns)
    write(tmp_path / "range_switch_full.dat", range_switch.FULL_COLUMNS, time, columns)
    result = run(tmp_path, "full")
    assert result.returncode != 0
    assert result.stdout == ""


def test_full_command_prints_figures(tmp_path):
    time, columns = record()
    write(tmp_path / "range_switch_full.dat", range_switch.FULL_COLUMNS, time, columns)
    result = run(tmp_path, "full")
    assert result.returncode == 0, result.stderr
    assert "settle_periods = 520" in result.stdout


def test_full_truncated_record_fails(tmp_path):
    time, columns = record()
    keep = time < RISE + 5 * 0.5e-6
    write(tmp_path / "range_switch_full.dat", range_switch.FULL_COLUMNS,
          time[keep], [column[keep] for column in columns])
    result = run(tmp_path, "full")
    assert result.returncode != 0
    assert result.stdout == ""


def test_full_garbled_record_fails(tmp_path):
    with open(os.path.join(HERE, "cases", "range_switch_garbled.dat")) as source:
        (tmp_path / "range_switch_full.dat").write_text(source.read())
    result = run(tmp_path, "full")
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Cycle averages
# ----------------------------------------------------------------------------

def test_cycle_average_is_weighted_by_time():
    # out is high on 50 points in the first half of each cycle and low on one
    # point at three quarters, so a plain mean of the points would read 0.98
    time = np.concatenate([np.arange(50) * 0.01 + cycle for cycle in range(4)] +
                          [np.arange(4) + 0.75, [4.0]])
    time.sort()
    out = np.where((time % 1) < 0.5, 1.0, 0.0)
    starts, ends, means = range_switch.cycle_averages(time, out, np.arange(0.0, 4.5, 1.0))
    assert len(means) == 4
    assert means == pytest.approx(np.full(4, 0.49 + 0.26 / 2 + 0.25 / 2), abs=1e-9)


def test_disturbance_against_last_cycle_before_edge():
    starts = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ends = starts + 1
    means = np.array([0.010, 0.011, 0.013, 0.004, 0.012])
    assert range_switch.disturbance(starts, ends, means, 2.5, 5.0) == pytest.approx(0.007)
    assert range_switch.disturbance(starts, ends, means, 2.5, 4.0) == pytest.approx(0.007)
    assert range_switch.disturbance(starts, ends, means, 2.5, 3.5) == pytest.approx(0.002)
    with pytest.raises(range_switch.SwitchError, match="after"):
        range_switch.disturbance(starts, ends, means, 2.5, 2.9)
    with pytest.raises(range_switch.SwitchError, match="before"):
        range_switch.disturbance(starts, ends, means, 0.5, 5.0)


# ----------------------------------------------------------------------------
# Window record
# ----------------------------------------------------------------------------

def window_clock(time):
    """Rising edges: 2 MHz, 200 kHz between SLOW_FROM and FAST_FROM, 2 MHz again."""
    fast_before = np.arange(0.25e-6, DOWN + 1e-6, 0.5e-6)
    slow = np.arange(SLOW_FROM, FAST_FROM - 1e-9, 5e-6)
    fast_after = np.arange(FAST_FROM, WIN_END, 0.5e-6)
    rises = np.concatenate([fast_before, slow, fast_after])
    widths = np.concatenate([np.full(len(fast_before), 0.25e-6), np.full(len(slow), 2.5e-6),
                             np.full(len(fast_after), 0.25e-6)])
    level = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        level[(time >= rise) & (time < rise + width)] = 1.0
    return rises, widths, level


def phase(time, starts, stops):
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        level[(time >= start) & (time < stop)] = VDD
    return level


def window_record(glitch=None, down_step=3e-3, up_step=-2e-3, end=WIN_END):
    time = np.arange(0, end, 1e-9)
    rises, widths, fclk = window_clock(time)
    falls = rises + widths
    nexts = np.append(rises[1:], rises[-1] + 0.5e-6)
    phases = {"p1": phase(time, rises + GAP, falls),
              "p1e": phase(time, rises + GAP, falls - LEAD),
              "p2": phase(time, falls + GAP, nexts),
              "p2e": phase(time, falls + GAP, nexts - LEAD)}
    if glitch:
        name, at, width = glitch
        phases[name][(time >= at) & (time < at + width)] = VDD

    # ripple at the clock that averages to zero over each cycle
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(rises) - 1)
    period = np.append(np.diff(rises), 0.5e-6)[index]
    ripple = 0.02 * np.sin(2 * np.pi * (time - rises[index]) / period)
    ripple[time < rises[0]] = 0
    out = VCM + ripple + np.where(time >= DOWN, down_step, 0) + np.where(time >= UP, up_step, 0)

    range_src = np.where((time >= DOWN) & (time < UP), 0.0, VDDL)
    columns = [np.full_like(time, VDD), np.full_like(time, VDDL), fclk * VDDL, out, range_src,
               phases["p1"], phases["p2"], phases["p1e"], phases["p2e"]]
    return time, columns


def test_window_known_record():
    time, columns = window_record()
    figures = range_switch.measure_window(time, *columns)
    assert figures["p1_min_high_ns"] == pytest.approx(250 - 8, abs=2)
    assert figures["p2_min_high_ns"] == pytest.approx(250 - 8, abs=2)
    assert figures["p1e_min_high_ns"] == pytest.approx(250 - 12, abs=2)
    assert figures["p2e_min_high_ns"] == pytest.approx(250 - 12, abs=2)
    assert figures["phase_min_high_ns"] == pytest.approx(238, abs=2)
    assert figures["disturbance_down_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["disturbance_up_mv"] == pytest.approx(2.0, abs=0.1)


def test_window_disturbance_in_both_orders():
    time, columns = window_record(down_step=-1e-3, up_step=5e-3)
    figures = range_switch.measure_window(time, *columns)
    assert figures["disturbance_down_mv"] == pytest.approx(1.0, abs=0.1)
    assert figures["disturbance_up_mv"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("name, at", [("p1", 38.3e-6), ("p2e", 36.3e-6)])
def test_window_glitch_on_one_phase(name, at):
    time, columns = window_record(glitch=(name, at, 40e-9))
    figures = range_switch.measure_window(time, *columns)
    assert figures[f"{name}_min_high_ns"] == pytest.approx(40, abs=2)
    assert figures["phase_min_high_ns"] == pytest.approx(40, abs=2)
    other = "p2e" if name == "p1" else "p1"
    assert figures[f"{other}_min_high_ns"] > 230


def test_window_command_prints_figures(tmp_path):
    time, columns = window_record(end=72e-6)
    write(tmp_path / "range_switch.dat", range_switch.WINDOW_COLUMNS, time, columns)
    result = run(tmp_path, "window")
    assert result.returncode == 0, result.stderr
    assert "phase_min_high_ns = 23" in result.stdout
    assert "disturbance_up_mv = 2" in result.stdout


def test_window_ends_too_soon(tmp_path):
    time, columns = window_record(end=68e-6)
    write(tmp_path / "range_switch.dat", range_switch.WINDOW_COLUMNS, time, columns)
    result = run(tmp_path, "window")
    assert result.returncode != 0
    assert result.stdout == ""


def test_window_needs_both_edges():
    time, columns = window_record()
    columns[4] = np.where(time >= DOWN, 0.0, VDDL)
    with pytest.raises(range_switch.SwitchError, match="once"):
        range_switch.measure_window(time, *columns)


def test_window_needs_low_range_cycles():
    time, columns = window_record()
    columns[4] = np.where((time >= DOWN) & (time < SLOW_FROM + 7e-6), 0.0, VDDL)
    with pytest.raises(range_switch.SwitchError, match="low-range"):
        range_switch.measure_window(time, *columns)


def test_window_missing_column_fails(tmp_path):
    time, columns = window_record()
    names = list(range_switch.WINDOW_COLUMNS)
    names[-1] = "v(xdut.xcore.p2e_b)"
    write(tmp_path / "range_switch.dat", names, time[::10], [column[::10] for column in columns])
    result = run(tmp_path, "window")
    assert result.returncode != 0
    assert "p2e" in result.stderr


def test_window_garbled_record_fails(tmp_path):
    with open(os.path.join(HERE, "cases", "range_switch_window_garbled.dat")) as source:
        (tmp_path / "range_switch.dat").write_text(source.read())
    result = run(tmp_path, "window")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("mode", ["window", "full"])
def test_missing_record_fails(tmp_path, mode):
    result = run(tmp_path, mode)
    assert result.returncode != 0
    assert result.stdout == ""
