#!/usr/bin/env python3
"""BHARS controller SPICE writer."""

import json
import os
import re
import sys

PORTS = (
    ["clk", "rst_n", "en", "we", "speed"]
    + [f"addr{i}" for i in range(6)]
    + [f"din{i}" for i in range(4)]
    + ["rwl", "rwwl"]
    + [f"row{i}" for i in range(4)]
    + ["col0", "col1", "wl_en", "wwl_en", "pre_n", "rd", "speed_q"]
    + [f"din_q{i}" for i in range(4)]
    + [f"din_qn{i}" for i in range(4)]
    + ["vdd", "vss"]
)
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
CELL_PREFIX = "sky130_fd_sc_hd__"
EXCLUDED = re.compile(r"lpflow|probe|^\$")


def fail(message):
    print(f"ctrl_spice: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_subcircuits(path):
    """Return the pin order of every .subckt in a kit SPICE file."""
    pins = {}
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def spice_name(name):
    name = name.lstrip("\\").split(".")[-1]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """Name every bit: ports as bus0, bus1, ..., then public nets, then n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{port}{index}" if len(bits) > 1 else port
    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names and not info.get("hide_name"):
                base = spice_name(net)
                names[bit] = f"{base}{index}" if len(bits) > 1 else base
    taken = set(names.values())
    if len(taken) != len(names):
        fail("two nets share one SPICE name")
    return names


def main():
    netlist_json = sys.argv[1] if len(sys.argv) > 1 else "build/bhars_ctrl_routed.json"
    output = sys.argv[2] if len(sys.argv) > 2 else "build/bhars_ctrl.spice"
    source = sys.argv[3] if len(sys.argv) > 3 else "stock flow, scripts/flow.sh"
    kit_spice = os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    )

    # Read the mapped netlist and the kit cells
    print(f"ctrl_spice: reading {netlist_json}")
    with open(netlist_json) as handle:
        design = json.load(handle)
    module = design["modules"].get("bhars_ctrl")
    if module is None:
        fail("no module bhars_ctrl in the netlist")
    print(f"ctrl_spice: reading {kit_spice}")
    subcircuits = read_subcircuits(kit_spice)

    # Check the ports against the fixed interface
    # The routed netlist lists its ports in another order, so only the set is
    # compared and the subcircuit takes the fixed order.
    names = net_names(module)
    ports = []
    for port, info in module["ports"].items():
        ports += [names[bit] for bit in info["bits"]]
    if sorted(ports + ["vdd", "vss"]) != sorted(PORTS):
        fail("ports differ from the fixed interface: " + " ".join(ports))

    # Write one instance per kit cell
    instances = []
    counts = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or EXCLUDED.search(kind[len(CELL_PREFIX):]):
            fail(f"cell {cell_name} of type {kind} is unmapped or not allowed")
        if kind not in subcircuits:
            fail(f"cell type {kind} has no SPICE subcircuit in the kit")
        nodes = []
        for pin in subcircuits[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            # An output left open (a clock tree's dummy load) gets a net of its own
            library_cell = design["modules"].get(kind, {}).get("ports", {})
            if not bits and library_cell.get(pin, {}).get("direction") == "output":
                nodes.append(f"open_{spice_name(cell_name)}_{pin}")
                continue
            if not bits or len(bits) != 1:
                fail(f"pin {pin} of {cell_name} ({kind}) is unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    fail(f"pin {pin} of {cell_name} ({kind}) is tied to {bit}")
                nodes.append(CONSTANTS[bit])
            else:
                nodes.append(names[bit])
        extra = set(cell["connections"]) - set(subcircuits[kind])
        if extra:
            fail(f"{cell_name} ({kind}) has pins missing from the kit subcircuit: {sorted(extra)}")
        instances.append(f"x{spice_name(cell_name)} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    # Check that every output port is driven
    driven = set()
    for cell in module["cells"].values():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                driven.update(cell["connections"][pin])
    for port, info in module["ports"].items():
        if info["direction"] == "output":
            for bit in info["bits"]:
                if bit not in driven:
                    fail(f"output {names.get(bit, bit)} is not driven by a cell")

    # Write the subcircuit
    lines = [
        "* BHARS controller netlist",
        f"* Generated by scripts/ctrl_spice.py from {netlist_json} ({source}).",
        "* Do not edit. Run make ctrl or make ctrl-routed to rebuild.",
        "",
    ]
    port_line = ".subckt bhars_ctrl"
    for port in PORTS:
        if len(port_line) + len(port) > 78:
            lines.append(port_line)
            port_line = "+"
        port_line += " " + port
    lines.append(port_line)
    lines += instances
    lines.append(".ends bhars_ctrl")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    total = sum(counts.values())
    summary = ", ".join(f"{counts[kind]} {kind[len(CELL_PREFIX):]}" for kind in sorted(counts))
    print(f"ctrl_spice: wrote {output} with {total} cells ({summary})")


if __name__ == "__main__":
    main()
