# -----------------------------------------------------------------------------
# test_views.py  ports of the macro's views against each other
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
CELL  = "makneuron"

VIEWS = {
    "symbol":  ROOT / "xschem" / "makneuron.sym",
    "spice":   ROOT / "spice" / "makneuron.spice",
    "lef":     ROOT / "build" / "lef" / "makneuron.lef",
    "verilog": ROOT / "verilog" / "makneuron.v",
    "model":   ROOT / "model" / "makneuron.sv",
}

DIRECTIONS = {"in": "input", "out": "output", "inout": "inout",
              "input": "input", "output": "output"}


class ViewError(Exception):
    pass


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: missing")
    return path.read_text()


# -----------------------------------------------------------------------------
# readers
# -----------------------------------------------------------------------------

def symbol_ports(path):
    text = text_of(path)
    format_line = re.search(r'^format="([^"]*)"', text, re.M)
    if not re.search(r"^K \{type=subcircuit", text, re.M) or not format_line:
        raise ViewError(f"{path}: no subcircuit format line")
    if format_line.group(1).split()[-1].replace("@symname", Path(path).stem) != CELL:
        raise ViewError(f"{path}: the format line does not instantiate {CELL}")
    ports = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            fields = dict(re.findall(r"(\w+)=(\S+?)[\s}]", line))
            if "name" not in fields or fields.get("dir") not in DIRECTIONS:
                raise ViewError(f"{path}: pin without a name or direction: {line}")
            ports.append((fields["name"], DIRECTIONS[fields["dir"]]))
    if not ports:
        raise ViewError(f"{path}: no pins")
    return ports


def spice_ports(path):
    lines = text_of(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == CELL:
            following = lines[index + 1:]
            while following and following[0].startswith("+"):
                words += following.pop(0)[1:].split()
            return [(word, None) for word in words[2:] if "=" not in word]
    raise ViewError(f"{path}: no .subckt {CELL}")


def verilog_ports(path):
    text = re.sub(r"/\*.*?\*/", " ", text_of(path), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+{CELL}\b\s*(#\s*\()?", text)
    if not header:
        raise ViewError(f"{path}: no module {CELL}")
    position = header.end()

    # skip the parameter list, which may nest parentheses
    if header.group(1):
        depth = 1
        while depth:
            if position == len(text):
                raise ViewError(f"{path}: unclosed parameter list")
            depth += {"(": 1, ")": -1}.get(text[position], 0)
            position += 1
    ports_list = re.match(r"\s*\(([^;]*?)\)\s*;", text[position:], re.S)
    if not ports_list:
        raise ViewError(f"{path}: no port list")

    ports, direction = [], None
    for declaration in ports_list.group(1).split(","):
        words = re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", declaration))
        if words and words[0] in DIRECTIONS:
            direction = DIRECTIONS[words[0]]
        if not words or direction is None:
            raise ViewError(f"{path}: port without a direction: {declaration.strip()}")
        ports.append((words[-1], direction))
    return ports


class Macro:
    def __init__(self):
        self.size = None
        self.origin = (0.0, 0.0)
        self.pins = {}
        self.obs = []

    def box(self):
        left, bottom = -self.origin[0], -self.origin[1]
        return left, bottom, left + self.size[0], bottom + self.size[1]


def read_lef(path):
    macro, pin, shapes, layer = None, None, None, None
    for number, line in enumerate(text_of(path).splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if macro is None:
            if key == "MACRO" and words[1:] == [CELL]:
                macro = Macro()
            continue
        try:
            if key == "END" and words[1:] == [CELL]:
                break
            if key == "SIZE":
                macro.size = (float(words[1]), float(words[3]))
            elif key == "ORIGIN":
                macro.origin = (float(words[1]), float(words[2]))
            elif key == "PIN":
                pin = macro.pins[words[1]] = {"direction": None, "use": None, "shapes": []}
                shapes = pin["shapes"]
            elif key == "OBS":
                pin, shapes = None, macro.obs
            elif key == "DIRECTION" and pin is not None:
                pin["direction"] = words[1].lower()
            elif key == "USE" and pin is not None:
                pin["use"] = words[1].lower()
            elif key == "LAYER":
                layer = words[1]
            elif key == "RECT":
                rect = tuple(float(word) for word in words[1:])
                if len(rect) != 4 or shapes is None:
                    raise ValueError
                shapes.append((layer, rect))
        except (IndexError, ValueError):
            raise ViewError(f"{path}:{number}: unreadable line: {line.strip()}") from None
    if macro is None or macro.size is None:
        raise ViewError(f"{path}: no MACRO {CELL} with a SIZE")
    for name, pin in macro.pins.items():
        if pin["direction"] not in DIRECTIONS or not pin["shapes"]:
            raise ViewError(f"{path}: PIN {name} without a direction or a shape")
    return macro


# -----------------------------------------------------------------------------
# checks
# -----------------------------------------------------------------------------

def compare(view, ports, reference, ordered=True):
    names, wanted = [name for name, _ in ports], [name for name, _ in reference]
    problems = [f"{view} lacks {name}" for name in wanted if name not in names]
    problems += [f"{view} has {name}, which the subcircuit has not" for name in names if name not in wanted]
    if not problems and ordered and names != wanted:
        problems.append(f"{view} has the order {' '.join(names)}, the subcircuit {' '.join(wanted)}")
    return problems


# The model's supplies are real inputs, so only its names and order are
# compared. The LEF may list its pins in any order.
def check_views(paths):
    reference = spice_ports(paths["spice"])
    symbol    = symbol_ports(paths["symbol"])
    verilog   = verilog_ports(paths["verilog"])
    model     = verilog_ports(paths["model"])
    macro     = read_lef(paths["lef"])
    lef       = [(name, pin["direction"]) for name, pin in macro.pins.items()]

    problems = compare("symbol", symbol, reference)
    problems += compare("port-only view", verilog, reference)
    problems += compare("model", model, reference)
    problems += compare("LEF", lef, reference, ordered=False)

    directions = dict(symbol)
    for view, ports in (("port-only view", verilog), ("LEF", lef)):
        for name, direction in ports:
            if name in directions and direction != directions[name]:
                problems.append(f"{view} has {name} as {direction}, the symbol as {directions[name]}")
    if problems:
        raise ViewError("; ".join(problems))
    return [name for name, _ in reference]


def overlap(first, second):
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


# A pin must reach an edge of the macro on its own layer without crossing an
# obstruction or another pin, since -hide obstructs every layer whole.
def buried_pins(macro):
    left, bottom, right, top = macro.box()
    buried = []
    for name, pin in macro.pins.items():
        others = [shape for other, item in macro.pins.items() if other != name for shape in item["shapes"]]
        reached = False
        for layer, (x1, y1, x2, y2) in pin["shapes"]:
            blocks = [rect for shape_layer, rect in macro.obs + others if shape_layer == layer]
            corridors = [(x1, y2, x2, top), (x1, bottom, x2, y1), (left, y1, x1, y2), (x2, y1, right, y2)]
            reached |= any(not any(overlap(corridor, block) for block in blocks) for corridor in corridors)
        if not reached:
            buried.append(name)
    return buried


def covered(area, rects):
    xs = sorted({area[0], area[2]} | {x for rect in rects for x in rect[0::2] if area[0] < x < area[2]})
    ys = sorted({area[1], area[3]} | {y for rect in rects for y in rect[1::2] if area[1] < y < area[3]})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            x, y = (xa + xb) / 2, (ya + yb) / 2
            if not any(rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3] for rect in rects):
                return False
    return True


# -----------------------------------------------------------------------------
# the views as built
# -----------------------------------------------------------------------------

def test_views_agree():
    assert check_views(VIEWS) == ["VDD", "VSS", "IN", "EN", "OUT"]


def test_lef_pins_reach_the_edge():
    assert buried_pins(read_lef(VIEWS["lef"])) == []


def test_lef_pin_uses():
    uses = {name: pin["use"] for name, pin in read_lef(VIEWS["lef"]).pins.items()}
    assert uses == {"VDD": "power", "VSS": "ground", "IN": "analog", "EN": "signal", "OUT": "analog"}


# lef.tcl draws the metal5 obstruction over Cc's box, so it marks Cc here.
def test_lef_obstructs_cc_on_metal3_to_metal5():
    macro = read_lef(VIEWS["lef"])
    cc = [rect for layer, rect in macro.obs if layer == "met5"]
    assert len(cc) == 1
    for layer in ("met3", "met4"):
        assert covered(cc[0], [rect for shape_layer, rect in macro.obs if shape_layer == layer]), layer


# -----------------------------------------------------------------------------
# cases
# -----------------------------------------------------------------------------

def test_lef_in_another_order_passes():
    macro = read_lef(CASES / "reordered.lef")
    assert list(macro.pins) == ["OUT", "EN", "IN", "VSS", "VDD"]
    assert check_views(VIEWS | {"lef": CASES / "reordered.lef"})
    assert buried_pins(macro) == []


@pytest.mark.parametrize("view, case, message", [
    ("verilog", "swapped.v",      "port-only view has the order VDD VSS EN IN OUT"),
    ("symbol",  "missing_pin/makneuron.sym", "symbol lacks EN"),
    ("lef",     "direction.lef",  "LEF has EN as output, the symbol as input"),
    ("spice",   "other.spice",    "no .subckt makneuron"),
    ("model",   "headless.sv",    "no module makneuron"),
    ("lef",     "unread.lef",     "unreadable line"),
    ("lef",     "nothere.lef",    "missing"),
])
def test_bad_view_fails(view, case, message):
    with pytest.raises(ViewError, match=re.escape(message)):
        check_views(VIEWS | {"lef": CASES / "reordered.lef", view: CASES / case})


def test_buried_pin_is_caught():
    assert buried_pins(read_lef(CASES / "buried.lef")) == ["IN"]


def test_coverage_with_known_answers():
    halves = [(0, 0, 5, 10), (5, 0, 10, 10)]
    assert covered((1, 1, 9, 9), halves)
    assert not covered((1, 1, 9, 9), [(0, 0, 4.9, 10), (5, 0, 10, 10)])
    assert not covered((1, 1, 9, 9), [(0, 0, 10, 8.5)])
