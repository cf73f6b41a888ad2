# ============================================================================
# test_datasheet.py   Tests of the characteristics tables' reader and summary
# ============================================================================

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))
import datasheet  # noqa: E402

GAIN = {"name": "gain_fc", "figure": "response.gain_fc_db", "min": -3.5, "max": -2.5}
STOP = {"name": "stop_2fc", "figure": "response.stop_2fc_db", "max": -33}
SIGMA = {"name": "offset_sigma", "figure": "model.offset_mv", "max": 10, "statistic": "sigma"}


def test_worst_takes_least_margin_over_conditions():
    values = [("gain_fc", "tt fclk=2000000.0", -3.03, "schematic"),
              ("gain_fc", "slow_cold fclk=200000.0", -3.45, "schematic"),
              ("gain_fc", "fast_hot fclk=2000000.0", -2.6, "schematic"),
              ("stop_2fc", "tt fclk=2000000.0", -35.8, "schematic"),
              ("stop_2fc", "fast_hot fclk=200000.0", -34.0, "schematic")]
    lines = {line[0]: line for line in datasheet.worst([GAIN, STOP], values)}
    assert lines["gain_fc"][2] == "-3.450"
    assert float(lines["gain_fc"][3]) == pytest.approx(0.05)
    assert lines["gain_fc"][5] == "slow_cold 2 kHz range"
    assert lines["stop_2fc"][2] == "-34.00"
    assert lines["stop_2fc"][5] == "fast_hot 2 kHz range"


def test_sigma_is_over_the_samples_of_one_condition():
    values = [("offset_sigma", f"tt fclk=2000000.0 sample {n}", value, "")
              for n, value in enumerate((1.0, 3.0, 5.0, 7.0))]
    (line,) = datasheet.table([SIGMA], values)
    assert line[1] == "tt 20 kHz range, 4 samples"
    assert float(line[3]) == pytest.approx(math.sqrt(20 / 3), abs=1e-3)
    assert line[6] == "model"


def test_row_without_values_says_so():
    (line,) = datasheet.worst([STOP], [])
    assert line[2] == "not measured"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain_fc,tt fclk=2000000.0,minus three\n")
    with pytest.raises(SystemExit):
        datasheet.read_values(str(path))


def test_file_without_value_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where\ngain_fc,tt\n")
    with pytest.raises(SystemExit):
        datasheet.read_values(str(path))


def test_statistic_given_by_the_run_is_taken_as_it_stands():
    values = [("offset_sigma", "tt fclk=200000.0, sigma of 30 samples", 5.27, "schematic")]
    (line,) = datasheet.table([SIGMA], values)
    assert line[1] == "tt 2 kHz range, sigma of 30 samples"
    assert line[3] == "5.270"


def test_source_names_the_model_and_the_rtl():
    assert datasheet.source({"figure": "range_settle.settle_error_pct"}, "schematic") == "model with the RTL"
    assert datasheet.source({"figure": "model.gain_fc_db"}, "schematic") == "model"
    assert datasheet.source({"figure": "response.gain_fc_db"}, "schematic") == "schematic, biquad C extracted"
