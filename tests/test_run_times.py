# ============================================================================
# test_run_times.py   Stage times and core-minutes from run folders
# ============================================================================

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import run_times  # noqa: E402

START = 1_000_000.0


def make_run(folder, start, seconds, tool="run"):
    os.makedirs(folder)
    for name, stamp in ((f"{tool}.log.cmd", start), (f"{tool}.log", start + seconds)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


def make_configuration(root, spec_runs, fault_runs=(), checks=None):
    os.makedirs(root, exist_ok=True)
    for bench, condition, seconds in spec_runs:
        make_run(os.path.join(root, "spec", bench, condition), START, seconds)
    for fault, bench, condition, seconds in fault_runs:
        make_run(os.path.join(root, "faults", fault, "run", "spec", bench, condition), START, seconds,
                 tool="command")
    if checks is None:
        checks = {"spec": {"seconds": 900.0}, "faults": {"seconds": 120.0}}
    with open(os.path.join(root, "report.json"), "w") as handle:
        json.dump({"checks": checks}, handle)


def test_core_minutes_and_long_runs(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [("response", "tt_fclk_2e6", 600.0), ("loop", "tt_quarter_0", 240.0),
                              ("thd", "tt_fclk_2e6", 1200.0)],
                       [("rz", "loop", "tt_quarter_1", 180.0)])
    stages = run_times.configuration_times(root)
    assert stages["spec"][0] == 900.0
    assert sorted(seconds for _, _, seconds in stages["spec"][1]) == [240.0, 600.0, 1200.0]
    assert stages["faults"][1] == [("rz/loop", "tt_quarter_1", 180.0)]

    lines = run_times.report([root], long_seconds=300)
    assert "34.0 core-minutes" in lines[0]
    assert lines[1].split()[:3] == ["1200", "s", "thd"]
    assert lines[2].split()[:3] == ["600", "s", "response"]
    assert not any("loop tt_quarter_0" in line for line in lines)
    assert "3.0 core-minutes" in lines[3]


def test_longest_run_listed_first_in_either_order(tmp_path):
    for order in ((100.0, 700.0), (700.0, 100.0)):
        root = str(tmp_path / f"c{order[0]:.0f}")
        make_configuration(root, [("a", "tt", order[0]), ("b", "tt", order[1])], checks={"spec": {"seconds": 800.0}})
        lines = run_times.report([root], long_seconds=50)
        assert lines[1].split()[0] == "700"
        assert lines[2].split()[0] == "100"


def test_unfinished_run_fails(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [("response", "tt", 60.0)])
    os.remove(os.path.join(root, "report.json"))
    with pytest.raises(run_times.TimesError, match="report.json"):
        run_times.configuration_times(root)


def test_garbled_report_fails(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [("response", "tt", 60.0)])
    with open(os.path.join(root, "report.json"), "w") as handle:
        handle.write("{not json")
    assert run_times.main([root]) == 1


def test_folder_without_a_started_tool_fails(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [("response", "tt", 60.0)])
    os.makedirs(os.path.join(root, "spec", "thd", "tt"))
    with pytest.raises(run_times.TimesError, match="no tool was started"):
        run_times.configuration_times(root)


def test_spec_stage_without_runs_fails(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [])
    with pytest.raises(run_times.TimesError, match="left no run folder"):
        run_times.configuration_times(root)


def test_stage_without_wall_time_fails(tmp_path):
    root = str(tmp_path / "eskbq6")
    make_configuration(root, [("response", "tt", 60.0)], [("rz", "loop", "tt", 30.0)],
                       checks={"spec": {"seconds": 100.0}, "faults": {}})
    with pytest.raises(run_times.TimesError, match="no wall time for the faults stage"):
        run_times.configuration_times(root)
