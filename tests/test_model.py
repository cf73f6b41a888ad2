# ============================================================================
# test_model.py   Known-answer tests of the real-number model
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
import characterise  # noqa: E402
import charge  # noqa: E402
import filter_design  # noqa: E402

CASES   = os.path.join(HERE, "cases")
UNIT_FF = filter_design.UNIT_FF
RATIO   = filter_design.CLOCK_RATIO


# ----------------------------------------------------------------------------
# Parameters and runs
# ----------------------------------------------------------------------------

def ideal_parameters(post_f0_khz=1e9, post_q=0.7071):
    parameters = {}
    for section in filter_design.design():
        x = section["name"]
        for name in characterise.CAPACITORS:
            parameters[f"{name.lower()}_ff_{x}"] = section["units"][name] * UNIT_FF
        for name in ("q1_fc", "q2_fc", "vos1_mv", "vos2_mv"):
            parameters[f"{name}_{x}"] = 0.0
    parameters.update({"opamp_gain_db": 300, "opamp_gbw_mhz": 1e6, "phase_ns": 200,
                       "post_f0_khz": post_f0_khz, "post_q": post_q, "post_vos_mv": 0.0})
    return parameters


def run_model(tmp_path, parameters, fclk, tone_hz):
    path = tmp_path / "model.params"
    characterise.write_parameters(path, parameters)
    return characterise.run_model(str(tmp_path), str(path), fclk, tone_hz)


def run_raw(tmp_path, *plusargs):
    binary = str(tmp_path / "model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *characterise.MODEL_SOURCES],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", binary, "+fclk_hz=2e6", "+tone_hz=2e4", "+amplitude_v=0.15",
                           *plusargs], capture_output=True, text=True)


def units_of(parameters):
    sections = []
    for x in filter_design.NAMES:
        sections.append({"units": {name: parameters[f"{name.lower()}_ff_{x}"] / UNIT_FF
                                   for name in characterise.CAPACITORS}})
    return sections


def expected_db(parameters, cycles_per_period, post_f0_khz=None, post_q=None, fclk=2e6):
    """z-domain response, the hold over one clock period and the post-filter."""
    gain = filter_design.realised_db(units_of(parameters), cycles_per_period)
    x = math.pi / cycles_per_period
    gain += 20 * math.log10(math.sin(x) / x)
    if post_f0_khz:
        ratio = fclk / cycles_per_period / (post_f0_khz * 1e3)
        gain -= 20 * math.log10(abs(complex(1 - ratio ** 2, ratio / post_q)))
    return gain


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fclk", [2e5, 2e6])
@pytest.mark.parametrize("cycles_per_period", [2 * RATIO, RATIO, RATIO / 2])
def test_ideal_model_follows_the_z_domain_design(tmp_path, fclk, cycles_per_period):
    parameters = ideal_parameters()
    gain, offset = run_model(tmp_path, parameters, fclk, fclk / cycles_per_period)
    assert gain == pytest.approx(expected_db(parameters, cycles_per_period), abs=0.01)
    assert offset == pytest.approx(0.0, abs=1e-4)


def test_ideal_model_at_fc_is_the_design_gain(tmp_path):
    gain, _ = run_model(tmp_path, ideal_parameters(), 2e6, 2e4)
    assert gain == pytest.approx(-3.0249, abs=0.002)


@pytest.mark.parametrize("cycles_per_period", [RATIO, RATIO / 2])
def test_post_filter_poles(tmp_path, cycles_per_period):
    parameters = ideal_parameters(post_f0_khz=100, post_q=0.7071)
    gain, _ = run_model(tmp_path, parameters, 2e6, 2e6 / cycles_per_period)
    assert gain == pytest.approx(expected_db(parameters, cycles_per_period, 100, 0.7071), abs=0.01)


@pytest.mark.parametrize("biquad, capacitor, factor", [
    ("a", "C2", 0.5), ("b", "C1", 2.0), ("c", "C4", 1.1), ("c", "CA", 0.97)])
def test_changed_capacitor_moves_the_gain_as_predicted(tmp_path, biquad, capacitor, factor):
    parameters = ideal_parameters()
    nominal = expected_db(parameters, RATIO)
    parameters[f"{capacitor.lower()}_ff_{biquad}"] *= factor
    predicted = expected_db(parameters, RATIO)
    gain, _ = run_model(tmp_path, parameters, 2e6, 2e4)
    assert gain == pytest.approx(predicted, abs=0.01)
    assert abs(predicted - nominal) > 0.05


# A finite opamp gain and a short settling time each lower the gain at fc,
# and more so as they worsen.

def gain_with(tmp_path, **changes):
    parameters = ideal_parameters()
    parameters.update(changes)
    gain, _ = run_model(tmp_path, parameters, 2e6, 2e4)
    return gain


def test_finite_opamp_gain_lowers_the_gain(tmp_path):
    ideal = gain_with(tmp_path)
    typical = gain_with(tmp_path, opamp_gain_db=74)
    low = gain_with(tmp_path, opamp_gain_db=60)
    assert 0.01 < ideal - typical < 0.05
    assert low < typical - 0.05


def test_short_settling_lowers_the_gain(tmp_path):
    ideal = gain_with(tmp_path)
    settled = gain_with(tmp_path, opamp_gbw_mhz=25, phase_ns=200)
    slow = gain_with(tmp_path, opamp_gbw_mhz=2, phase_ns=200)
    slower = gain_with(tmp_path, opamp_gbw_mhz=1, phase_ns=200)
    assert settled == pytest.approx(ideal, abs=1e-4)
    assert ideal - slow > 0.02
    assert ideal - slower > ideal - slow + 0.02


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------
# With C1 = C3 every biquad inverts at DC, so an offset made in biquad a
# reaches out with its own sign and one made in biquad b with the other.

@pytest.mark.parametrize("name, value, expected_mv", [
    ("vos1_mv_a", 1.0, 2.0), ("vos1_mv_b", 1.0, -2.0), ("q1_fc_a", UNIT_FF * 1e-3, -1.0),
    ("q1_fc_c", -UNIT_FF * 1e-3, 1.0), ("vos2_mv_a", 5.0, 0.0), ("q2_fc_b", 0.3, 0.0),
    ("post_vos_mv", -0.7, -0.7)])
def test_known_offsets(tmp_path, name, value, expected_mv):
    parameters = ideal_parameters()
    parameters[name] = value
    _, offset = run_model(tmp_path, parameters, 2e6, 2e4)
    assert offset == pytest.approx(expected_mv, abs=0.005)


def test_offset_matches_the_charge_balance(tmp_path):
    parameters = ideal_parameters()
    result = {"a": {"vin": 0.0}}
    values = {"a": (0.04, 0.11, -0.9, 0.3), "b": (-0.06, 0.02, 1.2, -0.5),
              "c": (0.09, -0.07, 0.4, 0.8)}
    for x, (q1, q2, e1, e2) in values.items():
        parameters.update({f"q1_fc_{x}": q1, f"q2_fc_{x}": q2,
                           f"vos1_mv_{x}": e1, f"vos2_mv_{x}": e2})
        caps = {n: parameters[f"{n.lower()}_ff_{x}"] for n in characterise.CAPACITORS}
        result.setdefault(x, {}).update({"q1": q1, "e1": e1, "caps": caps})
    result["a"]["vin"] = 0.0
    result["e_post"] = 0.25
    parameters["post_vos_mv"] = 0.25
    totals, _, _ = charge.offsets(result)
    _, offset = run_model(tmp_path, parameters, 2e5, 2e3)
    assert offset == pytest.approx(totals["out"], abs=0.01)


# ----------------------------------------------------------------------------
# Tone record from t = 0, as model_check reads it
# ----------------------------------------------------------------------------
# Over 175 cycles the fit reads the ideal model 0.009 dB above its settled
# gain and its mean 0.19 mV low, the same on the transistor record, so the
# offsets are checked as differences.

def record_fit(tmp_path, parameters, fclk, release_periods=14.5):
    path = tmp_path / "model.params"
    characterise.write_parameters(path, parameters)
    record = characterise.model_record(str(tmp_path), str(path), fclk,
                                       characterise.CHECK_CYCLES, release_periods / fclk)
    return record, characterise.fit_tone(*record, fclk, characterise.CHECK_CYCLES)


@pytest.mark.parametrize("fclk", [2e5, 2e6])
def test_record_reads_the_design_gain_and_the_offset(tmp_path, fclk):
    _, (gain, mean) = record_fit(tmp_path, ideal_parameters(), fclk)
    parameters = ideal_parameters()
    parameters["vos1_mv_a"] = 1.0
    _, (_, shifted) = record_fit(tmp_path, parameters, fclk)
    assert gain == pytest.approx(-3.0249, abs=0.015)
    assert shifted - mean == pytest.approx(2.0, abs=0.01)


def test_record_holds_the_model_until_the_release(tmp_path):
    parameters = ideal_parameters()
    parameters["post_vos_mv"] = -0.7
    (time_axis, vin, vout), _ = record_fit(tmp_path, parameters, 2e6, release_periods=30)
    held = time_axis < 30 / 2e6
    assert time_axis[0] < 0.5 / 2e6 and time_axis[-1] >= characterise.CHECK_CYCLES / 2e6
    assert vin[held].max() == pytest.approx(characterise.TONE_AMPLITUDE, rel=0.01)
    assert vout[held].max() == 0 and vout[held].min() == 0
    assert abs(vout[time_axis > 33 / 2e6]).min() > 0


def test_fit_tone_reads_a_known_tone_both_ways():
    fclk = 2e5
    time_axis = np.arange(0, 175 * 40 + 1) / (40 * fclk)
    vin = 0.15 * np.sin(2 * np.pi * fclk / RATIO * time_axis)
    vout = 3e-3 - 0.5 * vin
    gain, mean = characterise.fit_tone(time_axis, vin, vout, fclk, 175)
    assert gain == pytest.approx(-6.0206, abs=1e-3)
    assert mean == pytest.approx(3.0, abs=1e-3)
    gain, mean = characterise.fit_tone(time_axis, vout - 3e-3, vin, fclk, 175)
    assert gain == pytest.approx(6.0206, abs=1e-3)
    assert mean == pytest.approx(0.0, abs=1e-3)


def test_fit_tone_fails_on_a_short_record():
    fclk = 2e6
    time_axis = np.arange(0, 100 * 40 + 1) / (40 * fclk)
    vin = np.sin(2 * np.pi * fclk / RATIO * time_axis)
    with pytest.raises(characterise.CharacteriseError, match="tone fit"):
        characterise.fit_tone(time_axis, vin, vin, fclk, 175)


def test_release_is_the_first_fall_of_the_reset():
    time_axis = np.linspace(0, 100e-6, 1001)
    reset = np.where((time_axis < 12.34e-6) | (time_axis > 80e-6), 1.2, 0.0)
    assert characterise.release_time(time_axis, reset) == pytest.approx(12.34e-6, abs=0.1e-6)


@pytest.mark.parametrize("reset", [np.full(101, 1.2), np.full(101, 0.0),
                                   np.r_[np.zeros(50), np.full(51, 1.2)]])
def test_reset_never_released_or_never_asserted_fails(reset):
    with pytest.raises(characterise.CharacteriseError, match="reset"):
        characterise.release_time(np.linspace(0, 1e-4, 101), reset)


def test_record_without_its_length_fails(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_parameters(path, ideal_parameters())
    result = run_raw(tmp_path, f"+eskbq6_params={path}", f"+record_file={tmp_path / 'r.dat'}",
                     "+release_ns=0")
    assert result.returncode != 0
    assert "record_cycles" in result.stdout


def test_model_without_an_amplitude_fails(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_parameters(path, ideal_parameters())
    binary = str(tmp_path / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, *characterise.MODEL_SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+eskbq6_params={path}", "+fclk_hz=2e6",
                             "+tone_hz=2e4"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "amplitude_v" in result.stdout
    assert "gain_db" not in result.stdout


# ----------------------------------------------------------------------------
# Parameter files that must fail
# ----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    result = run_raw(tmp_path, f"+eskbq6_params={tmp_path / 'none.params'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout
    assert "gain_db" not in result.stdout


def test_no_parameter_file_named_fails(tmp_path):
    result = run_raw(tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("model_garbled.params", "expected 'name value'"),
    ("model_missing.params", "missing"),
    ("model_unknown.params", "unknown parameter"),
    ("model_twice.params", "given twice")])
def test_bad_parameter_file_fails(tmp_path, case, message):
    result = run_raw(tmp_path, f"+eskbq6_params={os.path.join(CASES, case)}")
    assert result.returncode != 0
    assert message in result.stdout
    assert "gain_db" not in result.stdout


def test_bad_parameter_file_fails_through_the_command(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.run_model(str(tmp_path), os.path.join(CASES, "model_garbled.params"), 2e6, 2e4)


# ----------------------------------------------------------------------------
# Characterisation readers
# ----------------------------------------------------------------------------

def test_drawn_capacitors_from_the_netlist():
    netlist = os.path.join(ROOT, "build", "netlist")
    names = [os.path.join(netlist, f"bq{x}_array.spice") for x in filter_design.NAMES]
    if not all(os.path.isfile(name) for name in names):
        pytest.fail("array netlists not built (make netlists)")
    combined = "".join(open(name).read() for name in names)
    path = os.path.join(HERE, "..", "build", "netlist", "arrays_for_test.spice")
    with open(path, "w") as handle:
        handle.write(combined)
    drawn = characterise.drawn_capacitors(path, UNIT_FF)
    for section in filter_design.design():
        for name in characterise.CAPACITORS:
            assert drawn[section["name"]][name] == pytest.approx(
                section["units"][name] * UNIT_FF, rel=0.01)


def test_capacitor_far_from_drawn_fails():
    drawn = {x: {n: 151.6 for n in characterise.CAPACITORS} for x in filter_design.NAMES}
    measured = {x: dict(values) for x, values in drawn.items()}
    characterise.check_capacitors(measured, drawn)
    measured["b"]["C2"] *= 0.5
    with pytest.raises(characterise.CharacteriseError, match="C2 of biquad b"):
        characterise.check_capacitors(measured, drawn)


def test_figures_reader_fails_on_missing_or_garbled():
    assert characterise.figures("a = 1.5\nb = 2", ("a", "b"), "log") == {"a": 1.5, "b": 2.0}
    with pytest.raises(characterise.CharacteriseError, match="no figure b"):
        characterise.figures("a = 1.5\nb = x2", ("a", "b"), "log")
    with pytest.raises(characterise.CharacteriseError):
        characterise.figures("a = nan", ("a",), "log")


def test_command_without_a_sample_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "python", "characterise.py"),
                             "model"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "gain_fc_db" not in result.stdout


# ----------------------------------------------------------------------------
# Supply-ramp rerun of the charge deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fclk, cycles", [(2e6, 8), (2e5, 1), (1e6, 2)])
def test_ramp_rerun_records_after_the_post_filter_has_settled(fclk, cycles):
    settle = characterise.ramp_settle_cycles(fclk)
    assert settle == cycles
    assert (characterise.RAMP_RESET_CYCLES + settle) / fclk >= characterise.RAMP_RECORD_FROM - 1e-12
