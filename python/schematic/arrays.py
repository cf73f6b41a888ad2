# ============================================================================
# arrays.py   Capacitor and switch arrays of the three biquads
# ============================================================================

import math

import filter_design
from xschem_writer import Sheet, number

INPUTS = ("in", "p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p2e", "p2e_b", "rst", "rst_b")
PORTS = tuple((net, "in" if net in INPUTS else "inout")
              for net in ("vdd", "vss", "in", "out1", "sum1", "out2", "sum2", "vcm",
                          "p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p2e", "p2e_b",
                          "rst", "rst_b"))

UNIT_SIDE_UM = 10.0
MIN_SIDE_UM  = 1.14          # MIM.a
SIDE_STEP_UM = 0.005


# ----------------------------------------------------------------------------
# Switch sizes (W, L in um)
# ----------------------------------------------------------------------------

# The early n/p pair is set for zero charge left on the floating right plate
# at vcm with the dummies in place (array_charge, tt). A pair balanced
# without dummies (1.0/2.0) leaves -0.13 fC once they are added.

DRIVEN_N  = (2.0, 0.45)
DRIVEN_P  = (2.0, 0.40)
SUMMING_N = (1.5, 0.45)
SUMMING_P = (1.2, 0.45)
RESET_N   = (1.0, 0.45)
RESET_P   = (1.0, 0.40)

REASON_DRIVEN  = "driven-side switch, conductance over the swing"
REASON_SUMMING = "early switch, n/p sized for zero net charge at vcm"
REASON_DUMMY   = "half-size dummy, takes back half the channel charge"
REASON_RESET   = "reset, only needs to clear the state during rst"


# ----------------------------------------------------------------------------
# Estimated parasitics (fF)
# ----------------------------------------------------------------------------

PLATE_FRACTION = 0.05
PLATE_ROUTING  = 1.0
WIRE_LOADS = {
    "sum1": 5, "sum2": 5, "out1": 10, "out2": 10,
    "right1": 3, "right2": 3,
    "c1_left": 2, "c2_left": 2, "c3_left": 2, "c4_left": 2,
}


# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Each switch is (name stem, node a, node b, phase). The main phases drive the
# plates on the driven side, the early phases the plates on the summing side.

DRIVEN_SWITCHES = (
    ("c1_in",   "in",   "c1_left", "p2"),
    ("c1_vcm",  "vcm",  "c1_left", "p1"),
    ("c3_out2", "out2", "c3_left", "p2"),
    ("c3_vcm",  "vcm",  "c3_left", "p1"),
    ("c2_out1", "out1", "c2_left", "p2"),
    ("c2_vcm",  "vcm",  "c2_left", "p1"),
    ("c4_out2", "out2", "c4_left", "p1"),
    ("c4_vcm",  "vcm",  "c4_left", "p2"),
)

SUMMING_SWITCHES = (
    ("r1_sum",  "sum1", "right1", "p2e"),
    ("r1_vcm",  "vcm",  "right1", "p1e"),
    ("r2_sum",  "sum2", "right2", "p1e"),
    ("r2_vcm",  "vcm",  "right2", "p2e"),
)

RESET_SWITCHES = (
    ("reset1", "sum1", "out1", "rst"),
    ("reset2", "sum2", "out2", "rst"),
)

# top plate (PLUS) on the summing side
CAPACITORS = (
    ("C1", "right1", "c1_left", "input branch"),
    ("C3", "right1", "c3_left", "loop feedback"),
    ("C2", "right2", "c2_left", "coupling into integrator 2"),
    ("C4", "right2", "c4_left", "damping of integrator 2"),
    ("CA", "sum1",   "out1",    "integrating capacitor 1"),
    ("CB", "sum2",   "out2",    "integrating capacitor 2"),
)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def fraction_side(hundredths):
    side = math.sqrt(hundredths / 100 * UNIT_SIDE_UM ** 2)
    side = round(side / SIDE_STEP_UM) * SIDE_STEP_UM
    if side < MIN_SIDE_UM:
        raise ValueError(f"fractional cmim side {side:.3f} um is below MIM.a")
    return side


def cmim_femto(side_um):
    return side_um * side_um * 1.5 + 4 * side_um * 0.04


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

def transmission_gate(cell, stem, node_a, node_b, phase, sizes, reason):
    n_size, p_size = sizes
    cell.nmos(f"Mn_{stem}", node_a, phase, node_b, *n_size, reason=reason)
    cell.pmos(f"Mp_{stem}", node_b, phase + "_b", node_a, *p_size, reason=reason, stack=True)


def dummy_pair(cell, stem, node, phase):
    n_size = (SUMMING_N[0] / 2, SUMMING_N[1])
    p_size = (SUMMING_P[0] / 2, SUMMING_P[1])
    cell.nmos(f"Mn_{stem}_dummy", node, phase + "_b", node, *n_size, reason=REASON_DUMMY)
    cell.pmos(f"Mp_{stem}_dummy", node, phase, node, *p_size, reason=REASON_DUMMY, stack=True)


# ----------------------------------------------------------------------------
# One array
# ----------------------------------------------------------------------------

def sheet(section):
    units = section["units"]
    cell = Sheet(f"bq{section['name']}_array",
                 f"SC biquad {section['name']} capacitors and switches (Q {section['q']:.3f})",
                 PORTS)
    cell.note("Capacitor values are taken from python/filter_design.py.")
    cell.note("cap_cmim PLUS is the top plate, as noted in the kit model. "
              "It is placed on the summing side, the bottom plate on the driven side.")

    cell.row("Driven-side switches")
    for stem, node_a, node_b, phase in DRIVEN_SWITCHES:
        transmission_gate(cell, stem, node_a, node_b, phase, (DRIVEN_N, DRIVEN_P), REASON_DRIVEN)

    cell.row("Summing-side switches and dummies")
    for stem, node_a, node_b, phase in SUMMING_SWITCHES:
        transmission_gate(cell, stem, node_a, node_b, phase, (SUMMING_N, SUMMING_P),
                          REASON_SUMMING)
        dummy_pair(cell, stem, node_b, phase)

    cell.row("Reset switches across CA and CB")
    for stem, node_a, node_b, phase in RESET_SWITCHES:
        transmission_gate(cell, stem, node_a, node_b, phase, (RESET_N, RESET_P), REASON_RESET)

    # unit capacitors, each with its bottom-plate estimate beneath
    for name, plus, minus, function in CAPACITORS:
        hundredths = round(units[name] * 100)
        whole, part = divmod(hundredths, 100)
        pieces = [(UNIT_SIDE_UM, f"unit {k + 1} of {whole}") for k in range(whole)]
        if part:
            pieces.append((fraction_side(part), f"0.{part:02d} unit part"))

        cell.row(f"{name} = {units[name]:.2f} units, {function}")
        for index, (side, what) in enumerate(pieces, start=1):
            cell.cmim(f"{name}_{index}", plus, minus, side, side,
                      f"{name} {what}, {number(side)} um square")
            parasitic = PLATE_FRACTION * cmim_femto(side) + PLATE_ROUTING
            cell.capa(f"Cp_{name}_{index}", minus, round(parasitic, 1), "bottom plate estimate",
                      stack=True)

    cell.row("Wire loads")
    for net, femto in WIRE_LOADS.items():
        cell.capa(f"Cw_{net}", net, femto)
    return cell


def sheets():
    return [sheet(section) for section in filter_design.design()]
