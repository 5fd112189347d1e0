# BHARS row decoder layout

import gdstk

from layout.cell import HEIGHT, WIDTH, WORD_Y
from layout.devices import contact_column, mcon, poly_contact, port, rect, snap, tap, via1
from layout.sense import via2

NAME = "bhars_row_decoder"
ROWS = 16
COLUMNS = 16
ARRAY_RIGHT = COLUMNS * WIDTH
ARRAY_TOP = ROWS * HEIGHT

# row profile, even row, vss rail at 0 and vdd rail at HEIGHT
N_BOTTOM = 0.39
P_TOP = 3.455
GATE_ROW = 2.165           # every gate contact, between the n and p diffusions
TRACK_B = 1.0
TRACK_C = 2.75
OUTPUT_Y = WORD_Y
WELL_BOTTOM = 2.3
NAND_PITCH = 0.5
DRIVER_PITCH = 0.45
KEEP_OUT = -1.0            # only met1 rails between here and the array

# stage positions: first gate of each NAND
MAIN_GATE = -5.2
LEFT_GATE = -11.2          # predecoder output pad 0.14 clear of the main rows' pb3 track

# vertical met2 lines
LINE_PITCH = 0.4
LINE_HALF = 0.13
BUS = ["wl_en", "pa0", "pa1", "pa2", "pa3", "pb0", "pb1", "pb2", "pb3"]
BUS_X = {net: snap(-5.6 - LINE_PITCH * i) for i, net in enumerate(BUS)}
ADDRESS = ["row0_n", "row1_n", "row2_n", "row3_n", "row0", "row1", "row2", "row3"]
ADDRESS_X = {net: snap(LEFT_GATE - 0.5 - LINE_PITCH * i) for i, net in enumerate(ADDRESS)}
# rwl kept 0.54 um clear of row3 to limit the coupling between them
RWL_X = snap(min(ADDRESS_X.values()) - 0.8)
LEFT_EDGE = snap(RWL_X - 0.3)
VSS_STRAP_X = -1.45
VDD_STRAP_X = -2.0
PIN_Y = -0.4
LINE_BOTTOM = -0.6

# replica word line band above the array
RWL_Y = ARRAY_TOP + OUTPUT_Y
LOAD_BOTTOM = snap(ARRAY_TOP + 0.74)
LOAD_W = 0.64
LOAD_TAP = snap(LOAD_BOTTOM + LOAD_W + 0.27)
LOAD_GATES = (1.3, 1.9)    # two read-access gates a column, left edges from the column's x


def draw_nand(cell, first, inputs, wn, wp, track_left):
    """Draw a static NAND, first gate nearest vss, with its input tracks running left; return its output column and pfet extent."""
    gates = [snap(first + NAND_PITCH * i) for i in range(inputs)]
    last = gates[-1]
    left, right = snap(first - 0.3), snap(last + 0.625)
    out = snap(last + 0.475)
    rect(cell, "diff", left, N_BOTTOM, right, N_BOTTOM + wn)
    rect(cell, "diff", left, P_TOP - wp, right, P_TOP)
    rect(cell, "nsdm", left - 0.125, N_BOTTOM - 0.125, right + 0.125, N_BOTTOM + wn + 0.125)

    # gates and their contacts
    for x in gates:
        rect(cell, "poly", x, N_BOTTOM - 0.13, x + 0.15, P_TOP + 0.13)
        poly_contact(cell, x + 0.075, GATE_ROW, top="met1", npc=False)

    # nfet stack: vss at the left end, output at the right
    vss = contact_column(cell, snap(first - 0.15), N_BOTTOM, N_BOTTOM + wn)["li1"]
    rect(cell, "li1", vss.x0, 0, vss.x1, vss.y1)
    low = contact_column(cell, out, N_BOTTOM, N_BOTTOM + wn)["li1"]

    # parallel pfets: output columns alternate with vdd columns from the right
    columns = [snap(first - 0.15)] + [snap(x + 0.325) for x in gates[:-1]] + [out]
    outputs = []
    for i, x in enumerate(columns):
        shapes = contact_column(cell, x, P_TOP - wp, P_TOP)
        if (inputs - i) % 2:
            rect(cell, "li1", x - 0.085, shapes["li1"].y0, x + 0.085, HEIGHT)
        else:
            outputs.append((x, shapes["rows"][-1]))
            if x == out:
                rect(cell, "li1", x - 0.085, low.y0, x + 0.085, shapes["li1"].y1)
    strap(cell, outputs)

    # input tracks: first on the contact row, second below it, third above it
    centres = [snap(x + 0.075) for x in gates]
    rect(cell, "met1", track_left[0], GATE_ROW - 0.115, centres[0] + 0.115, GATE_ROW + 0.115)
    if inputs > 1:
        x = centres[1]
        rect(cell, "met1", x - 0.115, TRACK_B - 0.115, x + 0.115, GATE_ROW)
        rect(cell, "met1", track_left[1], TRACK_B - 0.115, x + 0.115, TRACK_B + 0.115)
    if inputs > 2:
        x = centres[2]
        rect(cell, "met1", x - 0.115, GATE_ROW, x + 0.115, TRACK_C + 0.115)
        rect(cell, "met1", track_left[2], TRACK_C - 0.115, x + 0.115, TRACK_C + 0.115)
    rect(cell, "npc", centres[0] - 0.185, GATE_ROW - 0.185, centres[-1] + 0.185, GATE_ROW + 0.185)
    return {"out": out, "p_left": left, "p_right": right, "p_bottom": P_TOP - wp}


def draw_driver(cell, first, fingers, wn, wp, contact, met1_input=False):
    """Draw an inverter with a multi-finger pfet and one nfet under its last gate; return its output point."""
    gates = [snap(first + DRIVER_PITCH * i) for i in range(fingers)]
    columns = [snap(first - 0.15 + DRIVER_PITCH * i) for i in range(fingers + 1)]
    left, right = snap(first - 0.3), snap(columns[-1] + 0.15)
    rect(cell, "diff", left, P_TOP - wp, right, P_TOP)
    n_left = snap(columns[-2] - 0.15)
    rect(cell, "diff", n_left, N_BOTTOM, right, N_BOTTOM + wn)
    rect(cell, "nsdm", n_left - 0.125, N_BOTTOM - 0.125, right + 0.125, N_BOTTOM + wn + 0.125)

    # gates joined by a poly bar on the contact row
    for x in gates[:-1]:
        rect(cell, "poly", x, GATE_ROW - 0.075, x + 0.15, P_TOP + 0.13)
    rect(cell, "poly", gates[-1], N_BOTTOM - 0.13, gates[-1] + 0.15, P_TOP + 0.13)
    rect(cell, "poly", contact, GATE_ROW - 0.075, gates[-1] + 0.15, GATE_ROW + 0.075)
    poly_contact(cell, contact, GATE_ROW, top="met1" if met1_input else "li1", npc=False)

    # pfet columns, output on every other one counted from the nfet's drain
    outputs = []
    for i, x in enumerate(columns):
        shapes = contact_column(cell, x, P_TOP - wp, P_TOP)
        if (fingers - i) % 2:
            outputs.append((x, shapes["rows"][-1]))
            top = shapes["li1"].y1
        else:
            rect(cell, "li1", x - 0.085, shapes["li1"].y0, x + 0.085, HEIGHT)
    strap(cell, outputs)

    # nfet drain joined to the pfet drain above it, source down to the p-tap
    drain = contact_column(cell, columns[-2], N_BOTTOM, N_BOTTOM + wn)
    rect(cell, "li1", columns[-2] - 0.085, drain["li1"].y0, columns[-2] + 0.085, top)
    source = contact_column(cell, columns[-1], N_BOTTOM, N_BOTTOM + wn)["li1"]
    rect(cell, "li1", source.x0, 0, source.x1, source.y1)
    mcon(cell, columns[-2], drain["rows"][0])
    return {"out": (columns[-2], drain["rows"][0]), "p_left": left, "p_right": right, "p_bottom": P_TOP - wp}


def strap(cell, points):
    """Join the pfet output columns on met1 along their top contact row."""
    if len(points) < 2:
        return
    for x, y in points:
        mcon(cell, x, y)
    y = points[0][1]
    rect(cell, "met1", points[0][0] - 0.115, y - 0.115, points[-1][0] + 0.115, y + 0.115)


def cover_pfets(cell, stages):
    """Cover a row's pfets with one psdm island."""
    left = min(stage["p_left"] for stage in stages)
    right = max(stage["p_right"] for stage in stages)
    bottom = min(stage["p_bottom"] for stage in stages)
    rect(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, P_TOP + 0.125)


def draw_wl_driver(cell):
    """Draw the NAND3 and WL driver of one row; return the WL output point."""
    nand = draw_nand(cell, MAIN_GATE, 3, 1.26, 0.84,
                     (BUS_X["pa3"] - LINE_HALF, BUS_X["pb3"] - LINE_HALF, BUS_X["wl_en"] - LINE_HALF))
    last = snap(MAIN_GATE + 2 * NAND_PITCH)
    contact = snap(last + 0.65)
    # Driver pfet as four fingers of 0.875 um (3.5 um), which fits the row; nfet 1.5 um.
    driver = draw_driver(cell, snap(last + 1.2), 4, 1.5, 0.875, contact)
    rect(cell, "li1", nand["out"] - 0.085, GATE_ROW - 0.165, contact + 0.085, GATE_ROW + 0.165)
    rect(cell, "npc", MAIN_GATE - 0.11, GATE_ROW - 0.185, contact + 0.185, GATE_ROW + 0.185)
    cover_pfets(cell, (nand, driver))
    x, y = driver["out"]
    rect(cell, "met1", x - 0.115, OUTPUT_Y - 0.115, 0, OUTPUT_Y + 0.115)
    return driver["out"]


def draw_predecoder(cell):
    """Draw one predecoder output, NAND2 and inverter, with its output running right to the bus."""
    left = min(ADDRESS_X.values()) - LINE_HALF
    nand = draw_nand(cell, LEFT_GATE, 2, 0.84, 0.84, (left, left))
    last = snap(LEFT_GATE + NAND_PITCH)
    contact = snap(last + 0.65)
    driver = draw_driver(cell, snap(last + 1.2), 2, 0.84, 0.84, contact)
    rect(cell, "li1", nand["out"] - 0.085, GATE_ROW - 0.165, contact + 0.085, GATE_ROW + 0.165)
    rect(cell, "npc", LEFT_GATE - 0.11, GATE_ROW - 0.185, contact + 0.185, GATE_ROW + 0.185)
    cover_pfets(cell, (nand, driver))
    return driver["out"]


def draw_address_inverter(cell):
    """Draw one address inverter, input and output both running left to the address lines."""
    left = min(ADDRESS_X.values()) - LINE_HALF
    first = snap(LEFT_GATE + 0.5)
    contact = snap(first - 0.55)
    driver = draw_driver(cell, first, 1, 0.42, 0.84, contact, met1_input=True)
    rect(cell, "met1", left, GATE_ROW - 0.115, contact + 0.115, GATE_ROW + 0.115)
    rect(cell, "npc", contact - 0.185, GATE_ROW - 0.185, contact + 0.185, GATE_ROW + 0.185)
    cover_pfets(cell, (driver,))
    x, y = driver["out"]
    rect(cell, "met1", left, OUTPUT_Y - 0.115, x + 0.115, OUTPUT_Y + 0.115)


def draw_frame(cell):
    """Draw a row's supply rails, taps and n-well across the decoder."""
    rect(cell, "met1", LEFT_EDGE, -0.115, 0, 0.115)
    rect(cell, "met1", LEFT_EDGE, HEIGHT - 0.115, 0, HEIGHT + 0.115)
    start, end = snap(LEFT_GATE - 0.3), -1.35
    tap(cell, "p", start, -0.12, end, 0.12)
    tap(cell, "n", start, HEIGHT - 0.145, end, HEIGHT + 0.145)

    # cover the last source columns, which land just past the taps' li1
    for y in (0, HEIGHT):
        rect(cell, "li1", end - 0.3, y - 0.085, end + 0.085, y + 0.085)
    rect(cell, "nwell", start - 0.2, WELL_BOTTOM, KEEP_OUT, HEIGHT)


def draw_rows(lib):
    """Draw the three kinds of row: WL driver alone, with an address inverter, with a predecoder."""
    kinds = {}
    for kind in ("plain", "inverter", "predecoder"):
        cell = lib.new_cell(f"{NAME}_{kind}")
        draw_frame(cell)
        draw_wl_driver(cell)
        if kind == "inverter":
            draw_address_inverter(cell)
        elif kind == "predecoder":
            draw_predecoder(cell)
        kinds[kind] = cell
    return kinds


def row_y(row, local):
    """Return the macro y of a point given in even-row coordinates; odd rows are mirrored."""
    if row % 2:
        return snap((row + 1) * HEIGHT - local)
    return snap(row * HEIGHT + local)


def place_row(top, cell, row):
    if row % 2:
        top.add(gdstk.Reference(cell, (0, (row + 1) * HEIGHT), x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (0, row * HEIGHT)))


def line(top, x, low, high):
    rect(top, "met2", x - LINE_HALF, low, x + LINE_HALF, high)


def draw_replica_band(top):
    """Draw the replica WL's load gates, their p-tap and vss rail above the array's top row."""
    for column in range(COLUMNS):
        x0 = column * WIDTH
        left, right = snap(x0 + LOAD_GATES[0] - 0.3), snap(x0 + LOAD_GATES[1] + 0.45)
        rect(top, "diff", left, LOAD_BOTTOM, right, LOAD_BOTTOM + LOAD_W)
        rect(top, "nsdm", left - 0.125, LOAD_BOTTOM - 0.125, right + 0.125, LOAD_BOTTOM + LOAD_W + 0.125)
        for gate in LOAD_GATES:
            x = snap(x0 + gate)
            rect(top, "poly", x, RWL_Y, x + 0.15, LOAD_BOTTOM + LOAD_W + 0.13)
            poly_contact(top, x + 0.075, RWL_Y, top="met1", horizontal=True, npc=False)
        rect(top, "npc", x0 + LOAD_GATES[0] + 0.075 - 0.185, RWL_Y - 0.185,
             x0 + LOAD_GATES[1] + 0.075 + 0.185, RWL_Y + 0.185)
        for x in (left + 0.15, x0 + (LOAD_GATES[0] + LOAD_GATES[1] + 0.15) / 2, right - 0.15):
            shapes = contact_column(top, snap(x), LOAD_BOTTOM, LOAD_BOTTOM + LOAD_W)
            rect(top, "li1", snap(x) - 0.085, shapes["li1"].y0, snap(x) + 0.085, LOAD_TAP + 0.145)
    rail = tap(top, "p", 0.5, LOAD_TAP, ARRAY_RIGHT - 0.5, LOAD_TAP + 0.29)["met1"]
    middle = rail.cy
    rect(top, "met1", VSS_STRAP_X - 0.16, middle - 0.115, rail.x1, middle + 0.115)
    return middle


def draw_row_decoder(lib):
    """Draw the row decoder in macro coordinates, WL outputs ending at x = 0 on the array's rails."""
    rows = draw_rows(lib)
    top = lib.new_cell(NAME)
    for row in range(ROWS + 1):
        if row < 4:
            kind = "inverter"
        elif row < 12:
            kind = "predecoder"
        else:
            kind = "plain"
        place_row(top, rows[kind], row)

    # vias from each row's tracks to its bus lines
    spans = {}

    def drop(net, x, y):
        via1(top, x, y)
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    for row in range(ROWS):
        drop(f"pa{row % 4}", BUS_X[f"pa{row % 4}"], row_y(row, GATE_ROW))
        drop(f"pb{row // 4}", BUS_X[f"pb{row // 4}"], row_y(row, TRACK_B))
        drop("wl_en", BUS_X["wl_en"], row_y(row, TRACK_C))

    # address inverters: input on the contact row, output on the output row
    for bit in range(4):
        drop(f"row{bit}", ADDRESS_X[f"row{bit}"], row_y(bit, GATE_ROW))
        drop(f"row{bit}_n", ADDRESS_X[f"row{bit}_n"], row_y(bit, OUTPUT_Y))

    # predecoders: bit 1 or 3 on the gate at vss, bit 0 or 2 on the gate at the output
    predecoder_out = snap(LEFT_GATE + NAND_PITCH + 1.2 + DRIVER_PITCH - 0.15)
    for group, (low_bit, high_bit) in (("pa", (0, 1)), ("pb", (2, 3))):
        for value in range(4):
            row = 4 + (0 if group == "pa" else 4) + value
            low = f"row{low_bit}" + ("" if value & 1 else "_n")
            high = f"row{high_bit}" + ("" if value & 2 else "_n")
            drop(high, ADDRESS_X[high], row_y(row, GATE_ROW))
            drop(low, ADDRESS_X[low], row_y(row, TRACK_B))
            net = f"{group}{value}"
            y = row_y(row, OUTPUT_Y)
            rect(top, "met1", predecoder_out, y - 0.115, BUS_X[net], y + 0.115)
            drop(net, BUS_X[net], y)

    # replica row: NAND inputs a and b tied to vdd on a short met2 stub
    replica = ROWS
    drop("wl_en", BUS_X["wl_en"], row_y(replica, TRACK_C))
    stub = BUS_X["pa0"]
    for local in (TRACK_B, GATE_ROW):
        via1(top, stub, row_y(replica, local))
    via1(top, stub, row_y(replica, HEIGHT))
    line(top, stub, row_y(replica, TRACK_B) - 0.13, row_y(replica, HEIGHT) + 0.13)

    # bus and address lines; inputs reach down to the pins below row 0
    for net in BUS + ADDRESS:
        x = BUS_X.get(net, ADDRESS_X.get(net))
        low, high = spans[net]
        if net in ("wl_en", "row0", "row1", "row2", "row3"):
            low = LINE_BOTTOM
            port(top, net, "met2", x, PIN_Y)
        line(top, x, low - 0.13, high + 0.13)

    # supply straps joining every row's rails
    band_vss = draw_replica_band(top)
    for y in [row * HEIGHT for row in range(0, ROWS + 1, 2)] + [band_vss]:
        via1(top, VSS_STRAP_X, y, horizontal=True)
    line(top, VSS_STRAP_X, -0.13, band_vss + 0.13)
    for y in [row * HEIGHT for row in range(1, ROWS + 2, 2)]:
        via1(top, VDD_STRAP_X, y, horizontal=True)
    line(top, VDD_STRAP_X, HEIGHT - 0.13, (ROWS + 1) * HEIGHT + 0.13)

    # replica WL: out along the band on met1, back on met3, down the left side on met2
    far = snap(ARRAY_RIGHT - 0.3)
    rect(top, "met1", 0, RWL_Y - 0.115, ARRAY_RIGHT, RWL_Y + 0.115)
    via1(top, far, RWL_Y, horizontal=True)
    via2(top, far, RWL_Y)
    rect(top, "met3", RWL_X - 0.2, RWL_Y - 0.2, far + 0.2, RWL_Y + 0.2)
    via2(top, RWL_X, RWL_Y)
    line(top, RWL_X, LINE_BOTTOM, RWL_Y)
    port(top, "rwl", "met2", RWL_X, PIN_Y)

    # ports
    for row in range(ROWS):
        port(top, f"wl{row}", "met1", -0.5, row_y(row, OUTPUT_Y))
    port(top, "vss", "met1", -0.5, 0)
    port(top, "vdd", "met1", -0.5, HEIGHT)
    return top
