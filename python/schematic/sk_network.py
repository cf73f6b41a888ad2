# ============================================================================
# sk_network.py   Sallen-Key network of the post-filter
# ============================================================================

from xschem_writer import Sheet

PORTS = (("in", "in"), ("mid", "out"), ("out_fb", "in"), ("vss", "inout"))


def sheet():
    cell = Sheet("sk_network", "Sallen-Key network of the post-filter", PORTS)

    cell.row("Resistors and capacitors")
    cell.rppd("R1", "in", "n1", 0.5, 972.0, "500 kOhm, f0 100 kHz with C1 and C2")
    cell.rppd("R2", "n1", "mid", 0.5, 972.0, "500 kOhm, equal to R1")
    cell.cmim("C1", "n1", "out_fb", 54.8, 54.8, "4.5 pF, twice C2 for Q 0.707")
    cell.cmim("C2", "mid", "vss", 38.7, 38.7, "2.25 pF, bottom plate on vss")

    cell.row("Wire loads")
    cell.capa("Cw1", "out_fb", 240, "C1 bottom plate and wire load estimate")
    cell.capa("Cw2", "n1", 40, "R1 and R2 substrate and wire load estimate")
    cell.capa("Cw3", "mid", 30, "R2 substrate and wire load estimate")
    return cell
