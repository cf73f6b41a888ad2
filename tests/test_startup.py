# ============================================================================
# test_startup.py   Known-answer tests of the start-up clock check
# ============================================================================

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import startup  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "python", "startup.py")
FCLK   = 2e6
VDD    = 3.3
PERIOD = 1 / FCLK


def record(folder, running=True):
    time = startup.RAMP + np.arange(189 * 64, 201 * 64 + 1) * PERIOD / 64
    phase = (time / PERIOD) % 1
    p1 = np.where((phase > 0.05) & (phase < 0.45), VDD, 0.0) if running else np.zeros_like(time)
    rst = np.full_like(time, 0.002 if running else VDD)
    out = np.full_like(time, VDD / 2)
    with open(os.path.join(folder, "startup.dat"), "w") as handle:
        handle.write(" time v(out) v(xdut.xcore.p1) v(xdut.xcore.rst)\n")
        for row in zip(time, out, p1, rst):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder), "--fclk", str(FCLK),
                           "--vdd", str(VDD)], capture_output=True, text=True)


def test_running_filter(tmp_path):
    record(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "p1_edges = 10" in result.stdout
    assert "reset_max_v = 0.002" in result.stdout


def test_filter_held_in_reset(tmp_path):
    record(tmp_path, running=False)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "p1_edges = 0" in result.stdout
    assert "reset_max_v = 3.3" in result.stdout


def test_short_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "the check needs" in result.stderr


def test_missing_column_fails(tmp_path):
    (tmp_path / "startup.dat").write_text(" time v(out)\n 1e-5 1.65\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "lacks" in result.stderr
