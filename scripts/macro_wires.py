#!/usr/bin/env python3
"""BHARS macro wire loads"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

NETLIST = ROOT / "spice" / "bhars_macro.spice"
WIRED = ROOT / "spice" / "bhars_macro_wired.spice"
LENGTHS = ROOT / "build" / "gds" / "bhars_macro_wires.json"
LAYERS = ("met1", "met2", "met3", "met4")
SUPPLIES = ("vdd", "vss")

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
        raise SystemExit(f"macro_wires: {path} is missing; run make layout")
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

    # the supplies' straps load the ideal source only, so they get no capacitor
    for net in SUPPLIES:
        if wires.pop(net, None):
            print(f"macro_wires: {net} is a supply, no capacitor")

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
    parser.add_argument("--lengths", type=Path, default=LENGTHS)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=WIRED)
    arguments = parser.parse_args(argv)
    write_wired(arguments.lengths, arguments.netlist, arguments.out)


if __name__ == "__main__":
    main()
