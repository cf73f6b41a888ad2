# ============================================================================
# xschem_writer.py   Flat xschem leaf schematics from cell descriptions
# ============================================================================

import os

HEADER = ("v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")

# Kit pre-layout junction estimate (sg13g2 MOS), in um
Z1_UM = 0.34
Z2_UM = 0.38

MOS_FORMAT = ("@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
              "as=@as ad=@ad ps=@ps pd=@pd")

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


# ----------------------------------------------------------------------------
# Drawing grid
# ----------------------------------------------------------------------------

CHAR_WIDTH   = 30            # per unit of text size, xschem vector font
LABEL_SIZE   = 0.33
PARAM_WIDTH  = 70            # w=, l=, ng= texts right of a symbol
STUB         = 30            # drain and source wires to their labels
BULK_STUB    = 80            # bulk wire past the w=, l=, ng= texts
REASON_SIZE  = 0.2 
ROW_TITLE    = 0.3
COLUMN_GAP   = 60
STACK_PITCH  = 200
ROW_PITCH    = 120           # row title and rule above the devices
SHEET_WIDTH  = 3600
DEVICE_LEFT  = 500           # right of the port column


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def junctions(width_um, fingers=1):
    finger = width_um / fingers
    area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
    perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
    return area, perimeter


def text_width(body, size):
    return len(body) * size * CHAR_WIDTH


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Pins are (net, dx, dy, side). A "left" pin takes its label on the pin, the
# others take it at the end of a short wire going up, down or right. The bulk
# wire runs through the parameter texts of the symbol, as in the kit's own
# examples, so its label stays clear of them.

class Device:
    def __init__(self, symbol, attributes, pins, reason, stack):
        self.symbol = symbol
        self.attributes = attributes
        self.pins = pins
        self.reason = reason
        self.stack = stack
        self.x = 0
        self.y = 0

    def extent(self):
        left = max([20] + [-dx + 7.5 + text_width(net, LABEL_SIZE)
                           for net, dx, dy, side in self.pins if side == "left"])
        right = max([PARAM_WIDTH] + [dx + (BULK_STUB if side == "right" else 0) + 7.5
                                     + text_width(net, LABEL_SIZE)
                                     for net, dx, dy, side in self.pins if side != "left"])
        body = max(left + right, text_width(self.reason, REASON_SIZE))
        return left, body


def mos(kind, name, drain, gate, source, bulk, width, length, fingers, reason, stack):
    model = f"sg13_hv_{kind}"
    area, perimeter = junctions(width, fingers)
    attributes = (f"name={name} l={number(length)}u w={number(width)}u ng={fingers} m=1 "
                  f"model={model} spiceprefix=X "
                  f"as={number(area)}p ad={number(area)}p "
                  f"ps={number(perimeter)}u pd={number(perimeter)}u "
                  f"format=\"{MOS_FORMAT}\"")
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    pins = [(top, 20, -30, "up"), (gate, -20, 0, "left"),
            (bottom, 20, 30, "down"), (bulk, 20, 0, "right")]
    return Device(f"sg13g2_pr/{model}.sym", attributes, pins, reason, stack)


def two_terminal(symbol, attributes, top, bottom, reason, stack):
    pins = [(top, 0, -30, "left"), (bottom, 0, 30, "left")]
    return Device(symbol, attributes, pins, reason, stack)


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, cell, description, ports):
        self.cell = cell
        self.description = description
        self.ports = ports
        self.notes = []
        self.rows = []

    def note(self, body):
        self.notes.append(body)

    def row(self, title):
        self.rows.append((title, []))

    def add(self, device):
        self.rows[-1][1].append(device)

    def nmos(self, name, drain, gate, source, width, length, fingers=1, reason="",
             bulk="vss", stack=False):
        self.add(mos("nmos", name, drain, gate, source, bulk, width, length, fingers,
                     reason, stack))

    def pmos(self, name, drain, gate, source, width, length, fingers=1, reason="",
             bulk="vdd", stack=False):
        self.add(mos("pmos", name, drain, gate, source, bulk, width, length, fingers,
                     reason, stack))

    def inverter(self, prefix, output, data, n_size, p_size, reason):
        """NMOS M{prefix[0]}N{prefix[1:]} and PMOS M{prefix[0]}P{prefix[1:]} as one inverter."""
        self.nmos(f"M{prefix[0]}N{prefix[1:]}", output, data, "vss", *n_size, reason=reason)
        self.pmos(f"M{prefix[0]}P{prefix[1:]}", output, data, "vdd", *p_size, reason=reason)

    def cmim(self, name, plus, minus, width, length, reason, stack=False):
        attributes = (f"name={name} model=cap_cmim w={number(width)}e-6 "
                      f"l={number(length)}e-6 m=1 spiceprefix=X")
        self.add(two_terminal("sg13g2_pr/cap_cmim.sym", attributes, plus, minus, reason, stack))

    def rppd(self, name, plus, minus, width, length, reason, stack=False):
        attributes = (f"name={name} w={number(width)}e-6 l={number(length)}e-6 "
                      f"model=rppd body=vss spiceprefix=X b=0 m=1")
        self.add(two_terminal("sg13g2_pr/rppd.sym", attributes, plus, minus, reason, stack))

    def capa(self, name, net, femto, reason="wire load estimate", ground="vss", stack=False):
        attributes = f"name={name} m=1 value={number(femto)}f device=\"wire load\""
        self.add(two_terminal("devices/capa.sym", attributes, net, ground, reason, stack))

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def place(self, top):
        """Place every device in rows, return the row titles with their y and the sheet bottom."""
        headings = []
        y = top
        for title, devices in self.rows:
            headings.append((title, y))
            base = y + ROW_PITCH
            x = DEVICE_LEFT
            column_left = x
            column_width = 0
            depth = 0
            line_depth = 0
            for device in devices:
                left, body = device.extent()
                if device.stack:
                    depth += 1
                    column_width = max(column_width, body)
                else:
                    if column_width:
                        x = column_left + column_width + COLUMN_GAP
                    if column_width and x + body > SHEET_WIDTH:
                        base += (line_depth + 1) * STACK_PITCH
                        line_depth = 0
                        x = DEVICE_LEFT
                    depth = 0
                    column_left = x
                    column_width = body
                line_depth = max(line_depth, depth)
                device.x = int(round(column_left + left, -1))
                device.y = base + depth * STACK_PITCH
            y = base + (line_depth + 1) * STACK_PITCH - 40
        return headings, y

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def lines(self, generator, source):
        out = list(HEADER)
        banner = f"{self.cell}.sch   {self.description}"
        out.append(text(banner, 0, -400, 0.6))
        out.append(f"L 4 0 -350 {SHEET_WIDTH} -350 {{}}")
        out.append(text(f"Generated by {generator} from the cell description {source}. "
                        "The script is the source, so edit the description and "
                        "regenerate rather than editing this file.", 0, -320, 0.25))
        for index, body in enumerate(self.notes):
            out.append(text(body, 0, -280 + 30 * index, 0.25))

        # ports in subcircuit order
        port_top = -120 + 30 * len(self.notes)
        out.append(text("Ports", 0, port_top, ROW_TITLE))
        for index, (net, direction) in enumerate(self.ports, start=1):
            symbol = PIN_SYMBOLS[direction]
            out.append(f"C {{{symbol}}} 150 {port_top + 20 + 40 * index} 0 0 "
                       f"{{name=p{index} lab={net}}}")

        headings, _ = self.place(port_top)
        for title, y in headings:
            out.append(f"L 4 {DEVICE_LEFT - 40} {y} {SHEET_WIDTH} {y} {{}}")
            out.append(text(title, DEVICE_LEFT - 40, y + 10, ROW_TITLE))

        labels = 0
        for _, devices in self.rows:
            for device in devices:
                x, y = device.x, device.y
                out.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{{device.attributes}}}")
                for net, dx, dy, side in device.pins:
                    labels += 1
                    px, py = x + dx, y + dy
                    if side in ("up", "down"):
                        end = py - STUB if side == "up" else py + STUB
                        out.append(f"N {px} {py} {px} {end} {{lab={net}}}")
                        py = end
                    elif side == "right":
                        out.append(f"N {px} {py} {px + BULK_STUB} {py} {{lab={net}}}")
                        px += BULK_STUB
                    flip = 0 if side == "left" else 1
                    out.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} "
                               f"{{name=l{labels} sig_type=std_logic lab={net}}}")
                left, _ = device.extent()
                out.append(text(device.reason, int(x - left), y + 75, REASON_SIZE))
        return out

    def write(self, folder, generator, source):
        path = os.path.join(folder, f"{self.cell}.sch")
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines(generator, source)) + "\n")
        return path


def text(body, x, y, size):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"
