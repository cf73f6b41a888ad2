# ============================================================================
# bias.py   Bias mirror, quarter switch and vcm divider
# ============================================================================

from xschem_writer import Sheet

PORTS = (("vdd", "inout"), ("vss", "inout"), ("vddl", "inout"), ("ibias", "in"),
         ("quarter", "in"), ("quarter_b", "in"), ("vbn", "out"), ("vcm_div", "out"))


def sheet():
    cell = Sheet("bias", "Bias mirror, quarter switch and vcm divider", PORTS)
    cell.note("vddl is not used inside. The level shifter takes quarter and quarter_b as a pair.")

    cell.row("Bias mirror")
    cell.nmos("M1", "ibias", "vbn", "vss", 10, 1, 1, "reference unit, 10 uA at full bias")
    cell.nmos("M2", "ibias", "vq", "vss", 30, 1, 3, "3 units switched in at quarter bias")
    cell.rppd("R3", "ibias", "vbn", 0.5, 38.6, "20 kOhm, closes the diode and filters vbn")

    cell.row("Quarter switch")
    cell.nmos("M3", "vbn", "qh", "vq", 1, 0.45, 1, "gate switch, no DC current")
    cell.nmos("M4", "vq", "qbh", "vss", 1, 0.45, 1, "holds M2 off at full bias")

    cell.row("Level shifter")
    cell.pmos("M5", "qbh", "qh", "vdd", 0.4, 1.6, 1, "level shifter load, weak against M7")
    cell.pmos("M6", "qh", "qbh", "vdd", 0.4, 1.6, 1, "level shifter load, weak against M8")
    cell.nmos("M7", "qbh", "quarter", "vss", 1.6, 0.45, 1,
              "pull-down, 14 x M5 in W/L for 0.25 V overdrive at slow_cold")
    cell.nmos("M8", "qh", "quarter_b", "vss", 1.6, 0.45, 1, "pull-down, matched to M7")

    cell.row("vcm divider")
    cell.rppd("R1", "vdd", "vcm_div", 0.5, 311.0, "160 kOhm upper divider leg")
    cell.rppd("R2", "vcm_div", "vss", 0.5, 311.0, "160 kOhm lower divider leg")

    cell.row("Wire loads")
    cell.capa("Cw1", "vbn", 50, "wire load estimate, vbn runs to every opamp")
    cell.capa("Cw2", "vq", 5)
    cell.capa("Cw3", "qh", 3)
    cell.capa("Cw4", "qbh", 3)
    cell.capa("Cw5", "vcm_div", 10)
    return cell
