# BHARS macro layout

import json
import re
from collections import defaultdict

import gdstk

from layout import array as array_layout
from layout.cell import HEIGHT, VDD_X, VSS_X, WIDTH
from layout.controller import load_controller
from layout.devices import PORT_LABEL, port, rect, snap, square, via2, via3
from layout.row_decoder import LINE_BOTTOM, LINE_HALF

NAME = "bhars_macro"

# block origins in array coordinates
CONTROLLER = (-75.6, -36.0)
COLUMN_DECODER = (-27.1, -39.0)
DELAY = (-31.5, 33.0)
TOP = 66.2
BOTTOM = -45.8
RIGHT = 83.84

# column decoder pins, own coordinates: inputs start at x 0.04, outputs end at x 20.16
DECODER_INPUTS = {"col0": 29.65, "col1": 27.35, "wwl_en": 20.08, "wl_en": 10.69}
DECODER_OUTPUTS = {"col_n0": 29.19, "col_n1": 28.73, "col_n2": 28.27, "col_n3": 27.81,
                   "wwl0": 17.78, "wwl1": 17.32, "wwl2": 18.24, "wwl3": 21.0}
DECODER_RWWL = (0.18, 4.655)
DECODER_TRUNKS = {"vss": 0.9, "vdd": 1.65}
DECODER_TRUNK_TOP = 32.885

# delay pins, own coordinates
DELAY_INPUTS = {"rwl": 14.325, "rd": 14.785}
DELAY_SPEED = (2.4, 5.395)
DELAY_SAE = (14.3, 6.315)
DELAY_TRUNKS = {"vss": 0.9, "vdd": 1.65}

# channel between the controller and the decoders, one met2 track a net, left to right.
# din_q0 leaves the controller lowest, so it takes the first track and passes no din
# stack, and neighbouring din tracks land two data levels apart, so their stacks clear.
CHANNEL = {net: snap(-39.1 + 0.5 * index) for index, net in enumerate([
    "din_q0", "din_q1", "din_q2", "din_q3", "din_qn0", "din_qn1", "din_qn2", "din_qn3",
    "sae", "speed_q", "rd", "rwl", "row3", "row2", "row1", "row0", "wl_en", "pre_n",
    "col0", "col1", "wwl_en", "rwwl"])}
TRACK_WIDTH = 0.2
LEAD_WIDTH = 0.3

# leads under the row decoder, to its inputs and the array's pre_n
BAND = {"wl_en": -1.0, "row0": -1.72, "row1": -2.44, "row2": -3.16, "row3": -3.88, "pre_n": -4.6, "rwl": -5.32}
ROW_STUBS = {"row0": -13.3, "row1": -13.7, "row2": -14.1, "row3": -14.5, "rwl": -15.3, "wl_en": -5.6}
ROW_TURN = -12.5
PRE_N = (-2.75, -4.805)

# tracks between the column decoder and the array; the highest decoder pin takes the track
# farthest left, so no lead crosses a track on met2
BRIDGE = {"col_n0": -6.65, "col_n1": -6.2, "col_n2": -5.75, "col_n3": -5.3,
          "wwl3": -4.85, "wwl2": -4.4, "wwl0": -3.95, "wwl1": -3.5}

# sae joins the array's strap from the channel, dout leaves under the array
SAE_LEVEL = -41.0
DOUT_LEVELS = (-43.65, -44.27, -44.89, -45.51)
DOUT_PIN = -43.2

# array supply straps: met4 from the met5 stripes to the met3 straps under the sense amplifiers
ARRAY_STRAPS = {"vdd": (-2.6, 77.8), "vss": (-1.3, 76.4)}
STRAP_LEVELS = {"vdd": -41.8, "vss": -42.7}
STRIPE_RIGHT = 83.5
VIA4 = 0.8

# met4 straps over every column's met2 supply lines, with via stacks at these rows
COLUMNS = 16
STRAP_ROWS = (1, 5, 9, 13)
STRAP_SPAN = (0.6, 61.6)


class Wiring:
    """Draw straight straps and via stacks, and add up each net's wire by layer."""

    def __init__(self, cell):
        self.cell = cell
        self.lengths = defaultdict(lambda: defaultdict(float))

    def run(self, net, layer, points, width):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            rect(self.cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            self.lengths[net][layer] += abs(x1 - x0) + abs(y1 - y0)

    def stack(self, x, y, low, high):
        """Draw vias from met(low) up to met(high) at (x, y)."""
        if low <= 2 < high:
            via2(self.cell, x, y)
        if low <= 3 < high:
            via3(self.cell, x, y)
            if low <= 2:
                square(self.cell, "met3", x, y, 0.5)
        if low <= 4 < high:
            square(self.cell, "via4", x, y, VIA4)
            square(self.cell, "met4", x, y, VIA4 + 0.38)
            square(self.cell, "met5", x, y, VIA4 + 0.62)


def labels(cell, texttype=5):
    """Return {text: (x, y)} of a cell's own labels."""
    return {label.text: label.origin for label in cell.labels if label.texttype == texttype}


def controller_pins(controller):
    """Return the controller's pins on its left and right edges as {net: local y}."""
    left, right = {}, {}
    for text, (x, y) in labels(controller).items():
        if text in ("VDD", "VSS"):
            continue
        net = re.sub(r"\[(\d+)\]", r"\1", text)
        (left if x < 18 else right)[net] = snap(y)
    return left, right


def place(cell, block, origin):
    cell.add(gdstk.Reference(block, origin))


def draw_channel(wiring, right_pins):
    """Run every controller output and replica return down its own track to the blocks."""
    xc, yc = CONTROLLER
    xd, yd = COLUMN_DECODER
    xl, yl = DELAY
    edge = xc + 36.0
    ends = defaultdict(list)

    # controller leads on met3, from the pin's inner end
    for net, y in right_pins.items():
        x, level = CHANNEL[net], snap(yc + y)
        rect(wiring.cell, "met3", edge - 0.8, level - LEAD_WIDTH / 2, edge, level + LEAD_WIDTH / 2)
        wiring.run(net, "met3", [(edge, level), (x, level)], LEAD_WIDTH)
        via2(wiring.cell, x, level)
        ends[net].append(level)

    # din on met4 to the array's din lines
    for net in [name for name in CHANNEL if name.startswith("din")]:
        bit, side = int(net[-1]), int(net.startswith("din_qn"))
        level = array_layout.data_level(2 * bit + side)
        x = CHANNEL[net]
        wiring.stack(x, level, 2, 4)
        wiring.run(net, "met4", [(x, level), (array_layout.DATA_LEFT, level)], LEAD_WIDTH)
        ends[net].append(level)

    # row decoder inputs: met3 under the decoder, then a met2 jog up to each input line
    for net, level in BAND.items():
        x, stub = CHANNEL[net], ROW_STUBS.get(net)
        via2(wiring.cell, x, level)
        ends[net].append(level)
        if net == "pre_n":
            wiring.run(net, "met3", [(x, level), PRE_N[:1] + (level,)], LEAD_WIDTH)
            via2(wiring.cell, PRE_N[0], level)
            wiring.run(net, "met2", [(PRE_N[0], level), PRE_N], 0.26)
        elif net == "wl_en":
            wiring.run(net, "met3", [(x, level), (stub, level)], LEAD_WIDTH)
            via2(wiring.cell, stub, level)
            wiring.run(net, "met2", [(stub, level), (stub, LINE_BOTTOM)], 2 * LINE_HALF)
        else:
            wiring.run(net, "met3", [(x, level), (ROW_TURN, level)], LEAD_WIDTH)
            via2(wiring.cell, ROW_TURN, level)
            wiring.run(net, "met2", [(ROW_TURN, level), (stub, level), (stub, LINE_BOTTOM)], 2 * LINE_HALF)

    # column decoder inputs: met3 to its left side, met2 into the pin
    inputs = {net: (0.04, y) for net, y in DECODER_INPUTS.items()}
    inputs["rwwl"] = DECODER_RWWL
    for net, (px, py) in inputs.items():
        x, level = CHANNEL[net], snap(yd + py)
        outside = snap(xd - 0.5)
        via2(wiring.cell, x, level)
        wiring.run(net, "met3", [(x, level), (outside, level)], LEAD_WIDTH)
        via2(wiring.cell, outside, level)
        wiring.run(net, "met2", [(outside, level), (snap(xd + px + 0.07), level)], 0.14)
        ends[net].append(level)

    # delay inputs on met2 straight off their tracks, speed_q on met4 to the speed trunk
    for net, py in DELAY_INPUTS.items():
        x, level = CHANNEL[net], snap(yl + py)
        wiring.run(net, "met2", [(x, level), (snap(xl + 0.11), level)], 0.14)
        ends[net].append(level)
    x, level = CHANNEL["speed_q"], snap(yl + DELAY_SPEED[1])
    wiring.stack(x, level, 2, 4)
    wiring.run("speed_q", "met4", [(x, level), (snap(xl + DELAY_SPEED[0]), level)], LEAD_WIDTH)
    via3(wiring.cell, snap(xl + DELAY_SPEED[0]), level)
    ends["speed_q"].append(level)

    # sae from the delay's pad over the delay on met4, down its track, and on met3 to the array
    x, level = CHANNEL["sae"], snap(yl + DELAY_SAE[1])
    pad = snap(xl + DELAY_SAE[0])
    via3(wiring.cell, pad, level)
    wiring.run("sae", "met4", [(pad, level), (x, level)], LEAD_WIDTH)
    wiring.stack(x, level, 2, 4)
    via2(wiring.cell, x, SAE_LEVEL)
    wiring.run("sae", "met3", [(x, SAE_LEVEL), (array_layout.BUS_LEFT, SAE_LEVEL)], 0.4)
    ends["sae"] += [level, SAE_LEVEL]

    # the tracks themselves
    for net, levels in ends.items():
        wiring.run(net, "met2", [(CHANNEL[net], min(levels)), (CHANNEL[net], max(levels))], TRACK_WIDTH)


def draw_bridge(wiring):
    """Join the column decoder's WWL and column-select outputs to the array's met3 buses."""
    xd, yd = COLUMN_DECODER
    levels = dict(zip([f"wwl{w}" for w in range(4)], array_layout.WWL_LEVELS))
    levels.update(zip([f"col_n{w}" for w in range(4)], array_layout.SELECT_LEVELS))
    for net, x in BRIDGE.items():
        pin = snap(yd + DECODER_OUTPUTS[net])
        wiring.run(net, "met2", [(snap(xd + 20.09), pin), (x, pin)], 0.14)
        wiring.run(net, "met2", [(x, pin), (x, levels[net])], TRACK_WIDTH)
        via2(wiring.cell, x, levels[net], narrow=True)
        wiring.run(net, "met3", [(x, levels[net]), (array_layout.BUS_LEFT, levels[net])], array_layout.BUS3_WIDTH)


def draw_outputs(wiring, array_pins):
    """Bring dout0..3 down from the sense amplifiers and left under the array to the macro's edge."""
    left = CONTROLLER[0]
    for bit, level in enumerate(DOUT_LEVELS):
        net = f"dout{bit}"
        x = snap(array_pins[net][0])
        wiring.run(net, "met2", [(x, DOUT_PIN), (x, level)], 0.26)
        wiring.stack(x, level, 2, 4)
        wiring.run(net, "met4", [(x, level), (left + 0.15, level)], LEAD_WIDTH)


def draw_supplies(wiring, controller):
    """Carry the controller's met5 stripes across the macro and tie every block to them."""
    cell = wiring.cell
    xc, yc = CONTROLLER
    stripes = {"vdd": [], "vss": []}
    # the flow draws its stripes as paths, with a pin rectangle over each
    for polygon in controller.polygons:
        if (polygon.layer, polygon.datatype) != PORT_LABEL["met5"]:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = snap(yc + (y0 + y1) / 2)
        net = "vdd" if round(y0, 2) in (29.12, 56.32, 83.52) else "vss"
        stripes[net].append(centre)
        rect(cell, "met5", xc + x1 - 0.5, yc + y0, STRIPE_RIGHT, yc + y1)
        wiring.lengths[net]["met5"] += STRIPE_RIGHT - (xc + x1)

    # column decoder and delay: via stacks onto their met3 trunks where a stripe crosses them
    xd, yd = COLUMN_DECODER
    xl, yl = DELAY
    for net in ("vdd", "vss"):
        for x0, y0, trunk, low, high in ((xd, yd, DECODER_TRUNKS[net], yd + 0.2, yd + DECODER_TRUNK_TOP - 0.16),
                                         (xl, yl, DELAY_TRUNKS[net], yl + 0.2, yl + 18.6)):
            x = snap(x0 + trunk)
            for y in stripes[net]:
                if low - 0.4 < y < high + 0.4:
                    landing = snap(min(max(y, low), high))
                    via3(cell, x, landing)
                    wiring.stack(x, y, 4, 5)
                    rect(cell, "met4", x - 0.2, min(y, landing) - 0.165, x + 0.2, max(y, landing) + 0.165)

    # array: met4 from the stripe below the din buses down to the straps under the sense amplifiers
    for net, xs in ARRAY_STRAPS.items():
        top = max(y for y in stripes[net] if y < -5.5)
        for x in xs:
            wiring.stack(x, top, 4, 5)
            wiring.run(net, "met4", [(x, top), (x, STRAP_LEVELS[net])], 0.4)
            via3(cell, x, STRAP_LEVELS[net])
    draw_array_straps(wiring, stripes)
    return stripes


def draw_array_straps(wiring, stripes):
    """Strap each column's met2 vdd and vss lines on met4, down to them at a few rows and up to the stripes."""
    low, high = STRAP_SPAN
    for column in range(COLUMNS):
        for net, offset in (("vss", VSS_X), ("vdd", VDD_X)):
            x = snap(column * WIDTH + offset)
            wiring.run(net, "met4", [(x, low), (x, high)], 0.4)
            crossings = [y for y in stripes[net] if low + 1 < y < high - 1]
            rows = [snap((row + 0.5) * HEIGHT) for row in STRAP_ROWS]
            for y in crossings + [y for y in rows if min(abs(y - c) for c in crossings) > 1.0]:
                wiring.stack(x, y, 2, 4)
            for y in crossings:
                wiring.stack(x, y, 4, 5)


def draw_ports(cell, controller, left_pins, stripes):
    """Label every port on the macro's left edge over a drawn pin shape."""
    xc, yc = CONTROLLER

    def pin(name, layer, x0, y0, x1, y1):
        number, datatype = PORT_LABEL[layer]
        rect(cell, layer, x0, y0, x1, y1)
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
        port(cell, name, layer, (x0 + x1) / 2, (y0 + y1) / 2)

    for net, y in left_pins.items():
        pin(net, "met3", xc, yc + y - 0.15, xc + 0.8, yc + y + 0.15)
    for bit, level in enumerate(DOUT_LEVELS):
        pin(f"dout{bit}", "met4", xc, level - 0.15, xc + 0.8, level + 0.15)

    # one stripe of each supply runs on to the left edge
    for net in ("vdd", "vss"):
        y = min(stripes[net])
        rect(cell, "met5", xc, y - 0.8, xc + 3.0, y + 0.8)
        pin(net, "met5", xc, y - 0.8, xc + 1.6, y + 0.8)


def draw_macro(lib, array, row_decoder, column_decoder, delay):
    """Place the blocks and join them; return the macro, translated to a lower-left corner at (0, 0)."""
    controller = load_controller(lib)
    cell = lib.new_cell(NAME)
    place(cell, array, (0, 0))
    place(cell, row_decoder, (0, 0))
    place(cell, column_decoder, COLUMN_DECODER)
    place(cell, delay, DELAY)
    place(cell, controller, CONTROLLER)

    wiring = Wiring(cell)
    left_pins, right_pins = controller_pins(controller)
    draw_channel(wiring, right_pins)
    draw_bridge(wiring)
    draw_outputs(wiring, labels(array))
    stripes = draw_supplies(wiring, controller)
    draw_ports(cell, controller, left_pins, stripes)
    rect(cell, "boundary", CONTROLLER[0], BOTTOM, RIGHT, TOP)

    # lower-left corner to the origin
    shift = (-CONTROLLER[0], -BOTTOM)
    for polygon in cell.polygons:
        polygon.translate(*shift)
    for label in cell.labels:
        label.origin = (snap(label.origin[0] + shift[0]), snap(label.origin[1] + shift[1]))
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + shift[0]), snap(reference.origin[1] + shift[1]))

    wires = defaultdict(dict)
    for source in (array_layout.WIRES, wiring.lengths):
        for net, layers in source.items():
            for layer, length in layers.items():
                if layer in ("met1", "met2", "met3", "met4"):
                    wires[net][layer] = round(wires[net].get(layer, 0.0) + length, 2)
    return cell, {"wires": {net: wires[net] for net in sorted(wires)}}


def write_wires(wires, path):
    path.write_text(json.dumps(wires, indent=1) + "\n")
