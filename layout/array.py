# BHARS array layout

import gdstk

from layout.cell import HEIGHT, WIDTH, WORD_Y, WWL_X
from layout.column import OUTPUT_LEVELS, ROWS
from layout.devices import port, rect, snap, via1, via2, via3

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

# pins at the left edge
PIN_X = -2.75
BUS_LEFT = -2.95
DATA_PIN_X = (-3.6, -4.4)

# sense amplifier pins in core coordinates, and the straps below the amplifiers
SAE_X = -1.7
DOUT_X = 16.27
SUPPLY_X = {"vdd": (-0.5, 15.07), "vss": (0.1, 14.47)}
SENSE_BOTTOM = -40.53
STRAPS = {"sae": (-41.0, 0.4), "vdd": (-41.8, 0.6), "vss": (-42.7, 0.6)}
DOUT_Y = -43.2


def landing(cell, x, y):
    """Draw a via3 on a met3 pad large enough to stand alone."""
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via3(cell, x, y)


def column_x(bit, word):
    return snap(bit * GROUP + word * WIDTH)


def word_y(row):
    return snap((row + 1) * HEIGHT - WORD_Y if row % 2 else row * HEIGHT + WORD_Y)


def horizontal(cell, layer, x0, x1, y, width):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vertical(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def draw_wwl(cell):
    """Run each WWL bus across the periphery with a via onto the WWL line of its four columns."""
    for word, level in enumerate(WWL_LEVELS):
        xs = [column_x(bit, word) + WWL_X for bit in range(GROUPS)]
        for x in xs:
            via2(cell, x, level, narrow=True)
        horizontal(cell, "met3", BUS_LEFT, xs[-1] + 0.2, level, BUS3_WIDTH)
        port(cell, f"wwl{word}", "met3", PIN_X, level)


def draw_selects(cell):
    """Run each column-select bus across and drop it to the col_n line of its four columns."""
    for word, level in enumerate(SELECT_LEVELS):
        xs = [column_x(bit, word) + SELECT_X for bit in range(GROUPS)]
        for x in xs:
            via1(cell, x, LINES["col_n"], horizontal=True)
            vertical(cell, "met2", x, LINES["col_n"], level, 0.26)
            via2(cell, x, level, narrow=True)
        horizontal(cell, "met3", BUS_LEFT, xs[-1] + 0.2, level, BUS3_WIDTH)
        port(cell, f"col_n{word}", "met3", PIN_X, level)


def data_level(index):
    return snap(DATA_LEVEL + index * DATA_PITCH)


def draw_data(cell):
    """Run each bit's din and din_n on met4 from the left edge to the four columns of its group."""
    for bit in range(GROUPS):
        for side, net in enumerate(("din", "din_n")):
            name = f"din_q{bit}" if net == "din" else f"din_qn{bit}"
            level = 2 * bit + side

            # pin on a met3 pad at the left edge
            x = DATA_PIN_X[side]
            landing(cell, x, data_level(level))
            port(cell, name, "met3", x, data_level(level))

            # step down two levels at each group boundary passed
            for group in range(1, bit + 1):
                jog = snap(group * GROUP - 0.1 + (level - 2) * JOG_PITCH)
                horizontal(cell, "met4", x, jog, data_level(level), BUS4_WIDTH)
                vertical(cell, "met4", jog, data_level(level), data_level(level - 2), BUS4_WIDTH)
                x, level = jog, level - 2

            # drop to the data line of every column of the group
            drops = [column_x(bit, word) + DATA_X[net] for word in range(WORDS)]
            horizontal(cell, "met4", x, drops[-1], data_level(level), BUS4_WIDTH)
            for drop in drops:
                via1(cell, drop, LINES[net], horizontal=True)
                vertical(cell, "met2", drop, LINES[net], data_level(level), 0.26)
                via2(cell, drop, data_level(level), narrow=True)
                landing(cell, drop, data_level(level))


def draw_outputs(cell):
    """Join the mux legs of each group on the core's sense tracks."""
    for bit in range(GROUPS):
        for net, source in (("sbl", 2.15), ("sblb", 3.09)):
            left = column_x(bit, 0) + source
            right = column_x(bit, WORDS - 1) + source
            horizontal(cell, "met1", left, right + 0.15, OUTPUT_LEVELS[net], 0.3)


def draw_bottom(cell):
    """Strap sae, vdd and vss of the four sense amplifiers below them and bring dout out."""
    for net, (level, width) in STRAPS.items():
        xs = [bit * GROUP + x for bit in range(GROUPS) for x in (SUPPLY_X[net] if net in SUPPLY_X else (SAE_X,))]
        for x in xs:
            vertical(cell, "met1", x, SENSE_BOTTOM, level, 0.17)
            via1(cell, x, level)
            via2(cell, x, level)
        horizontal(cell, "met3", BUS_LEFT, max(xs) + 0.2, level, width)
        port(cell, net, "met3", PIN_X, level)
    for bit in range(GROUPS):
        x = snap(bit * GROUP + DOUT_X)
        vertical(cell, "met1", x, SENSE_BOTTOM, DOUT_Y, 0.17)
        via1(cell, x, DOUT_Y)
        port(cell, f"dout{bit}", "met2", x, DOUT_Y)


def draw_edge(cell):
    """Bring pre_n out to a met2 pin at the left edge and label the WLs where the rails start."""
    level = -4.805
    horizontal(cell, "met1", BUS_LEFT, 0, level, 0.23)
    via1(cell, PIN_X, level, horizontal=True)
    port(cell, "pre_n", "met2", PIN_X, level)
    for row in range(ROWS):
        port(cell, f"wl{row}", "met1", 0.1, word_y(row))


def draw_array(lib, core, column):
    """Place four cores and twelve columns, and draw the buses, straps and pins between them."""
    array = lib.new_cell("bhars_array")
    for bit in range(GROUPS):
        array.add(gdstk.Reference(core, (column_x(bit, 0), 0)))
        for word in range(1, WORDS):
            array.add(gdstk.Reference(column, (column_x(bit, word), 0)))
    draw_wwl(array)
    draw_selects(array)
    draw_data(array)
    draw_outputs(array)
    draw_bottom(array)
    draw_edge(array)
    return array
