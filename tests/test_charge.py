# ============================================================================
# test_charge.py   Known-answer tests of the switch-charge reader
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import charge  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "python", "charge.py")
CASES  = os.path.join(HERE, "cases")
UNIT   = 151.6
PERIOD = 500e-9
STEP   = 1e-9
VCM    = 1.65
VDD    = 3.3


# ----------------------------------------------------------------------------
# Ideal core with known switch charge and opamp offsets
# ----------------------------------------------------------------------------
# Each phase is high for part of the period. The integrator that is
# transferring moves its output during the first part of its phase and holds
# it otherwise, as an ideal opamp with a fixed input offset would.

P1E_RISE, P1E_FALL = 0.02, 0.45
P2E_RISE, P2E_FALL = 0.52, 0.95
RAMP1 = (0.05, 0.30)
RAMP2 = (0.55, 0.80)


def phase(fraction, rise, fall):
    edge = 1.5e-9 / PERIOD
    up = np.clip((fraction - rise) / edge, 0, 1)
    down = np.clip((fraction - fall) / edge, 0, 1)
    return VDD * (up - down)


def ramp(fraction, window, old, new):
    share = np.clip((fraction - window[0]) / (window[1] - window[0]), 0, 1)
    return old + (new - old) * share


def ideal_core(q1, q2, e1, e2, e_post=0.0, vin=0.0, cycles=10):
    caps = charge.capacitors(UNIT)
    time = np.arange(0, cycles * PERIOD, STEP)
    cycle = np.floor(time / PERIOD).astype(int)
    fraction = time / PERIOD - cycle
    columns = {
        "time": time,
        "unit_ff": np.full_like(time, UNIT),
        "v(xdut.p1e)": phase(fraction, P1E_RISE, P1E_FALL),
        "v(xdut.p2e)": phase(fraction, P2E_RISE, P2E_FALL),
        "v(xdut.rst)": np.zeros_like(time),
        "v(vcm)": np.full_like(time, VCM),
        "v(in)": np.full_like(time, VCM + vin),
    }
    source = np.full(cycles, vin)
    for x in charge.BIQUADS:
        c = caps[x]
        v1, v2 = np.zeros(cycles + 1), np.zeros(cycles + 1)
        for n in range(cycles):
            sampled = v1[n]
            v2[n + 1] = (c["CB"] * v2[n] - q2[x] + c["C2"] * (e2[x] + sampled)
                         + c["C4"] * e2[x]) / (c["CB"] + c["C4"])
            v1[n + 1] = v1[n] - (q1[x] - c["C1"] * (e1[x] - source[n])
                                 - c["C3"] * (e1[x] - v2[n + 1])) / c["CA"]
        out1 = ramp(fraction, RAMP2, v1[cycle], v1[cycle + 1])
        out2 = ramp(fraction, RAMP1, v2[cycle], v2[cycle + 1])
        columns[f"v(xdut.xbq{x}.sum1)"] = np.full_like(time, VCM + e1[x])
        columns[f"v(xdut.xbq{x}.sum2)"] = np.full_like(time, VCM + e2[x])
        columns[f"v(xdut.xbq{x}.out1)"] = VCM + out1
        columns[f"v(xdut.out_{x})"] = VCM + out2
        source = v2[1:]
    columns["v(xdut.xpost.mid)"] = columns["v(xdut.out_c)"]
    columns["v(out)"] = columns["v(xdut.out_c)"] + e_post
    return columns


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if "=" in line}


def per_biquad(a, b, c):
    return {"a": a, "b": b, "c": c}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_known_charge_and_offset_are_read_back(tmp_path, sign):
    q1 = per_biquad(0.10 * sign, -0.05 * sign, 0.20 * sign)
    q2 = per_biquad(-0.30 * sign, 0.15 * sign, 0.07 * sign)
    e1 = per_biquad(0.4e-3, -1.1e-3, 0.25e-3)
    e2 = per_biquad(-0.7e-3, 0.3e-3, 0.9e-3)
    write_record(tmp_path / "array_charge.dat", ideal_core(q1, q2, e1, e2, e_post=0.5e-3))
    result = run_cli(str(tmp_path / "array_charge.dat"))
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    for x in charge.BIQUADS:
        assert got[f"qnet_sum1_fc_{x}"] == pytest.approx(q1[x], abs=1e-4)
        assert got[f"qnet_sum2_fc_{x}"] == pytest.approx(q2[x], abs=1e-4)
        assert got[f"vos_sum1_mv_{x}"] == pytest.approx(e1[x] * 1e3, abs=1e-6)
        assert got[f"vos_sum2_mv_{x}"] == pytest.approx(e2[x] * 1e3, abs=1e-6)
    assert got["vos_post_mv"] == pytest.approx(0.5, abs=1e-6)

    # with C1 = C3, each biquad gives 2 e1 - Q1/C3 and inverts what comes in
    offset = 0.0
    for x in charge.BIQUADS:
        offset = -offset + 2 * e1[x] * 1e3 - q1[x] / UNIT * 1e3
        assert got[f"offset_mv_{x}"] == pytest.approx(offset, abs=1e-4)
    assert got["offset_out_mv"] == pytest.approx(offset + 0.5, abs=1e-4)


def test_input_offset_is_charge_from_the_input_only(tmp_path):
    zero = per_biquad(0.0, 0.0, 0.0)
    q1 = per_biquad(0.05, 0.0, 0.0)
    write_record(tmp_path / "array_charge.dat", ideal_core(q1, zero, zero, zero, vin=5e-3))
    got = figures(run_cli(str(tmp_path / "array_charge.dat")).stdout)
    assert got["qnet_sum1_fc_a"] == pytest.approx(0.05, abs=1e-4)
    assert got["qtotal_sum1_fc_a"] == pytest.approx(0.05 + UNIT * 5e-3, abs=1e-4)
    assert got["offset_mv_a"] == pytest.approx(-5.0 - 0.05 / UNIT * 1e3, abs=1e-4)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    result = run_cli(str(tmp_path / "array_charge.dat"))
    assert result.returncode != 0
    assert "no record" in result.stderr


def test_garbled_record_fails():
    result = run_cli(os.path.join(CASES, "charge_garbled.dat"))
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    zero = per_biquad(0.0, 0.0, 0.0)
    columns = ideal_core(zero, zero, zero, zero)
    del columns["v(xdut.xbqb.sum2)"]
    write_record(tmp_path / "array_charge.dat", columns)
    result = run_cli(str(tmp_path / "array_charge.dat"))
    assert result.returncode != 0
    assert "v(xdut.xbqb.sum2)" in result.stderr


def test_reset_inside_the_record_fails(tmp_path):
    zero = per_biquad(0.0, 0.0, 0.0)
    columns = ideal_core(zero, zero, zero, zero)
    columns["v(xdut.rst)"] = np.where(columns["time"] < 2 * PERIOD, VDD, 0.0)
    write_record(tmp_path / "array_charge.dat", columns)
    assert run_cli(str(tmp_path / "array_charge.dat")).returncode != 0


def test_too_short_a_record_fails(tmp_path):
    zero = per_biquad(0.0, 0.0, 0.0)
    write_record(tmp_path / "array_charge.dat", ideal_core(zero, zero, zero, zero, cycles=2))
    assert run_cli(str(tmp_path / "array_charge.dat")).returncode != 0
