# ============================================================================
# test_noise_estimate.py   Known-answer tests of the noise estimate
# ============================================================================

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import filter_design  # noqa: E402
import noise_estimate  # noqa: E402


def impulse_energy(sections, length=20000):
    """sum(h[n]^2) of the cascade, from its difference equations."""
    signal = [1.0] + [0.0] * (length - 1)
    for section in sections:
        b1, b2, dc = filter_design.realised_section(section["units"])
        gain = dc * (1 + b1 + b2)
        out = [0.0] * length
        for n in range(length):
            previous = signal[n - 1] if n >= 1 else 0.0
            out[n] = gain * previous
            out[n] -= b1 * out[n - 1] if n >= 1 else 0.0
            out[n] -= b2 * out[n - 2] if n >= 2 else 0.0
        signal = out
    return sum(value * value for value in signal)


def test_noise_bandwidth_matches_impulse_response():
    sections = filter_design.design()
    for start in range(3):
        expected = impulse_energy(sections[start:])
        assert noise_estimate.noise_bandwidth(sections[start:]) == pytest.approx(expected, rel=1e-3)


def test_ktc_follows_capacitor_size():
    _, small = noise_estimate.estimate(1e-3, 1e-3, 27.0, unit_ff=100.0)
    _, large = noise_estimate.estimate(1e-3, 1e-3, 27.0, unit_ff=200.0)
    assert small["ktc_a"] / large["ktc_a"] == pytest.approx(math.sqrt(2), rel=1e-6)


def test_post_filter_adds_in_power():
    total_quiet, _ = noise_estimate.estimate(1e-3, 1e-3, 27.0)
    total, parts = noise_estimate.estimate(1e-3, 300.0, 27.0)
    assert parts["post"] == pytest.approx(300.0)
    assert total ** 2 == pytest.approx(total_quiet ** 2 + (300e-6) ** 2, rel=1e-4)


def test_log_without_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("follower_uvrms = 171.3\n")
    with pytest.raises(SystemExit):
        noise_estimate.read_log(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        noise_estimate.read_log(str(tmp_path / "none.log"))


def test_opamp_noise_carries_noise_gain():
    _, parts = noise_estimate.estimate(100.0, 1e-3, 27.0)
    section = filter_design.design()[0]
    units = section["units"]
    gain = (units["C1"] + units["C3"]) / units["C1"]
    bandwidth = noise_estimate.noise_bandwidth(filter_design.design())
    expected = math.sqrt(2 * bandwidth) * gain * 100.0
    assert parts["opamp_a"] == pytest.approx(expected, rel=1e-9)
