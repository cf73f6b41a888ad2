#!/usr/bin/env python3
# ============================================================================
# run_times.py   Wall time and core-minutes of a sign-off run
# ============================================================================

import argparse
import json
import os
import sys

LONG_SECONDS = 300


class TimesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# signoff writes NAME.log.cmd when it starts a tool in a run folder and
# NAME.log as the tool runs, so a folder's first .cmd file and its newest
# file bound the run. Every run is one process on one core.

def run_seconds(folder):
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in names if name.endswith(".log.cmd")]
    if not starts:
        return None
    files = [os.path.join(folder, name) for name in names]
    end = max(os.path.getmtime(path) for path in files if os.path.isfile(path))
    return max(0.0, end - min(starts))


def stage_runs(spec_folder):
    """(bench, condition, seconds) of every run under one spec folder."""
    runs = []
    if not os.path.isdir(spec_folder):
        return runs
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for condition in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, condition)
            if not os.path.isdir(folder):
                continue
            seconds = run_seconds(folder)
            if seconds is None:
                raise TimesError(f"{folder}: no tool was started in this run folder")
            runs.append((bench, condition, seconds))
    return runs


def stage_seconds(checks, stage, report_path):
    try:
        return float(checks[stage]["seconds"])
    except (KeyError, TypeError, ValueError):
        raise TimesError(f"{report_path}: no wall time for the {stage} stage")


def configuration_times(folder):
    """Stage name to (wall seconds, runs) of one configuration's run folder."""
    report_path = os.path.join(folder, "report.json")
    if not os.path.isfile(report_path):
        raise TimesError(f"{folder}: no report.json, so the run did not finish")
    try:
        with open(report_path) as handle:
            checks = json.load(handle)["checks"]
    except (ValueError, KeyError) as error:
        raise TimesError(f"{report_path}: unreadable ({error})")

    stages = {}
    spec = stage_runs(os.path.join(folder, "spec"))
    if "spec" in checks:
        if not spec:
            raise TimesError(f"{folder}: the spec stage ran but left no run folder")
        stages["spec"] = (stage_seconds(checks, "spec", report_path), spec)

    faults_folder = os.path.join(folder, "faults")
    if os.path.isdir(faults_folder):
        runs = []
        for fault in sorted(os.listdir(faults_folder)):
            for bench, condition, seconds in stage_runs(os.path.join(faults_folder, fault, "run", "spec")):
                runs.append((f"{fault}/{bench}", condition, seconds))
        stages["faults"] = (stage_seconds(checks, "faults", report_path), runs)
    return stages


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(folders, long_seconds=LONG_SECONDS):
    lines = []
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        for stage, (wall, runs) in configuration_times(folder).items():
            core_minutes = sum(seconds for _, _, seconds in runs) / 60
            lines.append(f"{name:<10} {stage:<7} wall {wall:7.0f} s  {len(runs):4d} runs  "
                         f"{core_minutes:7.1f} core-minutes")
            for bench, condition, seconds in sorted(runs, key=lambda run: -run[2]):
                if seconds >= long_seconds:
                    lines.append(f"{'':<10} {'':<7} {seconds:7.0f} s  {bench} {condition}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall time and core-minutes of sign-off runs.")
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--long", type=float, default=LONG_SECONDS,
                        help="list every run at least this long, in seconds")
    args = parser.parse_args(argv)
    try:
        lines = report(args.folders, args.long)
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
