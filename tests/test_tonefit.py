# ============================================================================
# test_tonefit.py   Known-answer tests of the tone-fitting DFT
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import tonefit  # noqa: E402

FCLK   = 2e6
FC     = FCLK / 100
CYCLES = 250
SCRIPT = os.path.join(HERE, "..", "python", "tonefit.py")


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def clock_time(cycles=CYCLES, per_cycle=1):
    return np.arange(cycles * per_cycle + 1) / (per_cycle * FCLK)


def tones(time, parts, level=1.65):
    signal = np.full_like(time, level)
    for amplitude, frequency, phase in parts:
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return signal


def bilinear_butterworth(samples):
    """Sixth-order bilinear Butterworth, -3.0103 dB at fclk/100, from zero state."""
    k = math.tan(math.pi / 100)
    output = np.asarray(samples, dtype=float)
    for angle in (15, 45, 75):
        q = 1 / (2 * math.cos(math.radians(angle)))
        a0 = 1 + k / q + k * k
        b = np.array([k * k, 2 * k * k, k * k]) / a0
        a = np.array([2 * (k * k - 1), 1 - k / q + k * k]) / a0
        x1 = x2 = y1 = y2 = 0.0
        result = np.empty_like(output)
        for n, x in enumerate(output):
            y = b[0] * x + b[1] * x1 + b[2] * x2 - a[0] * y1 - a[1] * y2
            x2, x1, y2, y1 = x1, x, y1, y
            result[n] = y
        output = result
    return output


def write_record(path, time, vin, vout):
    with open(path, "w") as handle:
        handle.write(" time v(in) v(out)\n")
        for row in zip(time, vin, vout):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_tone_amplitude_and_phase():
    time = clock_time(per_cycle=16)
    signal = tones(time, [(0.3, FC, 0.4)])
    amplitudes, level, residue = tonefit.fit(time, signal, [FC], [], 25 / FCLK)
    assert abs(amplitudes[0]) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(amplitudes[0]) == pytest.approx(0.4, abs=1e-6)
    assert level == pytest.approx(1.65, abs=1e-9)
    assert residue < 1e-9


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_two_unequal_tones_in_both_orders(first, second):
    time = clock_time(per_cycle=16)
    signal = tones(time, [(first, FC / 2, 1.0), (second, 2 * FC, -0.7)])
    amplitudes, _, _ = tonefit.fit(time, signal, [FC / 2, 2 * FC], [], 25 / FCLK)
    assert abs(amplitudes[0]) == pytest.approx(first, rel=1e-6)
    assert abs(amplitudes[1]) == pytest.approx(second, rel=1e-6)
    assert np.angle(amplitudes[1]) == pytest.approx(-0.7, abs=1e-6)


def test_gain_of_a_halved_copy_is_minus_six_db():
    time = clock_time(per_cycle=16)
    vin = tones(time, [(0.15, FC / 2, 0.0), (0.15, FC, 0.5), (0.15, 2 * FC, 1.0)])
    vout = 1.65 + (vin - 1.65) / 2
    gains = tonefit.tone_gains(time, vin, vout, FCLK, CYCLES, [FC / 2, FC, 2 * FC], poles=[])
    for gain in gains:
        assert gain == pytest.approx(-6.0206, abs=1e-4)


def test_ideal_bilinear_butterworth_from_zero_state():
    time = clock_time()
    vin = tones(time, [(0.15, FC / 2, 0.0), (0.15, FC, 0.0), (0.15, 2 * FC, 0.0)], level=0.0)
    vout = bilinear_butterworth(vin)
    figures = tonefit.response(time, vin, vout, FCLK, CYCLES)
    assert figures["gain_half_fc_db"] == pytest.approx(-0.001, abs=0.01)
    assert figures["gain_fc_db"] == pytest.approx(-3.010, abs=0.01)
    assert figures["gain_2fc_db"] == pytest.approx(-36.18, abs=0.05)


def test_ideal_filter_misread_without_start_up_modes():
    time = clock_time()
    vin = tones(time, [(0.15, FC, 0.0)], level=0.0)
    vout = bilinear_butterworth(vin)
    gains = tonefit.tone_gains(time, vin, vout, FCLK, CYCLES, [FC], poles=[])
    assert abs(gains[0] + 3.010) > 0.5


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_truncated_record_fails(tmp_path):
    time = clock_time(cycles=240, per_cycle=16)
    vin = tones(time, [(0.15, FC, 0.0)])
    write_record(tmp_path / "response.dat", time, vin, vin)
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode != 0
    assert "250 cycles" in result.stderr
    assert "gain_fc_db" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode != 0
    assert "no record" in result.stderr


def test_garbled_record_fails(tmp_path):
    time = clock_time(per_cycle=16)
    vin = tones(time, [(0.15, FC, 0.0)])
    write_record(tmp_path / "response.dat", time, vin, vin)
    lines = (tmp_path / "response.dat").read_text().splitlines()
    lines[100] = lines[100][:20] + " ###"
    (tmp_path / "response.dat").write_text("\n".join(lines) + "\n")
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode != 0
    assert "response.dat:101" in result.stderr


def test_whole_record_passes_through_the_command(tmp_path):
    time = clock_time(per_cycle=16)
    vin = tones(time, [(0.15, FC / 2, 0.0), (0.15, FC, 0.0), (0.15, 2 * FC, 0.0)])
    vout = 1.65 - (vin - 1.65) * 0.5
    write_record(tmp_path / "response.dat", time, vin, vout)
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_fc_db"]) == pytest.approx(-6.0206, abs=1e-3)


def test_repeated_time_point_is_read_once(tmp_path):
    time = clock_time(per_cycle=16)
    vin = tones(time, [(0.15, FC / 2, 0.0), (0.15, FC, 0.0), (0.15, 2 * FC, 0.0)])
    vout = 1.65 - (vin - 1.65) * 0.5
    repeat = np.insert(np.arange(len(time)), 2001, 2000)
    write_record(tmp_path / "response.dat", time[repeat], vin[repeat], vout[repeat])
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_fc_db"]) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_repeated_time_with_another_value_fails(tmp_path, shift):
    time = clock_time(per_cycle=16)
    vin = tones(time, [(0.15, FC, 0.0)])
    vout = vin.copy()
    repeat = np.insert(np.arange(len(time)), 2001, 2000)
    vout = vout[repeat]
    vout[2001] += shift
    write_record(tmp_path / "response.dat", time[repeat], vin[repeat], vout)
    result = run_cli("response", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode != 0
    assert "time does not rise" in result.stderr


# ----------------------------------------------------------------------------
# Single tone at fc
# ----------------------------------------------------------------------------

def test_single_tone_of_ideal_filter_from_zero_state():
    time = clock_time(cycles=200)
    vin = tones(time, [(0.15, FC, 0.0)], level=0.0)
    vout = bilinear_butterworth(vin)
    assert tonefit.tone(time, vin, vout, FCLK, 200)["gain_fc_db"] == pytest.approx(-3.010, abs=0.01)


@pytest.mark.parametrize("scale, expected", [(0.5, -6.0206), (-2.0, 6.0206)])
def test_single_tone_scaled_copy_through_the_command(tmp_path, scale, expected):
    time = clock_time(cycles=200, per_cycle=16)
    vin = tones(time, [(0.15, FC, 0.3)])
    vout = 1.65 + (vin - 1.65) * scale
    write_record(tmp_path / "tone.dat", time, vin, vout)
    result = run_cli("tone", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_fc_db"]) == pytest.approx(expected, abs=1e-3)


def test_single_tone_truncated_record_fails(tmp_path):
    time = clock_time(cycles=190, per_cycle=16)
    vin = tones(time, [(0.15, FC, 0.0)])
    write_record(tmp_path / "tone.dat", time, vin, vin)
    result = run_cli("tone", "--dir", str(tmp_path), "--fclk", str(FCLK))
    assert result.returncode != 0
    assert "200 cycles" in result.stderr
    assert "gain_fc_db" not in result.stdout
