# BHARS column decoder layout

import gdstk

from layout.band import RAIL_WIDTH, Island, draw_band, fingers, g, trunk, usage, via2
from layout.devices import LAYERS, port, rect, snap, via1

NAME = "bhars_column_decoder"
LEFT = 0.1
WIDTH = 20.0
SELECT = {0: ("col0_n", "col1_n"), 1: ("col0", "col1_n"), 2: ("col0_n", "col1"), 3: ("col0", "col1")}

# replica WWL: the met3 run across the periphery row and the met2 run down a column
MET3_LENGTH = 84.0
MET2_LENGTH = 62.0
MET3_WIDTH = 0.3
MET3_PITCH = 0.7
MET2_WIDTH = 0.14
MET2_PITCH = 0.35
LOAD_FINGERS = 32
LOAD_WIDTH = 3.1           # 32 x 3.1 um, the schematic's eight gates of 12.4 um


def driver(select, enable, out, tag):
    """Return the p and n islands of one WWL driver, a NAND2 and a wide inverter."""
    p = [Island(1.5, ["vdd", g(select), f"wwl_n{tag}", g(enable), "vdd"]),
         Island(2.0, fingers("vdd", f"wwl_n{tag}", out, 4))]
    n = [Island(2.0, [f"wwl_n{tag}", g(enable), f"drive_s{tag}", g(select), "vss"]),
         Island(1.5, fingers("vss", f"wwl_n{tag}", out, 2))]
    return p, n


def floorplan():
    # address inverters, mux-select NAND2s and the select inverters
    select_p = [Island(0.84, ["col0_n", g("col0"), "vdd", g("col1"), "col1_n"])]
    select_n = [Island(0.42, ["col0_n", g("col0"), "vss", g("col1"), "col1_n"])]
    for k, (a, b) in SELECT.items():
        select_p.append(Island(1.26, ["vdd", g(a), f"col_n{k}", g(b), "vdd"]))
        select_n.append(Island(1.26, [f"col_n{k}", g(a), f"sel{k}_s", g(b), "vss"]))
    for pair in ((0, 1), (2, 3)):
        first, second = pair
        select_p.append(Island(0.84, [f"sel{first}", g(f"col_n{first}"), "vdd", g(f"col_n{second}"), f"sel{second}"]))
        select_n.append(Island(0.42, [f"sel{first}", g(f"col_n{first}"), "vss", g(f"col_n{second}"), f"sel{second}"]))

    # WWL drivers
    drivers = {"p": [], "n": []}
    for k in range(4):
        dp, dn = driver(f"sel{k}", "wwl_en", f"wwl{k}", k)
        drivers["p"] += dp
        drivers["n"] += dn

    # replica enable stage, its wwl_en-like load and the replica driver
    replica_p = [Island(0.42, ["vdd", g("vdd"), "rwwl_en_n", g("wl_en", 0.35), "vdd", g("rwwl_en_n"), "rwwl_en"]),
                 Island(1.5, fingers("vdd", "rwwl_en", "vdd", 3))]
    replica_n = [Island(0.42, ["rwwl_en_n", g("wl_en"), "rwwl_en_s", g("vdd"), "vss", g("rwwl_en_n", 0.35), "rwwl_en"]),
                 Island(2.0, fingers("vss", "rwwl_en", "vss", 3))]
    dp, dn = driver("vdd", "rwwl_en", "rwwl", "r")
    replica = {"p": replica_p + dp, "n": replica_n + dn}

    loads = {"n": [Island(LOAD_WIDTH, fingers("vss", "rwwl", "vss", LOAD_FINGERS))]}
    return loads, replica, drivers, {"p": select_p, "n": select_n}


def serpentine(cell, layer_name, x0, x1, start, pitch, width, length):
    """Draw runs from start = (x, y) downwards, turning at x0 and x1; return the far end and the drawn length."""
    x, y = start
    drawn = 0.0
    while True:
        target = x0 if abs(x - x1) < abs(x - x0) else x1
        run = min(abs(target - x), length - drawn)
        end = x + run if target > x else x - run
        draw(cell, layer_name, min(x, end) - width / 2, y - width / 2, max(x, end) + width / 2, y + width / 2)
        drawn += run
        if drawn >= length - 1e-6:
            return snap(end), snap(y), drawn
        draw(cell, layer_name, end - width / 2, y - pitch - width / 2, end + width / 2, y + width / 2)
        drawn += pitch
        x, y = end, y - pitch


def draw(cell, layer_name, x0, y0, x1, y1):
    rect(cell, layer_name, x0, y0, x1, y1)


def draw_column_decoder(lib):
    """Draw bhars_column_decoder into lib; return the cell and the replica WWL's met3 and met2 lengths."""
    cell = lib.new_cell(NAME)
    loads, replica, drivers, select = floorplan()
    bands = [loads, replica, drivers, select]
    used = usage(bands)
    for net in ("col0", "col1", "wwl_en", "wl_en", "rwwl", *(f"col_n{k}" for k in range(4)),
                *(f"wwl{k}" for k in range(4))):
        used[net] += 2
    x0, x1 = 0.0, WIDTH
    rows_x0 = LEFT

    # met3 trunks of the supplies and the selects
    trunks = {"vss": 0.9, "vdd": 1.65, "sel0": 9.4, "sel1": 10.15, "sel2": 10.9, "sel3": 11.65}

    # loads at the bottom, then the replica stage, the drivers and the selects, each band
    # sharing a rail with the one below
    geometry = [draw_band(cell, 0.0, rows_x0, x1, loads, used, {})]
    run_top = snap(geometry[0]["top"] + 0.3)
    riser_x = snap(x1 - 0.4)
    pins = [f"wwl{k}" for k in range(4)] + [f"col_n{k}" for k in range(4)] + ["rwwl"]
    inputs = ["col0", "col1", "wwl_en", "wl_en"]
    y = snap(run_top + 0.5)
    for rows, flip in ((replica, False), (drivers, True), (select, False)):
        band = draw_band(cell, y, rows_x0, x1, rows, used, trunks, right_pins=pins, left_pins=inputs, flip=flip)
        geometry.append(band)
        y = snap(band["top"] - RAIL_WIDTH)
    top = geometry[-1]["top"]
    first_logic = geometry[1]
    for net, x in trunks.items():
        if net in ("vdd", "vss"):
            low, high = first_logic["vss"] - 0.2, geometry[-1]["vdd"] + 0.2
        else:
            levels = [level for band in geometry[1:] for name, (_, _, level) in band["tracks"].items() if name == net]
            low, high = min(levels) - 0.2, max(levels) + 0.2
        trunk(cell, x, low, high)

    # the vss trunk reaches down to the load band's rail
    trunk(cell, trunks["vss"], geometry[0]["vss"] - 0.2, first_logic["vss"])
    via1(cell, trunks["vss"], geometry[0]["vss"], horizontal=True)
    via2(cell, trunks["vss"], geometry[0]["vss"])

    # replica WWL: a met3 riser from the driver, met3 runs over the loads, then met2 runs
    # below them and up to the load gates' track
    driver_level = first_logic["tracks"]["rwwl"][2]
    drawn_before = len(cell.polygons)
    via2(cell, riser_x, driver_level)
    rect(cell, "met3", riser_x - MET3_WIDTH / 2, run_top - MET3_WIDTH / 2, riser_x + MET3_WIDTH / 2, driver_level)
    riser = driver_level - run_top
    left_turn = snap(trunks["vss"] + 0.8)
    end_x, end_y, _ = serpentine(cell, "met3", left_turn, riser_x, (riser_x, run_top), MET3_PITCH,
                                          MET3_WIDTH, MET3_LENGTH - riser)
    via2(cell, end_x, end_y)
    first_run = snap(end_y - MET2_PITCH)
    rect(cell, "met2", end_x - MET2_WIDTH / 2, first_run, end_x + MET2_WIDTH / 2, end_y)
    load_track = geometry[0]["tracks"]["rwwl"]
    return_x = snap(rows_x0 + 0.15)
    budget = MET2_LENGTH - MET2_PITCH - (load_track[2] - geometry[0]["vss"])
    far_x, far_y, _ = serpentine(cell, "met2", left_turn, riser_x, (end_x, first_run), MET2_PITCH,
                                          MET2_WIDTH, budget)
    if far_y < geometry[0]["vss"] + 0.6:
        raise ValueError("the met2 run of the replica WWL reaches the load band's rail")
    rect(cell, "met2", return_x - MET2_WIDTH / 2, far_y - MET2_WIDTH / 2, far_x, far_y + MET2_WIDTH / 2)
    rect(cell, "met2", return_x - MET2_WIDTH / 2, far_y, return_x + MET2_WIDTH / 2, load_track[2])
    rect(cell, "met2", return_x - MET2_WIDTH / 2, load_track[2] - 0.07, load_track[0], load_track[2] + 0.07)

    # measure the drawn line as its merged area over its width
    replica = cell.polygons[drawn_before:]
    replica_length = []
    for (number, datatype), width in ((LAYERS["met3"], MET3_WIDTH), (LAYERS["met2"], MET2_WIDTH)):
        shapes = [shape for shape in replica if (shape.layer, shape.datatype) == (number, datatype)]
        replica_length.append(snap(sum(shape.area() for shape in gdstk.boolean(shapes, [], "or")) / width))

    # ports
    for net in ("vdd", "vss"):
        port(cell, net, "met1", rows_x0 + 0.3 if net == "vss" else x1 - 0.3,
              geometry[-1][net] if net == "vdd" else geometry[0]["vss"])
    for band in geometry[1:]:
        for net, (low, high, level) in band["tracks"].items():
            if net in inputs:
                port(cell, net, "met2", low, level)
            elif net in pins[:-1]:
                port(cell, net, "met2", x1 - 0.1, level)
    port(cell, "rwwl", "met2", load_track[0], load_track[2])
    rect(cell, "boundary", x0, 0.0, x1, top)
    return cell, tuple(replica_length)
