# BHARS column layout

import gdstk

from layout.cell import BLB_X, BL_X, CENTRE, HEIGHT, VDD_X, WIDTH, WORD_Y, WWL_X
from layout.devices import contact_column, poly_contact, port, rect, tap, via1

ROWS = 16

# mux legs to sense inputs, left leg first, and their output columns
MUX_OUTPUTS = ("sbl", "sblb")
MUX_X = (2.15, 3.09)

# met1 tracks below the periphery that the mux legs drop to
OUTPUT_LEVELS = {"sbl": -8.8, "sblb": -9.4}

# per-column met1 lines stop short of the column's sides, so abutted columns keep them apart
BREAK = 0.07


def word_y(row):
    """Return the centre of a row's WL rail; odd rows are mirrored."""
    return (row + 1) * HEIGHT - WORD_Y if row % 2 else row * HEIGHT + WORD_Y


def draw_rows(cell, body):
    """Place sixteen cells, odd rows mirrored so neighbours share taps and rails; label each WL."""
    for row in range(ROWS):
        if row % 2:
            cell.add(gdstk.Reference(body, (0, (row + 1) * HEIGHT), x_reflection=True))
        else:
            cell.add(gdstk.Reference(body, (0, row * HEIGHT)))
        port(cell, f"wl{row}", "met1", 0.1, word_y(row))


def draw_write_driver(cell):
    """Draw the two nfet stacks from BL and BLB to vss below row 0."""
    diffusion = rect(cell, "diff", 1.57, -1.45, 3.67, -0.45)
    rect(cell, "nsdm", *diffusion.grow(0.125))

    # gates: wwl, din_n, din, wwl
    rect(cell, "poly", 2.32, -1.725, 2.47, -0.32)
    rect(cell, "poly", 2.77, -2.165, 2.92, -0.32)
    for x in (1.87, 3.22):
        rect(cell, "poly", x, -2.75, x + 0.15, -0.32)
    rect(cell, "poly", 1.87, -2.75, 3.37, -2.6)
    poly_contact(cell, 2.365, -1.725, top="met1", npc=False)
    poly_contact(cell, 2.875, -2.165, top="met1", npc=False)
    poly_contact(cell, WWL_X, -2.675, top="met2", horizontal=True, npc=False)
    rect(cell, "npc", 2.18, -2.86, 3.06, -1.54)

    # din_n and din cross BL and BLB alike, so both see the same crossings
    rect(cell, "met1", BREAK, -1.84, WIDTH - BREAK, -1.61)
    rect(cell, "met1", BREAK, -2.28, WIDTH - BREAK, -2.05)
    rect(cell, "met2", WWL_X - 0.13, -2.675, WWL_X + 0.13, 0)

    # bitline ends to BL and BLB, source to the p-tap of row 0
    for x, line in ((1.72, BL_X), (3.52, BLB_X)):
        contact_column(cell, x, -1.45, -0.45, metal=True)
        rect(cell, "met1", min(x, line) - 0.13, -1.08, max(x, line) + 0.13, -0.82)
        via1(cell, line, -0.95, horizontal=True)
    contact_column(cell, CENTRE, -1.2, -0.45)
    rect(cell, "li1", CENTRE - 0.085, -1.0, CENTRE + 0.085, 0)
    return {"din_n": -1.725, "din": -2.165}


def draw_precharge_mux(cell, outputs):
    """Draw the precharge, equaliser and mux pfets in one well below the write driver."""
    # n-tap and vdd rail
    tap(cell, "n", 0.5, -3.49, WIDTH - 0.5, -3.2)
    rect(cell, "met1", 0, -3.46, WIDTH, -3.23)
    via1(cell, VDD_X, -3.345)
    rect(cell, "met2", VDD_X - 0.13, -3.345, VDD_X + 0.13, 0)
    rect(cell, "nwell", 0.3, -6.79, WIDTH - 0.3, -3.0)
    rect(cell, "psdm", 1.225, -6.715, WIDTH - 1.225, -3.675)

    # pull-ups: bl | pre_n | vdd | pre_n | blb
    rect(cell, "diff", 2.02, -4.64, 3.22, -3.8)
    for x in (2.32, 2.77):
        rect(cell, "poly", x, -4.915, x + 0.15, -3.67)
    contact_column(cell, CENTRE, -4.64, -3.8)
    rect(cell, "li1", CENTRE - 0.085, -4.3, CENTRE + 0.085, -3.345)

    # equaliser: bl | pre_n | blb
    rect(cell, "diff", 2.245, -5.46, 2.995, -5.04)
    rect(cell, "poly", 2.545, -5.59, 2.695, -4.765)

    # pre_n bar and contact
    rect(cell, "poly", 1.5, -4.915, 2.92, -4.765)
    poly_contact(cell, 1.5, -4.805, top="met1", horizontal=True)
    rect(cell, "met1", 0, -4.92, WIDTH, -4.69)

    # mux legs: bl | col_n | left output, right output | col_n | blb;
    # low-Vt pfets of L 0.35, each gate under its own LVTN that covers it by
    # 0.18 (lvtn.4b) and leaves the equaliser between the legs bare: its gate
    # and diff lie 0.11 above the LVTN's top, so no LVTN may span that gap
    # (0.18 to a gate, lvtn.3a; 0.235 to a pfet's source or drain, lvtn.3b)
    rect(cell, "diff", 1.35, -6.59, 2.3, -5.75)
    rect(cell, "diff", 2.94, -6.59, 3.89, -5.75)
    for x0, x1 in ((1.65, 2.0), (3.24, 3.59)):
        rect(cell, "poly", x0, -6.975, x1, -5.62)
        rect(cell, "lvtn", x0 - 0.18, -6.77, x1 + 0.18, -5.57)
    rect(cell, "poly", 1.65, -6.975, 3.59, -6.825)
    poly_contact(cell, CENTRE, -6.9, top="met1", horizontal=True)
    rect(cell, "met1", BREAK, -7.015, WIDTH - BREAK, -6.785)

    # bitline contacts and their straps to BL and BLB
    for x, y0, y1, line in ((2.17, -4.64, -3.8, BL_X), (3.07, -4.64, -3.8, BLB_X),
                            (2.395, -5.46, -5.04, BL_X), (2.845, -5.46, -5.04, BLB_X),
                            (1.5, -6.59, -5.75, BL_X), (3.74, -6.59, -5.75, BLB_X)):
        strap = contact_column(cell, x, y0, y1, metal=True)["met1"]
        rect(cell, "met1", min(x, line) - 0.13, strap.cy - 0.13, max(x, line) + 0.13, strap.cy + 0.13)
        via1(cell, line, strap.cy, horizontal=True)
    for line in (BL_X, BLB_X):
        rect(cell, "met2", line - 0.13, -6.17, line + 0.13, 0)

    # mux outputs down in met2
    sources = {}
    for x, net in zip(MUX_X, outputs):
        contact_column(cell, x, -6.59, -5.75, metal=True)
        via1(cell, x, -6.17)
        sources[net] = (x, -6.17)
    return sources


def drop(cell, x, top, level):
    """Run a met2 line down from top to a via onto the met1 track at level."""
    via1(cell, x, level)
    rect(cell, "met2", x - 0.13, level, x + 0.13, top)


def label_periphery(cell, inputs):
    port(cell, "wwl", "met2", WWL_X, HEIGHT / 2)
    port(cell, "vss", "met1", 0.1, 0)
    port(cell, "vdd", "met1", 0.1, HEIGHT)
    port(cell, "din_n", "met1", 0.2, inputs["din_n"])
    port(cell, "din", "met1", 0.2, inputs["din"])
    port(cell, "pre_n", "met1", 0.1, -4.805)
    port(cell, "col_n", "met1", 0.2, -6.9)


def draw_column(lib, body):
    """Draw bhars_column: sixteen cells and the periphery, its mux legs down on met2 to the sense tracks."""
    column = lib.new_cell("bhars_column")
    draw_rows(column, body)
    inputs = draw_write_driver(column)
    sources = draw_precharge_mux(column, MUX_OUTPUTS)
    # mux legs end on met2 at the core's track levels; the array places the vias
    for net, (x, y) in sources.items():
        rect(column, "met2", x - 0.13, OUTPUT_LEVELS[net], x + 0.13, y)
        port(column, net, "met2", x, (y + OUTPUT_LEVELS[net]) / 2)
    port(column, "bl", "met2", BL_X, HEIGHT / 2)
    port(column, "blb", "met2", BLB_X, HEIGHT / 2)
    label_periphery(column, inputs)
    return column
