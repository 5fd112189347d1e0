# BHARS core layout

import gdstk

from layout.cell import VDD_X, VSS_X
from layout.column import (MUX_OUTPUTS, OUTPUT_LEVELS, draw_precharge_mux, draw_rows, draw_write_driver, drop,
                           label_periphery)
from layout.devices import port, rect, snap, via1


def sense_origin(sense, pins):
    """Return where the sense amplifier sits, its left pins just left of the column's vss line."""
    (left, bottom), (right, top) = sense.bounding_box()
    middle = (left + right) / 2
    near = max(pins[net].cx for net in ("vdd", "vss", "sbl", "sblb") if pins[net].cx < middle)
    return snap(VSS_X - 0.5 - near), snap(-10.4 - top)


def draw_core(lib, body, sense, pins):
    """Place sixteen cells, the periphery and the sense amplifier; label the ports."""
    core = lib.new_cell("bhars_core")
    draw_rows(core, body)

    # periphery
    inputs = draw_write_driver(core)
    sources = draw_precharge_mux(core, MUX_OUTPUTS)
    sources["vss"] = (VSS_X, 0)
    sources["vdd"] = (VDD_X, 0)

    # sense amplifier below, its top pins reached over met1 tracks
    tracks = {"vdd": -7.6, "vss": -8.2, **OUTPUT_LEVELS}
    top = sense.bounding_box()[1][1]
    origin = sense_origin(sense, pins)
    core.add(gdstk.Reference(sense, origin))
    for net, level in tracks.items():
        pin = pins[net]
        x = snap(origin[0] + pin.cx)
        if min(abs(x - source[0]) for source in sources.values()) < 0.45:
            raise SystemExit(f"sense pin {net} at x = {x} lands on a met2 line of the column")
        clear = snap(origin[1] + top + 0.3)
        rect(core, "met1", origin[0] + pin.x0, origin[1] + pin.y0, origin[0] + pin.x1, clear + 0.15)
        via1(core, x, clear)
        rect(core, "met2", x - 0.13, clear, x + 0.13, level)
        via1(core, x, level)
        source_x, source_y = sources[net]
        rect(core, "met1", min(x, source_x) - 0.15, level - 0.15, max(x, source_x) + 0.15, level + 0.15)
        drop(core, source_x, source_y, level)
        if net in ("sbl", "sblb"):
            port(core, net, "met1", (x + source_x) / 2, level)
    for net in ("sae", "dout"):
        layer, x, y = pins[net]
        port(core, net, layer, origin[0] + x, origin[1] + y)

    label_periphery(core, inputs)
    return core
