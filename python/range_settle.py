#!/usr/bin/env python3
# ============================================================================
# range_settle.py   Model settle across a range switch with range_ctrl
# ============================================================================

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from characterise import (CharacteriseError, Sample, characterise, figures, icarus,  # noqa: E402
                          write_parameters)

SOURCES = [os.path.join(ROOT, "rtl", "range_ctrl.sv"),
           os.path.join(ROOT, "model", "eskbq6_model.sv"),
           os.path.join(ROOT, "model", "eskbq6_settle_tb.sv")]
RANGES  = (("high", 2e6), ("low", 2e5))
RESULTS = ("settle_error_pct", "settle_error_down_pct", "settle_error_up_pct",
           "settle_error_at_rise_down_pct", "settle_error_at_rise_up_pct")


# ----------------------------------------------------------------------------
# Parameters of both ranges
# ----------------------------------------------------------------------------

def characterise_ranges(folder):
    """Parameter files of the corner at both clocks, and each run's cost."""
    files = {}
    costs = []
    for name, fclk in RANGES:
        sample = Sample(fclk=fclk)
        sample.folder = os.path.join(folder, f"fclk_{name}")
        os.makedirs(sample.folder, exist_ok=True)
        parameters = characterise(sample)
        files[name] = os.path.join(folder, f"model_{name}.params")
        write_parameters(files[name], parameters)
        costs += [(f"{name}_{run}_seconds", cost) for run, cost in sample.costs.items()]
    return files, costs


# ----------------------------------------------------------------------------
# Model with the logic
# ----------------------------------------------------------------------------

def run_settle(folder, high, low, sources=SOURCES):
    """Settle errors in percent of the step, the largest from the rise of settled on and
    the one at the rise, from the model and range_ctrl in Icarus."""
    done = icarus(folder, "settle", sources, f"+eskbq6_params_high={high}",
                  f"+eskbq6_params_low={low}")
    with open(os.path.join(folder, "settle.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    text = done.stdout
    if done.returncode != 0 or any(word in text for word in ("FATAL", "ERROR", "FAIL")) \
            or "$finish called" not in text:
        raise CharacteriseError(f"settle run: exit code {done.returncode}: "
                                f"{(text + done.stderr).strip()[-400:]}")
    return figures(text, RESULTS, "settle run")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle of the model across a range switch.")
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CharacteriseError("not set: SIGNOFF_DIR")
        files, costs = characterise_ranges(folder)
        result = run_settle(folder, files["high"], files["low"])
    except CharacteriseError as error:
        print(f"range_settle: {error}", file=sys.stderr)
        return 1
    for name, value in list(result.items()) + costs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
