# ============================================================================
# opamp.py   Two-stage Miller opamp with tracking Rz
# ============================================================================

from xschem_writer import Sheet

PORTS = (("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
         ("out", "out"), ("vbn", "in"))


def sheet():
    cell = Sheet("opamp", "Two-stage Miller opamp with tracking Rz", PORTS)

    cell.row("Input pair and mirror load")
    cell.nmos("M1", "x", "inp", "tail", 50, 1, 5,
              "input pair, 50 um2 for 1 mV offset sigma, weak inversion for low input common mode")
    cell.nmos("M2", "d", "inn", "tail", 50, 1, 5, "input pair, matched to M1")
    cell.pmos("M3", "d", "d", "vdd", 8, 1, 1, "mirror load, VSG equal to M6 at 20 uA")
    cell.pmos("M4", "x", "d", "vdd", 8, 1, 1, "mirror load, matched to M3")

    cell.row("Tail and second stage")
    cell.nmos("M5", "tail", "vbn", "vss", 40, 1, 4, "tail, 4 units of the bias mirror (40 uA)")
    cell.pmos("M6", "out", "x", "vdd", 36, 1, 4, "second stage, 4.5 x M3 density match at 90 uA")
    cell.nmos("M7", "out", "vbn", "vss", 90, 1, 9, "second-stage sink, 9 units (90 uA)")

    cell.row("Zero resistor and its replica bias")
    cell.pmos("M8", "ra", "ra", "vdd", 4, 1, 1,
              "replica of M6 at 10 uA, same density, so VSG8 = VSG6")
    cell.pmos("M9", "rb", "rb", "ra", 2, 1, 1, "sets VSG of MZ, bulk at vdd like MZ")
    cell.nmos("M10", "rb", "vbn", "vss", 10, 1, 1, "replica sink, 1 unit (10 uA)")
    cell.pmos("MZ", "x", "rb", "c", 10, 1, 2,
              "triode Rz, 4.9 kOhm at tt, puts the zero near gm6/CL")

    cell.row("Miller capacitor and wire loads")
    cell.cmim("CC", "c", "out", 35.1, 35.1, "Miller cap 1.85 pF, 18 V/us slew at slow_cold")
    cell.capa("Cw1", "out", 120, "CC bottom plate and wire load estimate")
    cell.capa("Cw2", "x", 10)
    cell.capa("Cw3", "c", 5)
    cell.capa("Cw4", "tail", 5)
    cell.capa("Cw5", "d", 5)
    return cell
