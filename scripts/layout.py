# BHARS core layout

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_devices import (contact_column, poly_contact, port, rect, snap,  # noqa: E402
                            tap, via1)
from layout_sense import draw_sense  # noqa: E402

ROWS = 16

# cell floorplan (um); half A is drawn on the left and mirrored for half B
LEFT = 0.2
WIDTH = 5.24
HEIGHT = 3.87
CENTRE = WIDTH / 2
ACCESS = (0.725, 1.365)        # bl | ra | x | wa | q, W 0.64
LATCH_N = (1.635, 2.055)       # x | rs | vss | pd | q, W 0.42
LATCH_P = (3.03, 3.45)         # x | fb | q | pu | vdd, W 0.42
WORD_Y = 0.44                  # WL contacts and the WWL poly bar
WRITE_Y = 1.0                  # WWL contact
LOW_BAR = 2.27                 # half A's gate bar, half B's node jog
HIGH_BAR = 2.75                # half B's gate bar, half A's node jog

# vertical met2 lines of the column
BL_X = LEFT + 0.15
BLB_X = WIDTH - BL_X
VSS_X = 1.2
VDD_X = WIDTH - VSS_X
WWL_X = CENTRE

# mux legs to sense inputs, left leg first
MUX_OUTPUTS = ("sbl", "sblb")


def mirror_x(x):
    return snap(WIDTH - x)


def draw_half(cell):
    """Draw half A of the cell, everything that half B repeats in mirror image."""
    s = LEFT

    # diffusion
    rect(cell, "diff", s, ACCESS[0], s + 1.92, ACCESS[1])
    rect(cell, "diff", s + 0.45, LATCH_N[0], s + 1.92, LATCH_N[1])
    rect(cell, "diff", s + 0.45, LATCH_P[0], s + 2.095, LATCH_P[1])

    # gates: ra, wa, rs and fb, pd and pu
    rect(cell, "poly", s + 0.3, WORD_Y, s + 0.45, ACCESS[1] + 0.13)
    rect(cell, "poly", s + 1.11, WORD_Y - 0.075, s + 1.26, ACCESS[1] + 0.13)
    rect(cell, "poly", s + 0.75, LATCH_N[0] - 0.13, s + 0.9, LATCH_P[1] + 0.13)
    rect(cell, "poly", s + 1.47, LATCH_N[0] - 0.13, s + 1.62, HIGH_BAR)
    rect(cell, "poly", s + 1.295, HIGH_BAR - 0.075, s + 1.795, LATCH_P[1] + 0.13)

    # WL contact and WWL bar to the centre
    poly_contact(cell, s + 0.375, WORD_Y, top="met1", horizontal=True)
    rect(cell, "poly", s + 1.11, WORD_Y - 0.075, CENTRE, WORD_Y + 0.075)

    # source and drain contacts
    bitline = contact_column(cell, s + 0.15, *ACCESS, metal=True)
    for x in (s + 0.6, s + 1.77):
        contact_column(cell, x, *ACCESS)
    for x in (s + 0.6, s + 1.185, s + 1.77):
        contact_column(cell, x, *LATCH_N)
    for x in (s + 0.6, s + 1.095, s + 1.945):
        contact_column(cell, x, *LATCH_P)
    via1(cell, s + 0.15, bitline["met1"].cy)

    # li1 risers: x, vss down to the p-tap, q between the n strips, vdd up to the n-tap
    rect(cell, "li1", s + 0.515, 0.7, s + 0.685, 3.405)
    rect(cell, "li1", s + 1.1, 0, s + 1.27, 2.01)
    rect(cell, "li1", s + 1.685, 0.7, s + 1.855, 2.01)
    rect(cell, "li1", s + 1.86, 3.075, s + 2.03, HEIGHT)

    # implants
    rect(cell, "nsdm", s - 0.125, ACCESS[0] - 0.125, CENTRE, LATCH_N[1] + 0.125)
    rect(cell, "psdm", s + 0.325, LATCH_P[0] - 0.125, s + 2.22, LATCH_P[1] + 0.125)


def draw_cell(lib, name):
    """Draw the 12T cell without labels; return the cell."""
    cell = lib.new_cell(name)
    half = gdstk.Cell("half")
    draw_half(half)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((CENTRE, 0), (CENTRE, 1)))
    s = LEFT

    # WWL contact at the centre
    rect(cell, "poly", CENTRE - 0.075, WORD_Y - 0.075, CENTRE + 0.075, WRITE_Y)
    poly_contact(cell, CENTRE, WRITE_Y, top="met2")

    # cross-coupling: half A's gates on the low bar, half B's on the high bar
    rect(cell, "poly", s + 0.75, LOW_BAR - 0.075, CENTRE, LOW_BAR + 0.075)
    rect(cell, "poly", CENTRE, HIGH_BAR - 0.075, mirror_x(s + 0.75), HIGH_BAR + 0.075)
    poly_contact(cell, CENTRE, LOW_BAR, horizontal=True, npc=False)
    poly_contact(cell, CENTRE, HIGH_BAR, horizontal=True, npc=False)
    rect(cell, "npc", CENTRE - 0.185, LOW_BAR - 0.185, CENTRE + 0.185, HIGH_BAR + 0.185)

    # node q of half A: its n strips, the high jog to its p strip and half B's gate contact
    rect(cell, "li1", s + 1.685, 0.7, s + 1.855, HIGH_BAR + 0.085)
    rect(cell, "li1", s + 1.01, HIGH_BAR - 0.085, CENTRE, HIGH_BAR + 0.085)
    rect(cell, "li1", s + 1.01, HIGH_BAR - 0.085, s + 1.18, 3.405)

    # node qb of half B, mirrored, on the low jog
    rect(cell, "li1", mirror_x(s + 1.855), 0.7, mirror_x(s + 1.685), LOW_BAR + 0.085)
    rect(cell, "li1", CENTRE, LOW_BAR - 0.085, mirror_x(s + 1.01), LOW_BAR + 0.085)
    rect(cell, "li1", mirror_x(s + 1.18), LOW_BAR - 0.085, mirror_x(s + 1.01), 3.405)

    # taps shared with the mirrored neighbours, and their rails
    tap(cell, "p", s + 0.3, -0.12, WIDTH - s - 0.3, 0.12)
    tap(cell, "n", s + 0.3, HEIGHT - 0.145, WIDTH - s - 0.3, HEIGHT + 0.145)
    rect(cell, "met1", 0, -0.115, WIDTH, 0.115)
    rect(cell, "met1", 0, HEIGHT - 0.115, WIDTH, HEIGHT + 0.115)
    rect(cell, "met1", 0, WORD_Y - 0.115, WIDTH, WORD_Y + 0.115)
    rect(cell, "nwell", s + 0.1, 2.83, WIDTH - s - 0.1, HEIGHT + 0.345)

    # column lines in met2
    for x in (BL_X, BLB_X, WWL_X, VSS_X, VDD_X):
        rect(cell, "met2", x - 0.13, 0, x + 0.13, HEIGHT)
    via1(cell, VSS_X, 0)
    via1(cell, VDD_X, HEIGHT)
    rect(cell, "boundary", 0, 0, WIDTH, HEIGHT)
    return cell


def label_cell(cell):
    port(cell, "bl", "met2", BL_X, HEIGHT / 2)
    port(cell, "blb", "met2", BLB_X, HEIGHT / 2)
    port(cell, "wwl", "met2", WWL_X, HEIGHT / 2)
    port(cell, "wl", "met1", 0.1, WORD_Y)
    port(cell, "vdd", "met1", 0.1, HEIGHT)
    port(cell, "vss", "met1", 0.1, 0)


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

    # din_n and din cross the whole pitch into the next columns, so BL and BLB see the same crossings
    rect(cell, "met1", 0, -1.84, WIDTH, -1.61)
    rect(cell, "met1", 0, -2.28, WIDTH, -2.05)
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
    # low-Vt pfets of L 0.35 under LVTN, which covers the gates by 0.18
    rect(cell, "diff", 1.35, -6.59, 2.3, -5.75)
    rect(cell, "diff", 2.94, -6.59, 3.89, -5.75)
    for x0, x1 in ((1.65, 2.0), (3.24, 3.59)):
        rect(cell, "poly", x0, -6.975, x1, -5.62)
    rect(cell, "poly", 1.65, -6.975, 3.59, -6.825)
    rect(cell, "lvtn", 1.47, -6.77, 3.77, -5.57)
    poly_contact(cell, CENTRE, -6.9, top="met1", horizontal=True)
    rect(cell, "met1", 0, -7.015, WIDTH, -6.785)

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
    for x, net in zip((2.15, 3.09), outputs):
        contact_column(cell, x, -6.59, -5.75, metal=True)
        via1(cell, x, -6.17)
        sources[net] = (x, -6.17)
    return sources


def draw_core(lib, body, sense, pins):
    """Place sixteen cells, the periphery and the sense amplifier; label the ports."""
    core = lib.new_cell("bhars_core")

    # rows, odd ones mirrored so neighbours share taps and rails
    for row in range(ROWS):
        if row % 2:
            core.add(gdstk.Reference(body, (0, (row + 1) * HEIGHT), x_reflection=True))
            word = (row + 1) * HEIGHT - WORD_Y
        else:
            core.add(gdstk.Reference(body, (0, row * HEIGHT)))
            word = row * HEIGHT + WORD_Y
        port(core, f"wl{row}", "met1", 0.1, word)

    # periphery
    inputs = draw_write_driver(core)
    sources = draw_precharge_mux(core, MUX_OUTPUTS)
    sources["vss"] = (VSS_X, 0)
    sources["vdd"] = (VDD_X, 0)

    # sense amplifier below, its top pins reached over met1 tracks
    tracks = {"vdd": -7.6, "vss": -8.2, "sbl": -8.8, "sblb": -9.4}
    (left, bottom), (right, top) = sense.bounding_box()
    middle = (left + right) / 2
    near = max(pins[net].cx for net in tracks if pins[net].cx < middle)
    origin = (snap(VSS_X - 0.5 - near), snap(-10.4 - top))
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
        via1(core, source_x, level)
        rect(core, "met2", source_x - 0.13, level, source_x + 0.13, source_y)
        if net in ("sbl", "sblb"):
            port(core, net, "met1", (x + source_x) / 2, level)
    for net in ("sae", "dout"):
        layer, x, y = pins[net]
        port(core, net, layer, origin[0] + x, origin[1] + y)

    # other ports
    port(core, "wwl", "met2", WWL_X, HEIGHT / 2)
    port(core, "vss", "met1", 0.1, 0)
    port(core, "vdd", "met1", 0.1, HEIGHT)
    port(core, "din_n", "met1", 0.1, inputs["din_n"])
    port(core, "din", "met1", 0.1, inputs["din"])
    port(core, "pre_n", "met1", 0.1, -4.805)
    port(core, "col_n", "met1", 0.1, -6.9)
    return core


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)

    # write the cell alone
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_cell(lib, "bhars_cell")
    label_cell(cell)
    lib.write_gds(folder / "bhars_cell.gds")
    print(f"bhars_cell: {WIDTH:.3f} x {HEIGHT:.3f} um, {WIDTH * HEIGHT:.2f} um2")
    print(f"wrote {folder / 'bhars_cell.gds'}")

    # write the core with its own unlabelled copy of the cell
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    body = draw_cell(lib, "bhars_bitcell")
    sense, pins = draw_sense(lib)
    core = draw_core(lib, body, sense, pins)
    lib.write_gds(folder / "bhars_core.gds")
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"bhars_core: {x1 - x0:.3f} x {y1 - y0:.3f} um")
    print(f"wrote {folder / 'bhars_core.gds'}")


if __name__ == "__main__":
    main()
