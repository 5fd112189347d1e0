# BHARS 12T cell layout

import gdstk

from layout.devices import contact_column, poly_contact, port, rect, snap, tap, via1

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
