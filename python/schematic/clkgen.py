# ============================================================================
# clkgen.py   Two-phase clock generator with level shifters
# ============================================================================

from xschem_writer import Sheet, number

PORTS = (("vdd", "inout"), ("vss", "inout"), ("vddl", "inout"),
         ("fclk", "in"), ("fclk_b", "in"), ("reset", "in"),
         ("p1", "out"), ("p1_b", "out"), ("p1e", "out"), ("p1e_b", "out"),
         ("p2", "out"), ("p2_b", "out"), ("p2e", "out"), ("p2e_b", "out"),
         ("rst", "out"), ("rst_b", "out"))


# ----------------------------------------------------------------------------
# Sizes (W, L in um)
# ----------------------------------------------------------------------------

SHIFT_P    = (0.3, 1.5)
SHIFT_N    = (2.0, 0.45)
NOR_N      = (1.0, 0.45)
NOR_P      = (0.5, 2.0)
INVERTER_N = (0.5, 0.45)
INVERTER_P = (1.0, 0.4)
DRIVER_N   = (2.5, 0.45)
DRIVER_P   = (5.0, 0.4)
DELAY_N    = (0.3, 4.0)
DELAY_P    = (1.0, 0.4)
GAP_SIDE   = 4.0
LEAD_SIDE  = 5.0

DRIVER_REASON = "0.4 pF in 1.7 ns at slow_cold"


def delay_cap(cell, name, node, side, reason):
    """cap_cmim to vss with its bottom-plate estimate on the node."""
    femto = side * side * 1.5
    cell.cmim(name, "vss", node, side, side, f"{reason}, {number(femto)} fF")
    cell.capa(name.replace("C", "Cp", 1), node, round(0.05 * femto + 2), "bottom plate estimate")


def sheet():
    cell = Sheet("clkgen", "Two-phase clock generator with level shifters", PORTS)

    cell.row("Clock level shifter")
    cell.pmos("MLP1", "ckb", "ck", "vdd", *SHIFT_P, reason="weak load, loses to MLN1 at slow_cold")
    cell.pmos("MLP2", "ck", "ckb", "vdd", *SHIFT_P, reason="weak load, loses to MLN2 at slow_cold")
    cell.nmos("MLN1", "ckb", "fclk", "vss", *SHIFT_N, reason="22x load W/L for 0.25 V overdrive")
    cell.nmos("MLN2", "ck", "fclk_b", "vss", *SHIFT_N, reason="22x load W/L for 0.25 V overdrive")
    cell.capa("Cw1", "ck", 3)
    cell.capa("Cw2", "ckb", 3)

    for phase, ends, other in ((1, "ckb", "p2"), (2, "ck", "p1")):
        a, n, b, e, c, d, f = (f"{node}{phase}" for node in "anbecdf")

        cell.row(f"Phase {phase} NOR and early drivers")
        cell.nmos(f"M{phase}NA", a, ends, "vss", *NOR_N, reason="fast fall ends the phase")
        cell.nmos(f"M{phase}NB", a, other, "vss", *NOR_N, reason="fast fall ends the phase")
        cell.pmos(f"M{phase}PA", n, other, "vdd", *NOR_P, reason="slow rise sets the gap")
        cell.pmos(f"M{phase}PB", a, ends, n, *NOR_P, reason="slow rise sets the gap")
        delay_cap(cell, f"C{phase}A", a, GAP_SIDE, "gap delay load")
        cell.inverter(f"{phase}B1", b, a, INVERTER_N, INVERTER_P, "sharpens the slow NOR edge")
        cell.inverter(f"{phase}E1", e, b, INVERTER_N, INVERTER_P, "small, sets complement skew")
        cell.inverter(f"{phase}E", f"p{phase}e", b, DRIVER_N, DRIVER_P, DRIVER_REASON)
        cell.inverter(f"{phase}EB", f"p{phase}e_b", e, DRIVER_N, DRIVER_P, DRIVER_REASON)
        cell.capa(f"Cw{phase}1", a, 3)
        cell.capa(f"Cw{phase}2", n, 2)
        cell.capa(f"Cw{phase}3", b, 5)
        cell.capa(f"Cw{phase}4", e, 3)

        cell.row(f"Phase {phase} delay and main drivers")
        cell.nmos(f"M{phase}NC", c, b, "vss", *DELAY_N, reason="weak pull-down sets the lead")
        cell.pmos(f"M{phase}PC", c, b, "vdd", *DELAY_P,
                  reason=f"fast rise keeps p{phase} close to p{phase}e")
        delay_cap(cell, f"C{phase}C", c, LEAD_SIDE, "lead delay load")
        cell.inverter(f"{phase}D", d, c, INVERTER_N, INVERTER_P, "sharpens the slow delay edge")
        cell.inverter(f"{phase}F", f, d, INVERTER_N, INVERTER_P, "small, sets complement skew")
        cell.inverter(f"{phase}M", f"p{phase}", d, DRIVER_N, DRIVER_P, DRIVER_REASON)
        cell.inverter(f"{phase}MB", f"p{phase}_b", f, DRIVER_N, DRIVER_P, DRIVER_REASON)
        cell.capa(f"Cw{phase}5", c, 3)
        cell.capa(f"Cw{phase}6", d, 5)
        cell.capa(f"Cw{phase}7", f, 3)

    cell.row("Reset level shifter and drivers")
    cell.pmos("MRP", "rsx", "vss", "vdd", 0.3, 10, reason="always-on load, few uA during reset only")
    cell.nmos("MRN", "rsx", "reset", "vss", 1, 0.45, reason="outpulls MRP tenfold at slow_cold")
    cell.nmos("MRNA", "rsy", "rsx", "vss", 0.5, 0.45, reason="minimum buffer")
    cell.pmos("MRPA", "rsy", "rsx", "vdd", 1, 0.4, reason="minimum buffer")
    cell.nmos("MRNB", "rst_b", "rsy", "vss", 2, 0.45, reason="0.4 pF, edge not critical")
    cell.pmos("MRPB", "rst_b", "rsy", "vdd", 4, 0.4, reason="0.4 pF, edge not critical")
    cell.nmos("MRNC", "rst", "rst_b", "vss", 2, 0.45, reason="0.4 pF, edge not critical")
    cell.pmos("MRPC", "rst", "rst_b", "vdd", 4, 0.4, reason="0.4 pF, edge not critical")
    cell.capa("Cw3", "rsx", 3)
    cell.capa("Cw4", "rsy", 3)
    return cell
