#!/usr/bin/env python3
# ============================================================================
# characterise.py   Model parameters from transistor benches, model runs
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import charge  # noqa: E402
import filter_design  # noqa: E402
import tonefit  # noqa: E402
from records import RecordError  # noqa: E402

MODEL_SOURCES = [os.path.join(ROOT, "model", "eskbq6_model.sv"),
                 os.path.join(ROOT, "model", "eskbq6_model_tb.sv")]
BIQUADS       = filter_design.NAMES
CAPACITORS    = ("C1", "C2", "C3", "C4", "CA", "CB")
CAP_TOLERANCE = 0.05         # measured against drawn capacitor
PERIMETER_FF  = 0.04         # cap_cmim fringe per um, as in the charge bench
HIGH_RANGE    = 1e6          # fclk above this is the 20 kHz range

# Charge run at reltol 1e-4. The operating point is the reset state, so half
# a cycle of reset is kept, and the record starts a tenth of a cycle after
# its edge. Four recorded cycles are the least that give three transfers of
# each phase. reltol 1e-3 moved the charge by up to 0.024 fC and the offset
# by 0.18 mV.
RESET_CYCLES  = 0.5
SETTLE_CYCLES = 0.1
CHARGE_CYCLES = 4
CHARGE_RELTOL = "1e-4"

# A sample whose operating point fails is run again from a supply ramp, with
# four cycles of reset for the bias to settle, and the record starts at least
# 6 us after the ramp, because the post-filter rises from the ramp over some
# microseconds and its follower's offset is read while it tracks. At fast_hot
# and 2 MHz (model_check's deck on commit 4bfc09f) 1, 4, 8 and 16 cycles
# between reset and record read that offset as -5.42, -1.98, -0.05 and
# +0.01 mV, and moved no integrator's charge by more than 0.002 fC.
RAMP_RESET_CYCLES = 4
RAMP_RECORD_FROM  = 6e-6
NO_OPERATING_POINT = "operating point could not be simulated"

# model_check runs the transistors and the model with the same tone from
# t = 0 and reads both records with the same fit.
CHECK_CYCLES      = 175
TONE_AMPLITUDE    = 0.15
TONE_RESET_CYCLES = 5

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
COSIM   = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters",
                   re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Sample:
    """One corner or mismatch sample, as signoff hands it to a command bench.

    A bench with no filter clock (clocked=False) has no fclk and no range."""

    def __init__(self, fclk=None, clocked=True):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        if clocked and fclk is None:
            names += ("SIGNOFF_FCLK",)
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise CharacteriseError(f"not set: {', '.join(missing)}")
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise CharacteriseError(f"no file {path}")
        self.fclk = None
        self.quarter = None
        self.clock_line = ""
        if clocked:
            # A clock of the bench's own is not in signoff's header, so each
            # deck gets it as .param fclk.
            if fclk is not None:
                self.clock_line = f".param fclk = {float(fclk)!r}\n"
            self.fclk = float(os.environ["SIGNOFF_FCLK"]) if fclk is None else float(fclk)
            self.quarter = 0 if self.fclk > HIGH_RANGE else 1
        self.costs = {}
        self.retried = []

    def path(self, name):
        return os.path.join(self.folder, name)

    def deck(self, name, template, values):
        with open(os.path.join(ROOT, template)) as handle:
            lines = handle.read().split("\n")
        body = "\n".join(lines[1:])
        for key, value in values.items():
            if key.startswith("."):
                body = body.replace(key, str(value))
            else:
                body = body.replace(f"${key}", str(value))
        body = self.inline(body)
        text = (f"{lines[0]}\n.include {self.header}\n{self.clock_line}"
                f".include {self.netlist}\n{body}")
        path = self.path(name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def inline(self, text):
        """The project's own includes in place, and co-simulated logic linked
        into the run folder.

        ngspice lowers the case of a d_cosim path and does not expand $ROOT in
        it, so the compiled logic is linked under its own name in the folder."""
        out = []
        for line in text.split("\n"):
            include = INCLUDE.match(line)
            if include:
                with open(os.path.join(ROOT, include.group(1))) as handle:
                    out.append(self.inline(handle.read()))
                continue
            for target in COSIM.findall(line):
                link = self.path(os.path.basename(target))
                if not os.path.lexists(link):
                    os.symlink(os.path.join(ROOT, target), link)
                line = line.replace(f"$ROOT/{target}", "./" + os.path.basename(target))
            out.append(line)
        return "\n".join(out)

    def spice(self, name, template, values=None, retry=None):
        """Run one deck, one thread, and return its log. Any error stops the sample.

        With retry, a run whose operating point failed is run once more with
        those values changed."""
        values = dict(values or {})
        deck = self.deck(name, template, values)
        log = self.path(name + ".log")
        environment = dict(os.environ, ROOT=ROOT)
        start = time.time()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
        self.costs[name] = self.costs.get(name, 0.0) + time.time() - start
        with open(log) as handle:
            text = handle.read()
        found = ERROR.search(text)
        if retry and NO_OPERATING_POINT in text:
            self.retried.append(name)
            os.replace(log, self.path(name + "_first.log"))
            return self.spice(name, template, {**values, **retry})
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise CharacteriseError(f"{name}: ngspice failed ({reason}), see {log}")
        return text


def figures(text, names, source):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    result = {}
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{source}: no figure {name}")
        if not math.isfinite(found[name]):
            raise CharacteriseError(f"{source}: {name} = {found[name]}")
        result[name] = found[name]
    return result


# ----------------------------------------------------------------------------
# Drawn capacitors
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^X(C1|C2|C3|C4|CA|CB)_\d+\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.I)
SIZE     = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)")


def drawn_capacitors(netlist, unit_ff):
    """Capacitors of every array in fF, from the cap_cmim sizes in the netlist."""
    area_ff = (unit_ff - 40 * PERIMETER_FF) / 100
    result = {}
    current = None
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                match = re.fullmatch(r"bq([abc])_array", name)
                current = match.group(1) if match else None
                if current:
                    result[current] = {c: 0.0 for c in CAPACITORS}
                continue
            if words[0].lower() == ".ends":
                current = None
                continue
            if current is None:
                continue
            match = INSTANCE.match(line.strip())
            if not match:
                continue
            size = {key.lower(): float(value) * (1e-6 if unit else 1.0)
                    for key, value, unit in SIZE.findall(match.group(2))}
            if "w" not in size or "l" not in size or re.search(r"\bm\s*=\s*(?!1\b)", match.group(2)):
                raise CharacteriseError(f"{netlist}: cannot size '{line.strip()}'")
            w, l = size["w"] * 1e6, size["l"] * 1e6
            result[current][match.group(1).upper()] += w * l * area_ff + 2 * (w + l) * PERIMETER_FF
    for x in BIQUADS:
        if x not in result or any(v <= 0 for v in result[x].values()):
            raise CharacteriseError(f"{netlist}: no complete bq{x}_array")
    return result


def check_capacitors(measured, drawn):
    for x in BIQUADS:
        for c in CAPACITORS:
            ratio = measured[x][c] / drawn[x][c]
            if abs(ratio - 1) > CAP_TOLERANCE:
                raise CharacteriseError(
                    f"{c} of biquad {x}: {measured[x][c]:.2f} fF through the switches, "
                    f"{drawn[x][c]:.2f} fF drawn")


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def phase_time(record):
    """Shortest mean width of p1e and p2e, in ns."""
    widths = []
    for name in ("v(xdut.p1e)", "v(xdut.p2e)"):
        rises, falls = charge.phase_edges(record, name)
        pairs = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
        if len(pairs) < 2:
            raise CharacteriseError(f"too few pulses of {name}")
        widths.append(float(np.mean(pairs)) * 1e9)
    return min(widths)


def ramp_settle_cycles(fclk):
    """Whole cycles from the release of reset to the record in a supply-ramp rerun."""
    return max(1, math.ceil(RAMP_RECORD_FROM * fclk - RAMP_RESET_CYCLES - 1e-9))


def characterise(sample):
    """Run the block benches of this sample and return the model's parameters."""
    sample.spice("charge", "benches/model/charge.sp",
                 {"RELTOL": CHARGE_RELTOL, "RESET_CYCLES": RESET_CYCLES,
                  "SETTLE_CYCLES": SETTLE_CYCLES, "CYCLES": CHARGE_CYCLES},
                 retry={".param supply_ramp = 0": ".param supply_ramp = 1",
                        "RESET_CYCLES": RAMP_RESET_CYCLES,
                        "SETTLE_CYCLES": ramp_settle_cycles(sample.fclk)})
    try:
        record = charge.Record(sample.path("charge.dat"))
        result = charge.analyse(record)
        phase_ns = phase_time(record)
    except (RecordError, charge.ChargeError) as error:
        raise CharacteriseError(f"charge record: {error}")

    text = sample.spice("opamp", "benches/model/opamp.sp", {"QUARTER": sample.quarter})
    opamp = figures(text, ("opamp_gain_db", "opamp_gbw_mhz", "post_f0_khz", "post_q"), "opamp")

    text = sample.spice("caps", "benches/blocks/cap_ratio.sp")
    names = [f"{c.lower()}_ff_{x}" for x in BIQUADS for c in CAPACITORS]
    caps = figures(text, names, "caps")
    measured = {x: {c: caps[f"{c.lower()}_ff_{x}"] for c in CAPACITORS} for x in BIQUADS}
    check_capacitors(measured, drawn_capacitors(sample.netlist, result["unit_ff"]))

    parameters = {}
    for x in BIQUADS:
        for c in CAPACITORS:
            parameters[f"{c.lower()}_ff_{x}"] = measured[x][c]
        parameters[f"q1_fc_{x}"] = result[x]["q1"]
        parameters[f"q2_fc_{x}"] = result[x]["q2"]
        parameters[f"vos1_mv_{x}"] = result[x]["e1"]
        parameters[f"vos2_mv_{x}"] = result[x]["e2"]
    parameters.update(opamp)
    parameters["phase_ns"] = phase_ns
    parameters["post_vos_mv"] = result["e_post"]
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("# eskbq6_model parameters, written by python/characterise.py\n")
        for name, value in parameters.items():
            handle.write(f"{name:<16} {value:.9g}\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def icarus(folder, name, sources, *plusargs):
    """Compile sources into folder/name.vvp, run it and return the finished process."""
    binary = os.path.join(folder, f"{name}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise CharacteriseError(f"iverilog: {build.stderr.strip() or build.stdout.strip()}")
    return subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True)


def simulate(folder, parameter_file, fclk, tone_hz, *plusargs):
    """Build and run the model's testbench in Icarus and return its output."""
    done = icarus(folder, "model", MODEL_SOURCES, f"+eskbq6_params={parameter_file}",
                  f"+fclk_hz={fclk!r}", f"+tone_hz={tone_hz!r}",
                  f"+amplitude_v={TONE_AMPLITUDE!r}", *plusargs)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise CharacteriseError(f"model: exit code {done.returncode}: "
                                f"{(done.stdout + done.stderr).strip()[:400]}")
    return done.stdout


def run_model(folder, parameter_file, fclk, tone_hz, window_cycles=400, skip_cycles=800):
    """Gain at the tone (dB) and output offset (mV) of the settled model."""
    text = simulate(folder, parameter_file, fclk, tone_hz,
                    f"+window_cycles={window_cycles}", f"+skip_cycles={skip_cycles}")
    result = figures(text, ("gain_db", "offset_mv"), "model")
    return result["gain_db"], result["offset_mv"]


def model_record(folder, parameter_file, fclk, cycles, release):
    """Time, input and output of the model from t = 0, clocked from the release (s)."""
    path = os.path.join(folder, "model_tone.dat")
    if os.path.exists(path):
        os.remove(path)
    simulate(folder, parameter_file, fclk, fclk / filter_design.CLOCK_RATIO,
             f"+record_file={path}", f"+record_cycles={cycles}", f"+release_ns={release * 1e9!r}")
    try:
        time_axis, (vin, vout) = tonefit.read_record(path, ["in", "out"])
    except (tonefit.FitError, RecordError) as error:
        raise CharacteriseError(f"model record: {error}")
    return time_axis, vin, vout


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def fit_tone(time_axis, vin, vout, fclk, cycles):
    """Gain at fc (dB) and output mean (mV) of a tone record over its first cycles.

    The gain is tonefit's own figure, and the mean is the DC term of the same
    fit, start-up modes included."""
    try:
        (gain,), mean = tonefit.tone_fit(time_axis, vin, vout, fclk, cycles,
                                         [fclk / filter_design.CLOCK_RATIO])
    except tonefit.FitError as error:
        raise CharacteriseError(f"tone fit: {error}")
    return gain, mean * 1e3


def release_time(time_axis, reset):
    """First fall of the core's integrator reset, in s."""
    level = (reset.max() + reset.min()) / 2
    if reset.max() - reset.min() < 0.5 or reset[0] < level:
        raise CharacteriseError("the core's reset is not asserted at the start of the record")
    falls = charge.crossings(time_axis, reset, level, False)
    if len(falls) == 0:
        raise CharacteriseError("the core's reset is never released")
    return float(falls[0])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def model_bench():
    sample = Sample()
    parameters = characterise(sample)
    path = sample.path("model.params")
    write_parameters(path, parameters)
    fc = sample.fclk / filter_design.CLOCK_RATIO
    gain, offset = run_model(sample.folder, path, sample.fclk, fc)
    lines = [("gain_fc_db", gain), ("offset_mv", offset),
             ("opamp_gain_db", parameters["opamp_gain_db"]),
             ("opamp_gbw_mhz", parameters["opamp_gbw_mhz"]),
             ("phase_ns", parameters["phase_ns"]),
             ("charge_ramped", float("charge" in sample.retried))]
    lines += [(f"{name}_seconds", cost) for name, cost in sample.costs.items()]
    return lines


def check_bench():
    sample = Sample()
    sample.spice("tone", "benches/model/tone.sp",
                 {"CYCLES": CHECK_CYCLES, "AMPLITUDE": TONE_AMPLITUDE, "RESET_CYCLES": TONE_RESET_CYCLES})
    try:
        time_axis, (vin, vout, vcm, reset) = tonefit.read_record(
            sample.path("tone.dat"), ["v(in)", "v(out)", "v(vcm)", "v(xdut.xcore.rst)"])
    except (tonefit.FitError, RecordError) as error:
        raise CharacteriseError(f"tone record: {error}")
    release = release_time(time_axis, reset)
    transistor_gain, transistor_mean = fit_tone(time_axis, vin - vcm, vout - vcm,
                                                sample.fclk, CHECK_CYCLES)

    parameters = characterise(sample)
    path = sample.path("model.params")
    write_parameters(path, parameters)
    model_gain, model_mean = fit_tone(*model_record(sample.folder, path, sample.fclk,
                                                    CHECK_CYCLES, release),
                                      sample.fclk, CHECK_CYCLES)
    lines = [("gain_error_db", abs(model_gain - transistor_gain)),
             ("gain_fc_model_db", model_gain),
             ("gain_fc_transistor_db", transistor_gain),
             ("mean_error_mv", abs(model_mean - transistor_mean)),
             ("mean_model_mv", model_mean),
             ("mean_transistor_mv", transistor_mean),
             ("release_us", release * 1e6),
             ("charge_ramped", float("charge" in sample.retried))]
    lines += [(f"{name}_seconds", cost) for name, cost in sample.costs.items()]
    return lines


# Tones of the datasheet sweep, in clock periods per window of 2000, from
# fc/10 to 10 fc. Every tone has whole periods in the window.
SWEEP_WINDOW = 2000
SWEEP_TONES  = (2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18, 19, 20, 21, 22, 24, 26, 30, 35,
                40, 50, 60, 80, 100, 120, 150, 200)


def sweep_bench():
    sample = Sample()
    parameters = characterise(sample)
    path = sample.path("model.params")
    write_parameters(path, parameters)
    fc = sample.fclk / filter_design.CLOCK_RATIO
    rows = []
    for tone in SWEEP_TONES:
        frequency = sample.fclk * tone / SWEEP_WINDOW
        gain, _ = run_model(sample.folder, path, sample.fclk, frequency, window_cycles=SWEEP_WINDOW)
        rows.append((frequency, gain))
    with open(sample.path("model_response.csv"), "w") as handle:
        handle.write("# Magnitude response of eskbq6_model, characterised at "
                     f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
                     f"fclk {sample.fclk:g} Hz, written by python/characterise.py sweep\n")
        handle.write("frequency_hz,frequency_over_fc,gain_db\n")
        for frequency, gain in rows:
            handle.write(f"{frequency:.6g},{frequency / fc:.4g},{gain:.5f}\n")
    gains = dict((round(frequency / fc, 6), gain) for frequency, gain in rows)
    return [("gain_half_fc_db", gains[0.5]), ("gain_fc_db", gains[1.0]), ("gain_2fc_db", gains[2.0])]


BENCHES = {"model": model_bench, "check": check_bench, "sweep": sweep_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the model and run it.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        lines = BENCHES[args.bench]()
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
