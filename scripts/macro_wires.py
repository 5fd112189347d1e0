#!/usr/bin/env python3
"""BHARS macro wire loads"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

NETLIST = ROOT / "spice" / "bhars_macro.spice"
WIRED = ROOT / "spice" / "bhars_macro_wired.spice"
LENGTHS = ROOT / "build" / "gds" / "bhars_macro_wires.json"
GDS = ROOT / "build" / "gds"
CONTROLLER_GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "bhars_ctrl" / "base" / "6_final.gds"
LAYERS = ("met1", "met2", "met3", "met4")
SUPPLIES = ("vdd", "vss")

# Estimated floorplan beside the array: the column decoder and the delay chain
# stacked below the row decoder, their right edges facing the array's left pins,
# and the controller to their left with its bottom on the delay chain's.
GAP = 0.5
STRAP_LAYERS = {"horizontal": "met3", "vertical": "met4"}

# Straps between the leaves: driver first, then every load
STRAPS = {
    **{f"row{i}": [("ctrl", f"row[{i}]"), ("row", f"row{i}")] for i in range(4)},
    **{f"col{i}": [("ctrl", f"col[{i}]"), ("column", f"col{i}")] for i in range(2)},
    "wl_en": [("ctrl", "wl_en"), ("row", "wl_en"), ("column", "wl_en")],
    "wwl_en": [("ctrl", "wwl_en"), ("column", "wwl_en")],
    "pre_n": [("ctrl", "pre_n"), ("array", "pre_n")],
    "rd": [("ctrl", "rd"), ("delay", "rd")],
    "speed_q": [("ctrl", "speed_q"), ("delay", "speed")],
    **{f"din_q{b}": [("ctrl", f"din_q[{b}]"), ("array", f"din_q{b}")] for b in range(4)},
    **{f"din_qn{b}": [("ctrl", f"din_qn[{b}]"), ("array", f"din_qn{b}")] for b in range(4)},
    "rwl": [("row", "rwl"), ("delay", "rwl"), ("ctrl", "rwl")],
    "rwwl": [("column", "rwwl"), ("ctrl", "rwwl")],
    **{f"wwl{w}": [("column", f"wwl{w}"), ("array", f"wwl{w}")] for w in range(4)},
    **{f"col_n{w}": [("column", f"col_n{w}"), ("array", f"col_n{w}")] for w in range(4)},
    "sae": [("delay", "sae"), ("array", "sae")],
}


# Kit data

def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("macro_wires: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not path.is_file():
        raise SystemExit(f"macro_wires: {path} is missing")
    return path


def section(text, name):
    match = re.search(rf"^{name}\s*$(.*?)^end\s*$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit(f"macro_wires: the technology file has no {name} section")
    return match.group(1)


def line_capacitance(path):
    """Return fF per um of a minimum-width line of each metal over the substrate.

    The figures are Magic's nominal extraction: the area capacitance times the
    minimum width plus the fringe capacitance of both edges.
    """
    text = path.read_text()
    widths = {}
    for match in re.finditer(r"^\s*width\s+\S+\s+(\d+)\s+\"Metal(\d) width < %d", section(text, "drc"), re.MULTILINE):
        widths.setdefault(f"met{match.group(2)}", int(match.group(1)) / 1000)

    # read the nominal variant only, where Magic's variants list holds ()
    area, fringe = {}, {}
    nominal = True
    for line in section(text, "extract").splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            spec = "".join(words[1:])
            nominal = spec == "*" or "()" in spec.split(",")
            continue
        if nominal and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            match = re.fullmatch(r"allm(\d)", words[1])
            if match:
                table = area if words[0] == "defaultareacap" else fringe
                table.setdefault(f"met{match.group(1)}", float(words[3]))

    figures = {}
    for layer in LAYERS:
        if layer not in widths or layer not in area or layer not in fringe:
            raise SystemExit(f"macro_wires: {path} gives no width, area or fringe capacitance for {layer}")
        if not 0.1 <= widths[layer] <= 1.0:
            raise SystemExit(f"macro_wires: {layer} minimum width {widths[layer]} um is out of range")
        figures[layer] = {"width": widths[layer], "area": area[layer], "fringe": fringe[layer],
                          "ff_per_um": (area[layer] * widths[layer] + 2 * fringe[layer]) / 1000}
    return figures


# Lengths

def pins(path, cell_name=None):
    """Return the first label of each text in the top cell of path."""
    if not path.is_file():
        raise SystemExit(f"macro_wires: {path} is missing; run make ctrl layout")
    tops = gdstk.read_gds(path).top_level()
    top = next((cell for cell in tops if cell_name in (None, cell.name)), None)
    if top is None:
        raise SystemExit(f"macro_wires: {path} has no top cell {cell_name}")
    found = {}
    for label in top.labels:
        found.setdefault(label.text, tuple(label.origin))
    return top.bounding_box(), found


def floorplan():
    """Place the leaves by the estimated floorplan; return each one's pins in macro coordinates."""
    blocks = {
        "array": pins(GDS / "bhars_array.gds"),
        "row": pins(GDS / "bhars_row_decoder.gds"),
        "column": pins(GDS / "bhars_column_decoder.gds"),
        "delay": pins(GDS / "bhars_delay.gds"),
        "ctrl": pins(CONTROLLER_GDS, "bhars_ctrl"),
    }
    box = {name: block[0] for name, block in blocks.items()}

    # row decoder and array share the macro's coordinates
    origin = {"array": (0.0, 0.0), "row": (0.0, 0.0)}

    # column decoder under the row decoder, its right edge facing the array's pins
    right = box["array"][0][0] - GAP
    top = box["row"][0][1] - GAP
    origin["column"] = (right - box["column"][1][0], top - box["column"][1][1])
    top = origin["column"][1] + box["column"][0][1] - GAP
    origin["delay"] = (right - box["delay"][1][0], top - box["delay"][1][1])

    # controller to the left of all three
    left = min(origin[name][0] + box[name][0][0] for name in ("row", "column", "delay")) - GAP
    bottom = origin["delay"][1] + box["delay"][0][1]
    origin["ctrl"] = (left - box["ctrl"][1][0], bottom - box["ctrl"][0][1])

    placed = {}
    for name, (_, labels) in blocks.items():
        x0, y0 = origin[name]
        placed[name] = {text: (x + x0, y + y0) for text, (x, y) in labels.items()}
    return origin, placed


def strap_lengths(placed):
    """Return each strap's horizontal and vertical length, a star from its driver to each load."""
    lengths = {}
    for net, ends in STRAPS.items():
        try:
            points = [placed[block][pin] for block, pin in ends]
        except KeyError as error:
            raise SystemExit(f"macro_wires: strap {net} reaches a pin that is not drawn: {error}")
        (x0, y0), loads = points[0], points[1:]
        lengths[net] = {
            STRAP_LAYERS["horizontal"]: round(sum(abs(x - x0) for x, _ in loads), 3),
            STRAP_LAYERS["vertical"]: round(sum(abs(y - y0) for _, y in loads), 3),
        }
    return lengths


def array_lengths():
    """Draw the array in memory and return the lengths that its wire helpers record."""
    from layout.array import WIRES, draw_array
    from layout.cell import draw_cell
    from layout.column import draw_column
    from layout.core import draw_core
    from layout.sense import draw_sense

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    body = draw_cell(lib, "bhars_bitcell")
    sense, sense_pins = draw_sense(lib)
    core = draw_core(lib, body, sense, sense_pins)
    column = draw_column(lib, body)
    draw_array(lib, core, column, sense, sense_pins)
    return {net: dict(layers) for net, layers in WIRES.items() if net not in SUPPLIES}


def estimate(path):
    """Write the wire file from the array's own wires and straps of the estimated floorplan."""
    drawn = array_lengths()
    origin, placed = floorplan()
    for name, (x, y) in origin.items():
        print(f"macro_wires: {name} placed at ({x:.2f}, {y:.2f}) um")
    straps = strap_lengths(placed)

    # add the straps to the array's wires
    wires = {}
    for net in sorted(set(drawn) | set(straps), key=net_order):
        total = {}
        for part in (drawn.get(net, {}), straps.get(net, {})):
            for layer, length in part.items():
                total[layer] = round(total.get(layer, 0.0) + length, 3)
        wires[net] = {layer: length for layer, length in sorted(total.items()) if length > 0}
        print(f"macro_wires: {net}: array {format_lengths(drawn.get(net, {}))}; "
              f"strap {format_lengths(straps.get(net, {}))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"wires": wires}, indent=2) + "\n")
    print(f"macro_wires: wrote {path}")


# Netlist

def net_order(net):
    match = re.fullmatch(r"(\D+?)(\d*)", net)
    return match.group(1), int(match.group(2) or -1)


def format_lengths(layers):
    return ", ".join(f"{layer} {length:.2f} um" for layer, length in sorted(layers.items())) or "none"


def subcircuit_nets(lines):
    """Return every net of the bhars_macro subcircuit: its ports and each instance's nodes."""
    nets, inside = set(), False
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            nets.update(words[2:])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nets.update(words[1:-1])
    return nets


def read_lengths(path):
    if not path.is_file():
        raise SystemExit(f"macro_wires: {path} is missing; run make wires")
    try:
        wires = json.loads(path.read_text())["wires"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"macro_wires: {path} holds no wire table: {error}")
    for net, layers in wires.items():
        if not isinstance(layers, dict) or not layers:
            raise SystemExit(f"macro_wires: {path}: {net} gives no lengths")
        for layer, length in layers.items():
            if layer not in LAYERS or not isinstance(length, (int, float)) or length < 0:
                raise SystemExit(f"macro_wires: {path}: {net} has {layer} of {length!r}")
    return wires


def write_wired(lengths_path, netlist_path, wired_path):
    figures = line_capacitance(tech_file())
    for layer in LAYERS:
        print(f"macro_wires: {layer}: {figures[layer]['ff_per_um']:.4f} fF/um at {figures[layer]['width']} um wide")
    wires = read_lengths(lengths_path)
    lines = netlist_path.read_text().splitlines()
    nets = subcircuit_nets(lines)
    for net in wires:
        if net not in nets:
            raise SystemExit(f"macro_wires: {net} is not a net of {netlist_path.name}")
        if net in SUPPLIES:
            raise SystemExit(f"macro_wires: {net} is a supply")

    # one capacitor to vss for each net
    loads = ["", "* wire between the leaves, each layer at its minimum-width line over the substrate"]
    total, count = 0.0, 0
    for net in sorted(wires, key=net_order):
        terms = [(layer, length, figures[layer]["ff_per_um"]) for layer, length in sorted(wires[net].items())]
        farads = sum(length * per_um for _, length, per_um in terms)
        if farads <= 0:
            continue
        total += farads
        count += 1
        loads.append("* " + ", ".join(f"{layer} {length:.2f} um x {per_um:.4f} fF/um" for layer, length, per_um in terms))
        loads.append(f"cwire_{net} {net} vss {farads:.3f}f")
        print(f"macro_wires: {net}: {format_lengths(wires[net])}, {farads:.3f} fF")

    # put the loads before the subcircuit's end
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise SystemExit(f"macro_wires: {netlist_path.name} must end one subcircuit, not {len(ends)}")
    per_um = ", ".join(f"{layer} {figures[layer]['ff_per_um']:.4f}" for layer in LAYERS)
    header = [
        "* BHARS macro with its wire loads",
        "* Generated by scripts/macro_wires.py from spice/bhars_macro.spice and",
        "* build/gds/bhars_macro_wires.json; do not edit. Remake it with make wires.",
        "* Line capacitance in fF/um from Magic's nominal extraction in sky130A.tech",
        f"* (area times minimum width plus both fringes): {per_um}.",
    ]
    body = lines[:ends[0]]
    while body and not body[-1].strip():
        body.pop()
    text = header + body + loads + lines[ends[0]:]
    wired_path.write_text("\n".join(text) + "\n")
    print(f"macro_wires: {count} nets, {total:.1f} fF in all, wrote {wired_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the macro netlist with its wire loads")
    parser.add_argument("--estimate", action="store_true",
                        help="first write the wire file from the array's wires and an estimated floorplan's straps")
    parser.add_argument("--lengths", type=Path, default=LENGTHS)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=WIRED)
    arguments = parser.parse_args(argv)
    if arguments.estimate:
        estimate(arguments.lengths)
    write_wired(arguments.lengths, arguments.netlist, arguments.out)


if __name__ == "__main__":
    main()
