#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw.py  types out the leaf schematics and symbols
# -----------------------------------------------------------------------------

import argparse
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
VERSION = "v {xschem version=3.4.7 file_version=1.2"
NOTICE = "Typed out by draw.py. Edit draw.py, not this {}."

PITCH_X = 560
PITCH_Y = 220
LOAD_PITCH = 280
ORIGIN_X = 400
ORIGIN_Y = -700
REASON_WIDTH = 34

# =============================================================================
# Blocks
# =============================================================================

# Ports are listed in .subckt order. Devices are listed in netlist order and
# placed by column and row. Nodes follow the kit symbol's pin order.
BLOCKS = {
    "bias": (
        "Self-biased reference with start-up and enable",
        "VDD:B VSS:B EN:I VBN:O VGT:O ENB:O ENI:O NR:B VO:O",
        {
            "Enable inverters": [
                # name   kit              nodes              W     L     nf    col row reason
                ("I1P", "pfet_01v8",     "ENB EN VDD VDD",  1,    0.15, 1,    0,  0,  "Minimum L, drives gates only"),
                ("I1N", "nfet_01v8",     "ENB EN VSS VSS",  0.5,  0.15, 1,    0,  1,  "Minimum L, drives gates only"),
                ("I2P", "pfet_01v8",     "ENI ENB VDD VDD", 1,    0.15, 1,    1,  0,  "Minimum L, drives gates only"),
                ("I2N", "nfet_01v8",     "ENI ENB VSS VSS", 0.5,  0.15, 1,    1,  1,  "Minimum L, drives gates only"),
            ],
            "Reference": [
                ("MP1", "pfet_01v8",     "VBN VBP VDD VDD", 16,   8,    4,    0,  2,  "1:1 mirror. 128 um2 each holds the replica current to a sigma near 3 %"),
                ("MP2", "pfet_01v8",     "VBP VBP VDD VDD", 16,   8,    4,    1,  2,  "Matched to MP1"),
                ("MN1", "nfet_01v8",     "VBN VBN VSS VSS", 8,    2,    2,    0,  3,  "Unit diode in weak inversion. VBN sets the follower tail and sink"),
                ("MN2", "nfet_01v8",     "VBP VBN NR VSS",  64,   2,    16,   1,  3,  "Eight times MN1, so NR sits near UT ln 8 above VSS"),
            ],
            "Power-down": [
                ("PD1", "pfet_01v8",     "VBP ENI VDD VDD", 1,    0.5,  1,    2,  2,  "Parks VBP at VDD when off"),
                ("PD2", "nfet_01v8",     "VBN ENB VSS VSS", 1,    0.5,  1,    2,  3,  "Parks VBN at VSS when off"),
            ],
            "Replica feed and standing current": [
                ("MPR", "pfet_01v8",     "VGT VBP VDD VDD", 16,   8,    4,    3,  2,  "Sized as MP1 and MP2, 1:1 copy into the replica"),
                ("MPS", "pfet_01v8",     "VO VBP VDD VDD",  6,    8,    2,    4,  2,  "About 0.55 uA into VO keeps M3 out of its steepest region and VO defined at zero input"),
                ("PDG", "nfet_01v8",     "VGT ENB VSS VSS", 0.42, 0.5,  1,    3,  3,  "Pulls VGT low when off"),
            ],
            "Start-up": [
                ("SU1", "pfet_01v8",     "NA ENB VDD VDD",  0.5,  20,   1,    0,  5,  "L=20 pair pulls NS up near 0.2 uA. W=0.5 because W=0.42 at L=20 has no ss model"),
                ("SU2", "pfet_01v8",     "NS ENB NA VDD",   0.5,  20,   1,    0,  6,  "L=20 pair pulls NS up near 0.2 uA. W=0.5 because W=0.42 at L=20 has no ss model"),
                ("SUS", "nfet_01v8",     "NS VBN VSS VSS",  4,    0.5,  1,    1,  6,  "Live VBN pulls NS low and ends the kick"),
                ("SUK", "nfet_01v8",     "VBP NS VSS VSS",  0.42, 1,    1,    2,  6,  "Pulls VBP low while NS is high"),
                ("SUO", "nfet_01v8",     "NS ENB VSS VSS",  0.42, 0.5,  1,    3,  6,  "Holds NS low when off"),
            ],
        },
        [("C1", "EN", "5f"), ("C2", "VBN", "20f"), ("C3", "VGT", "10f"), ("C4", "ENB", "20f"), ("C5", "ENI", "20f")],
    ),
    "input_mirror": (
        "Switched 1:1 input current mirror",
        "VDD:B VSS:B IN:I VO:O ENI:I",
        {
            "PMOS turnaround": [
                ("M5",  "pfet_01v8",     "NP NP VDD VDD",   8,    2,    2,    1,  0,  "1:1 with M6, L=2 for copy accuracy"),
                ("M6",  "pfet_01v8",     "VO NP VDD VDD",   8,    2,    2,    2,  0,  "1:1 with M5, L=2 for copy accuracy"),
                ("PK",  "pfet_01v8",     "NP ENI VDD VDD",  1,    0.5,  1,    3,  0,  "Parks NP at VDD while ENI is low"),
            ],
            "Enable switch": [
                ("SW",  "nfet_01v8",     "NP ENI ND VSS",   2,    0.5,  1,    1,  1,  "Opens with ENI low, so a running synapse array draws nothing from VDD"),
            ],
            "NMOS input pair": [
                ("M1",  "nfet_01v8",     "IN IN VSS VSS",   4,    2,    2,    0,  2,  "L=2 keeps copy error from VO swing under 1%. Stays a diode when off to keep IN defined"),
                ("M2",  "nfet_01v8",     "ND IN VSS VSS",   4,    2,    2,    1,  2,  "1:1 with M1, L=2"),
            ],
        },
        [("C1", "IN", "10f"), ("C2", "VO", "10f"), ("C3", "ENI", "10f")],
    ),
    "triode_resistor": (
        "Diode over triode load with its unit-device reference",
        "VO:B VGT:B NR:B VSS:B",
        {
            "Load stack": [
                ("M3",  "nfet_01v8",     "VO VO NX VSS",    1,    6,    1,    0,  0,  "Saturated diode. Its Vgs compression (with body effect) offsets the triode expansion of M4 and sets the VO level"),
                ("M4",  "nfet_01v8",     "NX VGT VSS VSS",  1.5,  20,   3,    0,  1,  "Triode, three 0.5/20 units against one in MR, so I/Isat4 near 0.61 at 2 uA (tt)"),
            ],
            "Reference units": [
                ("MR",  "nfet_01v8",     "VGT VGT VSS VSS", 0.5,  20,   1,    1,  0,  "Replica diode, one unit. Sets VGT at Vt plus about 0.7 V"),
                ("MRT", "nfet_01v8",     "NR VGT VSS VSS",  2.5,  20,   5,    1,  1,  "Five units in triode as the reference resistor, so the replica current scales with the unit's own specific current"),
            ],
        },
        [("C1", "VO", "5f"), ("C2", "VGT", "5f")],
    ),
    "follower_pair": (
        "Input pair and mirror load of the first stage",
        "VDD:B VSS:B INP:I INN:I G1:O VBN:I",
        {
            "Mirror load": [
                ("LA",  "pfet_01v8_lvt", "ND ND VDD VDD",   10,   4,    2,    0,  0,  "LVT for input range. W*L=40 because LVT PMOS matches 2x worse"),
                ("LB",  "pfet_01v8_lvt", "G1 ND VDD VDD",   10,   4,    2,    1,  0,  "Matched to LA"),
            ],
            "Input pair": [
                ("MA",  "nfet_01v8_lvt", "ND INN NT VSS",   10,   1,    2,    0,  1,  "Weak inversion, W*L=10 for offset. INN on the diode side"),
                ("MB",  "nfet_01v8_lvt", "G1 INP NT VSS",   10,   1,    2,    1,  1,  "Matched to MA"),
            ],
            "Tail": [
                ("T",   "nfet_01v8",     "NT VBN VSS VSS",  32,   2,    8,    0,  2,  "4x bias unit (about 4 uA), weak inversion for low Vdsat"),
            ],
        },
        [("CW_INP", "INP", "10f"), ("CW_INN", "INN", "10f"), ("CW_G1", "G1", "10f")],
    ),
    "output_pair": (
        "Class-A output stage with Miller compensation",
        "VDD:B VSS:B G1:I OUT:O VBN:I ENI:I ENB:I",
        {
            "Output stage": [
                ("SW",  "pfet_01v8",     "NS ENB VDD VDD",  20,   0.5,  4,    0,  0,  "Standard Vt with L=0.5, to keep the LVT M10 from leaking when off"),
                ("M10", "pfet_01v8_lvt", "OUT G1 NS VDD",   100,  1,    10,   0,  1,  "LVT for swing, wide for gm at the lowest load current"),
                ("M20", "nfet_01v8",     "OUT VBN VSS VSS", 80,   2,    20,   0,  2,  "Class-A sink. 10x bias unit (about 10 uA) keeps M10 above 16 uA"),
            ],
            "Power-down": [
                ("PU",  "pfet_01v8",     "G1 ENI VDD VDD",  1,    0.5,  1,    0,  3,  "Pulls G1 to VDD when off"),
                ("CL",  "nfet_01v8",     "OUT ENB VSS VSS", 1,    0.5,  1,    0,  4,  "Clamps OUT to VSS when off"),
            ],
            "Compensation": [
                ("CC",  "cap_mim_m3_1",  "G1 NZ",           27,   27,   None, 1,  0,  "Miller cap, about 1.5 pF"),
                ("RZ",  "res_high_po",   "NZ OUT VSS",      0.35, 10,   None, 1,  1,  "About 10 kOhm, LHP zero on the output pole"),
            ],
        },
        [("CW_G1", "G1", "10f"), ("CW_OUT", "OUT", "20f")],
    ),
}

# =============================================================================
# Kit symbols
# =============================================================================

# Rotation, then one stub per pin in netlist order (pin, stub end). The
# resistor is turned over so that its first pin (M) sits on top.
PINS = {
    "nfet": (0, [(20, -30, 20, -50), (-20, 0, -40, 0), (20, 30, 20, 50), (20, 0, 100, 0)]),
    "pfet": (0, [(20, 30, 20, 50), (-20, 0, -40, 0), (20, -30, 20, -50), (20, 0, 100, 0)]),
    "res":  (2, [(0, -30, 0, -50), (0, 30, 0, 50), (20, 0, 100, 0)]),
    "cap":  (0, [(0, -30, 0, -50), (0, 30, 0, 50)]),
    "capa": (0, [(0, -30, 0, -50), (0, 30, 0, 50)]),
}

FET = ("name={name}\nW={W}\nL={L}\nnf={nf}\nmult=1\n"
       "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
       "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
       "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
       "sa=0 sb=0 sd=0\nmodel={kit}\nspiceprefix=X")
ATTRIBUTES = {
    "nfet": FET,
    "pfet": FET,
    "res":  "name={name}\nW={W}\nL={L}\nmodel={kit}\nspiceprefix=X\nmult=1",
    "cap":  "name={name}\nW={W}\nL={L}\nMF=1\nmodel={kit}\nspiceprefix=X",
    "capa": "name={name}\nm=1\nvalue={value}",
}

DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def ports(pininfo):
    return [(net, DIRECTIONS[kind]) for net, kind in (pin.split(":") for pin in pininfo.split())]


# =============================================================================
# Schematic
# =============================================================================

class Sheet:
    def __init__(self):
        self.items = []
        self.labels = 0

    def text(self, body, x, y, size, layer=None):
        attributes = "" if layer is None else f"layer={layer}"
        self.items.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{attributes}}}")

    def rule(self, x, y, width):
        self.items.append(f"L 4 {x} {y} {x + width} {y} {{}}")

    def title(self, body, x, y, width):
        self.text(body, x, y, 0.4, 11)
        self.rule(x, y + 30, width)

    def place(self, kit, x, y, nodes, **values):
        kind = kit.split("_")[0]
        rotation, stubs = PINS[kind]
        library = "devices" if kind == "capa" else "sky130_fd_pr"
        attributes = ATTRIBUTES[kind].format(kit=kit, **values)
        self.items.append(f"C {{{library}/{kit}.sym}} {x} {y} {rotation} 0 {{{attributes}}}")
        for (pin_x, pin_y, end_x, end_y), net in zip(stubs, nodes.split(), strict=True):
            self.labels += 1
            self.items.append(f"N {x + pin_x} {y + pin_y} {x + end_x} {y + end_y} {{lab={net}}}")
            self.items.append(f"C {{devices/lab_pin.sym}} {x + end_x} {y + end_y} 0 {int(end_x > pin_x)} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")


def schematic(block, description, pininfo, sections, loads):
    sheet = Sheet()
    placed = [device for devices in sections.values() for device in devices]
    span = ORIGIN_X + PITCH_X * max(device[6] for device in placed) + 410
    last_row = max(device[7] for device in placed)

    # banner and ports
    sheet.rule(0, -1000, span)
    sheet.text(f"{block}.sch", 10, -990, 0.5)
    sheet.text(description, 10, -955, 0.35)
    sheet.text(NOTICE.format("drawing"), 10, -925, 0.3)
    sheet.rule(0, -885, span)
    for index, (net, direction) in enumerate(ports(pininfo)):
        sheet.items.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} 100 {ORIGIN_Y - 80 + 30 * index} 0 0 "
                           f"{{name=p{index + 1} lab={net}}}")

    # devices by section
    for title, devices in sections.items():
        columns = [device[6] for device in devices]
        rows = [device[7] for device in devices]
        sheet.title(title, ORIGIN_X - 100 + PITCH_X * min(columns), ORIGIN_Y - 125 + PITCH_Y * min(rows),
                    PITCH_X * (max(columns) - min(columns) + 1) - 60)
        for name, kit, nodes, width, length, fingers, column, row, reason in devices:
            x = ORIGIN_X + PITCH_X * column
            y = ORIGIN_Y + PITCH_Y * row
            sheet.place(kit, x, y, nodes, name=name, W=f"{width:g}", L=f"{length:g}", nf=fingers)
            sheet.text(textwrap.fill(reason, REASON_WIDTH), x + 190, y - 30, 0.25)

    # wire loads
    y = ORIGIN_Y + PITCH_Y * (last_row + 1)
    sheet.title("Estimated wire loads", ORIGIN_X - 100, y - 125, LOAD_PITCH * len(loads) - 60)
    for index, (name, net, value) in enumerate(loads):
        x = ORIGIN_X + LOAD_PITCH * index
        sheet.place("capa", x, y, f"{net} VSS", name=name, value=value)

    return "\n".join([VERSION, "}", "G {}", "K {}", "V {}", "S {}", "E {}"] + sheet.items) + "\n"


# =============================================================================
# Symbol
# =============================================================================

# Pin boxes are written in port order because xschem takes the .subckt port
# order from the symbol. Outputs sit on the right, every other port on the left.
def symbol(block, description, pininfo):
    pins = ports(pininfo)
    half = 10 * len(pins) + 10
    corners = [(-80, -half), (80, -half), (80, half), (-80, half)]
    body = [f"L 4 {x1} {y1} {x2} {y2} {{}}" for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1])]
    for index, (net, direction) in enumerate(pins):
        y = 20 * index - half + 20
        side = 1 if direction == "out" else -1
        body += [f"B 5 {100 * side - 2.5} {y - 2.5} {100 * side + 2.5} {y + 2.5} {{name={net} dir={direction}}}",
                 f"L 4 {100 * side} {y} {80 * side} {y} {{}}",
                 f"T {{{net}}} {75 * side} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}"]
    body += [f"T {{@symname}} -80 {-half - 30} 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -80 {half + 5} 0 0 0.2 0.2 {{}}"]
    rule = "* " + "-" * 77
    head = [VERSION, rule, f"* {block}.sym  {description}", "* " + NOTICE.format("file"), rule, "}",
            "G {}", "K {type=subcircuit", "format=\"@name @pinlist @symname\"", "template=\"name=x1\"", "}",
            "V {}", "S {}", "E {}"]
    return "\n".join(head + body) + "\n"


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="Type out the leaf schematics and symbols.")
    parser.add_argument("--check", action="store_true", help="exit 1 if a committed file differs")
    arguments = parser.parse_args()

    files = {}
    for block, (description, pininfo, sections, loads) in BLOCKS.items():
        files[HERE / f"{block}.sch"] = schematic(block, description, pininfo, sections, loads)
        files[HERE / f"{block}.sym"] = symbol(block, description, pininfo)

    if arguments.check:
        stale = [path.name for path, text in files.items()
                 if not path.exists() or path.read_text() != text]
        for name in stale:
            print(f"{name} is out of date, run draw.py")
        return 1 if stale else 0

    for path, text in files.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
