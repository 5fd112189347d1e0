# BHARS array layout

from collections import defaultdict

import gdstk

from layout.cell import WIDTH, WWL_X
from layout.column import MUX_OUTPUTS, MUX_X, OUTPUT_LEVELS, ROWS, word_y
from layout.core import sense_origin
from layout.devices import LAYERS, port, rect, snap, via1, via2, via3

GROUPS = 4
WORDS = 4
GROUP = WORDS * WIDTH

# met3 buses across the periphery: WWL at the top, column selects at the bottom
WWL_LEVELS = (-0.45, -1.1, -1.75, -2.4)
SELECT_LEVELS = (-7.3, -6.65, -6.0, -5.35)
BUS3_WIDTH = 0.34

# met4 data buses between them, din of bit b at level 2b and din_n at 2b + 1; each bit's
# pair steps down two levels past the bit before it, so the pair lands on the two lowest
DATA_LEVEL = -4.6
DATA_PITCH = 0.62
BUS4_WIDTH = 0.3
JOG_PITCH = 0.65

# per-column drops, offsets from the column's left side: column select, din, din_n
SELECT_X = 1.675
DATA_X = {"din": 3.565, "din_n": 4.45}
LINES = {"din": -2.165, "din_n": -1.725, "col_n": -6.9}

# pins at the left edge; every din line ends at one x, on met4, so the level above
# can carry it on without a met3 pad in the way of the met3 buses
PIN_X = -2.75
BUS_LEFT = -2.95
DATA_LEFT = -4.45

# straps below the sense amplifiers: level and width
STRAPS = {"sae": (-41.0, 0.4), "vdd": (-41.8, 0.6), "vss": (-42.7, 0.6)}
DOUT_Y = -43.2

# um of wire drawn between the leaves, net by net and layer by layer
WIRES = defaultdict(lambda: defaultdict(float))

# layers whose shapes stop short of a column's sides and must be bridged where columns abut
BRIDGED = ("nwell", "nsdm")


def landing(cell, x, y):
    """Draw a via3 on a met3 pad large enough to stand alone."""
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via3(cell, x, y)


def column_x(bit, word):
    return snap(bit * GROUP + word * WIDTH)


def horizontal(cell, layer, x0, x1, y, width, ends=0.0, net=None):
    rect(cell, layer, min(x0, x1) - ends, y - width / 2, max(x0, x1) + ends, y + width / 2)
    if net:
        WIRES[net][layer] += abs(x1 - x0)


def vertical(cell, layer, x, y0, y1, width, ends=0.0, net=None):
    rect(cell, layer, x - width / 2, min(y0, y1) - ends, x + width / 2, max(y0, y1) + ends)
    if net:
        WIRES[net][layer] += abs(y1 - y0)


def sense_pins(sense, pins):
    """Return, in core coordinates, the sense amplifier's pins at its bottom edge (sae, dout and both
    trunks of vdd and vss), its sbl and sblb risers at the top, and its bottom edge."""
    origin = sense_origin(sense, pins)
    mirror = pins["sbl"].cx + pins["sblb"].cx
    found = {net: [snap(origin[0] + pins[net][1])] for net in ("sae", "dout")}
    for net in ("vdd", "vss"):
        found[net] = [snap(origin[0] + pins[net].cx), snap(origin[0] + mirror - pins[net].cx)]
    risers = {net: snap(origin[0] + pins[net].cx) for net in MUX_OUTPUTS}
    return found, risers, origin[1]


def draw_bridges(cell, column):
    """Join the wells and implants of abutted columns across their common side."""
    for layer in BRIDGED:
        number, datatype = LAYERS[layer]
        boxes = [polygon.bounding_box() for polygon in column.get_polygons(layer=number, datatype=datatype)]
        rights = [(x1, y0, y1) for (x0, y0), (x1, y1) in boxes if x1 > WIDTH - 0.4]
        lefts = [(x0, y0, y1) for (x0, y0), (x1, y1) in boxes if x0 < 0.4]
        for right, low, high in rights:
            for left, bottom, top in lefts:
                if min(high, top) - max(low, bottom) < 0.01:
                    continue
                for index in range(1, GROUPS * WORDS):
                    side = index * WIDTH
                    rect(cell, layer, side - WIDTH + right, max(low, bottom), side + left, min(high, top))


def draw_wwl(cell):
    """Run each WWL bus across the periphery with a via onto the WWL line of its four columns."""
    for word, level in enumerate(WWL_LEVELS):
        xs = [column_x(bit, word) + WWL_X for bit in range(GROUPS)]
        for x in xs:
            via2(cell, x, level, narrow=True)
        horizontal(cell, "met3", BUS_LEFT, xs[-1] + 0.2, level, BUS3_WIDTH, net=f"wwl{word}")
        port(cell, f"wwl{word}", "met3", PIN_X, level)


def draw_selects(cell):
    """Run each column-select bus across and drop it to the col_n line of its four columns."""
    for word, level in enumerate(SELECT_LEVELS):
        xs = [column_x(bit, word) + SELECT_X for bit in range(GROUPS)]
        for x in xs:
            via1(cell, x, LINES["col_n"], horizontal=True)
            vertical(cell, "met2", x, LINES["col_n"], level, 0.32, net=f"col_n{word}")
            via2(cell, x, level, narrow=True)
        horizontal(cell, "met3", BUS_LEFT, xs[-1] + 0.2, level, BUS3_WIDTH, net=f"col_n{word}")
        port(cell, f"col_n{word}", "met3", PIN_X, level)


def data_level(index):
    return snap(DATA_LEVEL + index * DATA_PITCH)


def draw_data(cell):
    """Run each bit's din and din_n on met4 from the left edge to the four columns of its group."""
    for bit in range(GROUPS):
        for side, net in enumerate(("din", "din_n")):
            name = f"din_q{bit}" if net == "din" else f"din_qn{bit}"
            level = 2 * bit + side

            # pin at the left edge
            x = DATA_LEFT
            port(cell, name, "met4", x + 0.1, data_level(level))

            # step down two levels at each group boundary passed
            for group in range(1, bit + 1):
                jog = snap(group * GROUP - 0.1 + (level - 2) * JOG_PITCH)
                horizontal(cell, "met4", x, jog, data_level(level), BUS4_WIDTH, ends=BUS4_WIDTH / 2, net=name)
                vertical(cell, "met4", jog, data_level(level), data_level(level - 2), BUS4_WIDTH,
                         ends=BUS4_WIDTH / 2, net=name)
                x, level = jog, level - 2

            # drop to the data line of every column of the group
            drops = [column_x(bit, word) + DATA_X[net] for word in range(WORDS)]
            horizontal(cell, "met4", x, drops[-1], data_level(level), BUS4_WIDTH, net=name)
            for drop in drops:
                via1(cell, drop, LINES[net])
                vertical(cell, "met2", drop, LINES[net], data_level(level), 0.26, net=name)
                via2(cell, drop, data_level(level), narrow=True)
                landing(cell, drop, data_level(level))


def draw_outputs(cell, risers):
    """Join the mux legs of each group on the core's sense tracks.

    A leg that ends beside the sense amplifier's own riser on its net joins it in met2,
    since two vias there would stand closer than the via spacing.
    """
    for bit in range(GROUPS):
        for net, source in zip(MUX_OUTPUTS, MUX_X):
            level = OUTPUT_LEVELS[net]
            riser = column_x(bit, 0) + risers[net]
            horizontal(cell, "met1", column_x(bit, 0) + source, column_x(bit, WORDS - 1) + source, level, 0.3, ends=0.15,
                       net=f"{net}{bit}")
            for word in range(1, WORDS):
                x = column_x(bit, word) + source
                if abs(x - riser) < 0.45:
                    horizontal(cell, "met2", x, riser, level, 0.32, ends=0.13, net=f"{net}{bit}")
                else:
                    via1(cell, x, level)


def draw_bottom(cell, found, bottom):
    """Strap sae, vdd and vss of the four sense amplifiers below them and bring dout out."""
    for net, (level, width) in STRAPS.items():
        xs = [bit * GROUP + x for bit in range(GROUPS) for x in found[net]]
        for x in xs:
            vertical(cell, "met1", x, bottom, level, 0.17, net=net)
            via1(cell, x, level)
            via2(cell, x, level)
        horizontal(cell, "met3", BUS_LEFT, max(xs) + 0.2, level, width, net=net)
        port(cell, net, "met3", PIN_X, level)
    for bit in range(GROUPS):
        x = snap(bit * GROUP + found["dout"][0])
        vertical(cell, "met1", x, bottom, DOUT_Y, 0.17, net=f"dout{bit}")
        via1(cell, x, DOUT_Y)
        port(cell, f"dout{bit}", "met2", x, DOUT_Y)


def draw_edge(cell):
    """Bring pre_n out to a met2 pin at the left edge and label the WLs where the rails start."""
    level = -4.805
    horizontal(cell, "met1", BUS_LEFT, 0, level, 0.23, net="pre_n")
    via1(cell, PIN_X, level, horizontal=True)
    port(cell, "pre_n", "met2", PIN_X, level)
    for row in range(ROWS):
        port(cell, f"wl{row}", "met1", 0.1, word_y(row))


def draw_array(lib, core, column, sense, pins):
    """Place four cores and twelve columns, and draw the buses, straps and pins between them."""
    array = lib.new_cell("bhars_array")
    WIRES.clear()
    for bit in range(GROUPS):
        array.add(gdstk.Reference(core, (column_x(bit, 0), 0)))
        for word in range(1, WORDS):
            array.add(gdstk.Reference(column, (column_x(bit, word), 0)))
    found, risers, bottom = sense_pins(sense, pins)
    draw_bridges(array, column)
    draw_wwl(array)
    draw_selects(array)
    draw_data(array)
    draw_outputs(array, risers)
    draw_bottom(array, found, bottom)
    draw_edge(array)
    return array
