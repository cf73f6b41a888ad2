# ============================================================================
# test_bqc_loopgain.py   Known-answer tests of the biquad C margin reader
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import bqc_loopgain  # noqa: E402
from test_loopgain import exact_margin, figures_of, two_pole, write_loop  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "python", "bqc_loopgain.py")
NAMES  = [f"s{state}_amp{amp}" for state, amp in bqc_loopgain.PROBES]


def write_bench(folder, second_of, offset_of=None):
    columns = ["v(vcm)"] + [f"v(xs{state}.amp{amp})" for state, amp in bqc_loopgain.PROBES]
    values = [1.65] + [1.65 + (offset_of or {}).get(name, 0.0) for name in NAMES]
    with open(os.path.join(folder, "bqc_loop_op.dat"), "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        handle.write(" " + " ".join(f"{v:.9e}" for v in values) + "\n")
    for name in NAMES:
        write_loop(os.path.join(folder, f"bqc_loop_{name}.dat"),
                   two_pole(2000, 5e3, second_of.get(name, 40e6)))


def run_cli(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_lowest_margin_is_reported(tmp_path):
    write_bench(tmp_path, {"s3_amp2": 12e6})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    _, expected = exact_margin(2000, 5e3, 12e6)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert "worst loop: s3_amp2" in result.stdout


def test_output_off_vcm_fails(tmp_path):
    write_bench(tmp_path, {}, {"s2_amp1": 0.6})
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "s2 amp1 output sits +0.600 V" in result.stderr


def test_missing_record_fails(tmp_path):
    write_bench(tmp_path, {})
    os.remove(tmp_path / "bqc_loop_s1_amp2.dat")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "bqc_loop_s1_amp2.dat" in result.stderr
