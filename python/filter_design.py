#!/usr/bin/env python3
# ============================================================================
# filter_design.py   z-domain design and capacitor ratios of the biquads
# ============================================================================
#
# Each biquad is two SC integrators in a loop. The first integrates on p2 and
# takes the input and out2 through delay-free inverting branches (C1, C3).
# The second integrates on p1, takes out1 through a delayed non-inverting
# branch (C2) and is damped by a switched capacitor across its feedback
# capacitor (C4). With voltages taken from vcm,
#
#   CA (out1[n] - out1[n-1]) = -C1 in[n] - C3 out2[n]
#   CB (out2[n] - out2[n-1]) =  C2 out1[n-1] - C4 out2[n]
#
#   H(z) = -(C1/C3) K z^-1 / (1 + b1 z^-1 + b2 z^-2)
#   b2 = CB / (CB + C4),   K = 1 + b1 + b2 = C2 C3 / (CA (CB + C4))
#
# The poles are the Butterworth poles mapped by z = exp(s T), scaled so that
# the cascade is exactly -3.0103 dB at fclk/100.

import cmath
import math
import sys

ORDER       = 6
CLOCK_RATIO = 100            # fclk / fc
TARGET_DB   = -10 * math.log10(2)
UNIT_FF     = 151.6          # 10 x 10 um cap_cmim
RESOLUTION  = 0.01           # smallest step of a fractional unit, in units
NAMES       = ("a", "b", "c")


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

def butterworth_angles():
    """Angles of the upper-half-plane poles from the negative real axis, lowest Q first."""
    return [math.pi * (2 * k + 1) / (2 * ORDER) for k in range(ORDER // 2)]


def section_poles(scale):
    """z-domain pole of each section (upper half plane) for an analog cutoff of scale * wc."""
    wc_t = 2 * math.pi / CLOCK_RATIO
    poles = []
    for angle in butterworth_angles():
        s = scale * wc_t * complex(-math.cos(angle), math.sin(angle))
        poles.append(cmath.exp(s))
    return poles


def section_coefficients(pole):
    b1 = -2 * pole.real
    b2 = abs(pole) ** 2
    return b1, b2


def section_response(b1, b2, z):
    gain = 1 + b1 + b2
    return gain * z ** -1 / (1 + b1 * z ** -1 + b2 * z ** -2)


def cascade_db(sections, cycles_per_period):
    z = cmath.exp(2j * math.pi / cycles_per_period)
    h = 1
    for b1, b2 in sections:
        h *= section_response(b1, b2, z)
    return 20 * math.log10(abs(h))


def design_scale():
    low, high = 0.5, 2.0
    for _ in range(200):
        mid = (low + high) / 2
        sections = [section_coefficients(p) for p in section_poles(mid)]
        if cascade_db(sections, CLOCK_RATIO) < TARGET_DB:
            low = mid
        else:
            high = mid
    return (low + high) / 2


def design_poles():
    """The six z-domain poles of the filter, per clock period, conjugates included."""
    poles = []
    for pole in section_poles(design_scale()):
        poles += [pole, pole.conjugate()]
    return poles


# ----------------------------------------------------------------------------
# Capacitor ratios
# ----------------------------------------------------------------------------

def peak_gain(function, points=4000):
    best = 0.0
    for i in range(1, points):
        z = cmath.exp(1j * math.pi * i / points)
        best = max(best, abs(function(z)))
    return best


def section_capacitors(b1, b2):
    """Capacitors in units, before rounding, with C1 = C3 and the smallest one unit."""
    gain = 1 + b1 + b2
    damping = 1 / b2 - 1                                # C4 / CB
    out2 = lambda z: -section_response(b1, b2, z)
    out1 = lambda z: -(out2(z) + 1) / (1 - z ** -1)     # times C3 / CA

    # out1 scaled to the same peak as out2
    ratio_a = peak_gain(out1) / peak_gain(out2)          # CA / C3
    ratio_b = 1 / (gain * ratio_a * (1 + damping))       # CB / C2

    coupling = max(1.0, 1 / (ratio_b * damping))         # C2, so that C4 >= 1
    caps = {
        "C1": 1.0,
        "C3": 1.0,
        "CA": ratio_a,
        "C2": coupling,
        "CB": coupling * ratio_b,
        "C4": coupling * ratio_b * damping,
    }
    smallest = min(caps.values())
    return {name: value / smallest for name, value in caps.items()}


def rounded(value):
    return round(value / RESOLUTION) * RESOLUTION


def realised_section(caps):
    c1, c2, c3, c4, ca, cb = (caps[n] for n in ("C1", "C2", "C3", "C4", "CA", "CB"))
    b2 = cb / (cb + c4)
    gain = c2 * c3 / (ca * (cb + c4))
    b1 = gain - 1 - b2
    return b1, b2, c1 / c3


def design():
    """Sections with ideal and rounded capacitors, in units."""
    sections = []
    for name, pole in zip(NAMES, section_poles(design_scale())):
        b1, b2 = section_coefficients(pole)
        ideal = section_capacitors(b1, b2)
        real = {n: rounded(v) for n, v in ideal.items()}
        q = abs(cmath.log(pole)) / (-2 * cmath.log(pole).real)
        sections.append({"name": name, "q": q, "b1": b1, "b2": b2,
                         "ideal": ideal, "units": real})
    return sections


def realised_db(sections, cycles_per_period):
    z = cmath.exp(2j * math.pi / cycles_per_period)
    h = 1
    for section in sections:
        b1, b2, dc = realised_section(section["units"])
        h *= dc * section_response(b1, b2, z)
    return 20 * math.log10(abs(h))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    sections = design()
    print(f"pole scale {design_scale():.6f}, unit {UNIT_FF} fF, step {RESOLUTION} unit")
    print()
    print("biquad  Q       b1          b2          C1     C2     C3     C4     CA     CB")
    for s in sections:
        u = s["units"]
        print(f"{s['name']:<7} {s['q']:.4f}  {s['b1']:+.7f}  {s['b2']:.7f}  "
              + "  ".join(f"{u[n]:5.2f}" for n in ("C1", "C2", "C3", "C4", "CA", "CB")))
    total = sum(sum(s["units"].values()) for s in sections)
    print()
    print(f"total {total:.2f} units, {total * UNIT_FF / 1000:.2f} pF")
    print()
    ideal = [(s["b1"], s["b2"]) for s in sections]
    print("point     ideal dB   rounded dB")
    for label, ratio in (("fc/2", 2 * CLOCK_RATIO), ("fc", CLOCK_RATIO), ("2fc", CLOCK_RATIO / 2)):
        print(f"{label:<8} {cascade_db(ideal, ratio):9.4f}  {realised_db(sections, ratio):9.4f}")
    print()
    print("design poles per clock period (upper half plane)")
    for pole in design_poles()[::2]:
        print(f"  {pole.real:.9f} {pole.imag:+.9f}j   |z| {abs(pole):.9f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
