#!/usr/bin/env python3
# ============================================================================
# tonefit.py   Tone-fitting DFT with the filter's start-up modes
# ============================================================================
#
# The output of a bench is fitted, by linear least squares, with DC, a cosine
# and sine at each tone, and a damped cosine and sine at each of the filter's
# design poles. The poles are fixed in the z domain by the capacitor ratios,
# so in time they scale with fclk. Fitting the start-up modes lets a record of
# a few tone periods be read exactly.

import argparse
import cmath
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filter_design  # noqa: E402
from records import RecordError, read_table  # noqa: E402

SKIP_CYCLES      = 25
POINTS_PER_CYCLE = 16
CLOCK_RATIO      = filter_design.CLOCK_RATIO


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def pole_rates(fclk, poles=None):
    """Continuous-time rates s = fclk ln(z) of the upper-half-plane design poles."""
    if poles is None:
        poles = filter_design.design_poles()
    rates = []
    for pole in poles:
        if pole.imag >= 0:
            rates.append(cmath.log(pole) * fclk)
    return rates


def fit(time, values, freqs, rates, start):
    """Complex amplitude of each tone (value = Re(A exp(j 2 pi f t))), DC and rms residue."""
    keep = time >= start
    t = time[keep]
    y = values[keep]
    if len(t) < 4 * (1 + 2 * len(freqs) + 2 * len(rates)):
        raise FitError(f"only {len(t)} points after {start:.4g} s, too few to fit")

    columns = [np.ones_like(t)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    for s in rates:
        envelope = np.exp(s.real * (t - start))
        columns += [envelope * np.cos(s.imag * t), envelope * np.sin(s.imag * t)]
    basis = np.column_stack(columns)

    solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise FitError("the tones and modes cannot be told apart in this record")

    amplitudes = [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(freqs))]
    residue = y - basis @ solution
    return amplitudes, solution[0], float(np.sqrt(np.mean(residue ** 2)))


def uniform(time, values, fclk, cycles):
    """Resample a record onto POINTS_PER_CYCLE points a clock period."""
    grid = np.arange(0, cycles * POINTS_PER_CYCLE + 1) / (POINTS_PER_CYCLE * fclk)
    return grid, np.interp(grid, time, values)


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path, names):
    """Time and the named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    header, data = read_table(path)
    for name in names:
        if name not in header:
            raise FitError(f"{path}: no column {name} (header: {' '.join(header)})")
    if len(data) < 2:
        raise FitError(f"{path}: empty record")
    # ngspice can store a time point twice at a breakpoint. Such a row repeats
    # every value of the one before, and is dropped.
    repeated = np.nonzero(np.diff(data[:, 0]) == 0)[0] + 1
    repeated = [row for row in repeated if np.array_equal(data[row], data[row - 1])]
    data = np.delete(data, repeated, axis=0)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path}: time does not rise through the record")
    return time, [data[:, header.index(name)] for name in names]


def check_length(time, fclk, cycles):
    expected = cycles / fclk
    if time[0] > 0.5 / fclk or time[-1] < expected * (1 - 1e-3):
        raise FitError(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                       f"the bench asks for 0 to {expected:.4g} s ({cycles} cycles)")


# ----------------------------------------------------------------------------
# Bench measurements
# ----------------------------------------------------------------------------

def tone_fit(time, vin, vout, fclk, cycles, freqs, poles=None):
    """Gain in dB from in to out at each tone, and the DC term of the output's fit."""
    check_length(time, fclk, cycles)
    grid, uin = uniform(time, vin, fclk, cycles)
    _, uout = uniform(time, vout, fclk, cycles)
    start = SKIP_CYCLES / fclk
    ain, _, _ = fit(grid, uin, freqs, [], start)
    aout, mean, _ = fit(grid, uout, freqs, pole_rates(fclk, poles), start)
    gains = []
    for a, b in zip(ain, aout):
        if abs(a) == 0:
            raise FitError("an input tone has zero amplitude")
        gains.append(db(abs(b) / abs(a)))
    return gains, mean


def tone_gains(time, vin, vout, fclk, cycles, freqs, poles=None):
    """Gain in dB from in to out at each tone."""
    return tone_fit(time, vin, vout, fclk, cycles, freqs, poles)[0]


def response(time, vin, vout, fclk, cycles):
    fc = fclk / CLOCK_RATIO
    half, full, double = tone_gains(time, vin, vout, fclk, cycles, [fc / 2, fc, 2 * fc])
    return {"gain_half_fc_db": half, "gain_fc_db": full, "gain_2fc_db": double}


def tone(time, vin, vout, fclk, cycles):
    fc = fclk / CLOCK_RATIO
    (gain,) = tone_gains(time, vin, vout, fclk, cycles, [fc])
    return {"gain_fc_db": gain}


def thd(time, vin, vout, fclk, cycles, harmonics=5):
    check_length(time, fclk, cycles)
    f0 = fclk / (5 * CLOCK_RATIO)
    grid, uout = uniform(time, vout, fclk, cycles)
    freqs = [k * f0 for k in range(1, harmonics + 1)]
    amplitudes, _, _ = fit(grid, uout, freqs, pole_rates(fclk), SKIP_CYCLES / fclk)
    distortion = math.sqrt(sum(abs(a) ** 2 for a in amplitudes[1:]))
    if abs(amplitudes[0]) == 0:
        raise FitError("no fundamental at the output")
    return {"thd_dbc": db(max(distortion, 1e-300) / abs(amplitudes[0])),
            "fundamental_vpp": 2 * abs(amplitudes[0])}


def feedthrough(time, vin, vout, fclk, cycles):
    check_length(time, fclk, cycles)
    grid, uout = uniform(time, vout, fclk, cycles)
    amplitudes, _, _ = fit(grid, uout, [fclk], pole_rates(fclk), SKIP_CYCLES / fclk)
    return {"tone_fclk_uvrms": abs(amplitudes[0]) / math.sqrt(2) * 1e6}


MEASUREMENTS = {"response": (response, 250), "tone": (tone, 200), "thd": (thd, 550),
                "feedthrough": (feedthrough, 75)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit a bench record and print its figures.")
    parser.add_argument("bench", choices=sorted(MEASUREMENTS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--fclk", type=float, default=os.environ.get("SIGNOFF_FCLK"))
    parser.add_argument("--cycles", type=int)
    args = parser.parse_args(argv)

    measure, cycles = MEASUREMENTS[args.bench]
    try:
        if args.dir is None:
            raise FitError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.fclk is None:
            raise FitError("no clock frequency: give --fclk or set SIGNOFF_FCLK")
        time, (vin, vout) = read_record(os.path.join(args.dir, args.bench + ".dat"),
                                        ["v(in)", "v(out)"])
        figures = measure(time, vin, vout, float(args.fclk), args.cycles or cycles)
    except (FitError, RecordError) as error:
        print(f"tonefit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
