# BHARS sense amplifier layout

import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_devices import Box, CUT, cut_centres, poly_contact, port, rect, snap, square, via1  # noqa: E402

NAME = "bhars_sense"
PORTS = ("sbl", "sblb", "sae", "dout", "vdd", "vss")
TOP_PINS = ("sbl", "sblb", "vdd", "vss")

# Ports run on met1 trunks from the cell's edge inwards, the nets common to both halves
# on each side. The latch's own nets run on met3 over the middle of the rows, which keeps
# their tracks short; left mirrors right about the axis.
LEFT_TRUNKS = ("dout", "sae", "vdd", "vss", "sbl")
RIGHT_TRUNKS = ("dout", "sae", "vdd", "vss", "sblb")
MIDDLE_TRUNKS = ("q", "outl", "dil", "tail", "dir", "outr", "qb")
MET3 = (70, 20)
VIA2 = (69, 44)
MIDDLE_PITCH = 0.8
MIDDLE_WIDTH = 0.4
MIRROR = {"dil": "dir", "outl": "outr", "q": "qb", "sbl": "sblb"}
MIRROR.update({right: left for left, right in MIRROR.items()})
TRACK_ORDER = ("vss", "vdd", "sae", "dout", "sbl", "q", "outl", "dil", "tail",
               "dir", "outr", "qb", "sblb", "sset", "sreset")

TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
TRUNK_WIDTH = 0.17
TRACK_WIDTH = 0.14
TAP_WIDTH = 0.41
TAP_GAP = 0.5              # tap to diffusion; the two implants meet halfway
ISLAND_GAP = 0.27
CONTACT_DROP = 0.33        # gate contact centre below the diffusion, clears p-diff by 0.235
ENDCAP = 0.15
MARGIN = 0.3


@dataclass
class Island:
    """One diffusion: nets and (gate net, length) pairs in turn, left to right."""
    width: float
    chain: list


@dataclass
class Row:
    kind: str
    islands: list
    sd: float = 0.30
    tap: bool = True
    centred: int = 0           # islands, from the left, that sit symmetric about the axis (0: all)
    up: dict = field(default_factory=dict)      # S/D drops: x -> net
    down: dict = field(default_factory=dict)    # gate drops: x -> net


def g(net, length):
    return (net, length)


# Rows from the bottom. Each matched pair is a common-centroid quad over two rows, and each
# row is the mirror image of itself with left and right nets swapped. A dummy has gate,
# source and drain on one net: the rail where the row ends on one, else the end node.
def floorplan():
    p_sr = Island(0.84, ["vdd", g("outl", 0.15), "q", g("qb", 0.15), "vdd",
                         g("q", 0.15), "qb", g("outr", 0.15), "vdd"])
    p_out = Island(2.0, ["vdd", g("qb", 0.15), "dout"])
    p_reset = [Island(0.42, ["outl", g("sae", 0.15), "vdd", g("sae", 0.15), "dil"]),
               Island(0.42, ["dir", g("sae", 0.15), "vdd", g("sae", 0.15), "outr"])]
    p_latch_low = [Island(0.5, ["vdd", g("vdd", 0.3), "vdd", g("outl", 0.3), "outr"]),
                   Island(0.5, ["outl", g("outr", 0.3), "vdd", g("vdd", 0.3), "vdd"])]
    p_latch_high = [Island(0.5, ["vdd", g("vdd", 0.3), "vdd", g("outr", 0.3), "outl"]),
                    Island(0.5, ["outr", g("outl", 0.3), "vdd", g("vdd", 0.3), "vdd"])]
    n_sr = Island(0.84, ["q", g("qb", 0.15), "sset", g("outl", 0.15), "vss",
                         g("outr", 0.15), "sreset", g("q", 0.15), "qb"])
    n_out = Island(1.0, ["vss", g("qb", 0.15), "dout"])
    n_latch_low = [Island(0.75, ["dir", g("dir", 0.3), "dir", g("outl", 0.3), "outr"]),
                   Island(0.75, ["outl", g("outr", 0.3), "dil", g("dil", 0.3), "dil"])]
    n_latch_high = [Island(0.75, ["dil", g("dil", 0.3), "dil", g("outr", 0.3), "outl"]),
                    Island(0.75, ["outr", g("outl", 0.3), "dir", g("dir", 0.3), "dir"])]
    n_pair_low = [Island(0.5, ["dir", g("dir", 0.5), "dir", g("sblb", 0.5), "tail",
                               g("sbl", 0.5), "dil", g("dil", 0.5), "dil"])]
    n_pair_high = [Island(0.5, ["vss", g("vss", 0.5), "vss", g("sae", 0.3), "tail", g("sbl", 0.5), "dil"]),
                   Island(0.5, ["dir", g("sblb", 0.5), "tail", g("sae", 0.3), "vss", g("vss", 0.5), "vss"])]
    return [
        Row("n", [n_sr, n_out], sd=0.36, centred=1),
        Row("p", [p_sr, p_out], sd=0.36, centred=1),
        Row("p", p_latch_low),
        Row("p", p_latch_high, tap=False),
        Row("p", p_reset, sd=0.36, tap=False),
        Row("n", n_latch_low),
        Row("n", n_latch_high, tap=False),
        Row("n", n_pair_low, tap=False),
        Row("n", n_pair_high),
    ]


def rail(kind):
    return "vdd" if kind == "p" else "vss"


def place_columns(row, x0):
    """Set the x of every S/D column and gate in a row; return the island spans."""
    spans = []
    x = x0 + TAP_WIDTH + TAP_GAP if row.tap else x0
    for island in row.islands:
        start, columns, gates = x, [], []
        position = x + row.sd / 2
        for item in island.chain:
            if isinstance(item, tuple):
                net, length = item
                gates.append((snap(position + row.sd / 2 + length / 2), net, length))
                position += row.sd + length
            else:
                columns.append((snap(position), item))
        x = position - row.sd / 2 + row.sd
        spans.append((island, snap(start), snap(x), columns, gates))
        x += ISLAND_GAP
    return spans


def column_cuts(y, width):
    return cut_centres(y, y + width, 0.08)


def draw_row(cell, row, x0, y, shared):
    """Draw one row with its diffusion's bottom at y; fill row.up and row.down with the drops."""
    spans = place_columns(row, x0)
    top = max(island.width for island in row.islands)
    contact_y = snap(y - CONTACT_DROP)
    implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")

    # taps at both ends, so the row stays symmetric
    if row.tap:
        height = row.islands[0].width
        last = spans[-1][2]
        for left, implant_x0, implant_x1 in ((x0, x0 - 0.125, x0 + TAP_WIDTH + TAP_GAP / 2),
                                             (last + TAP_GAP, last + TAP_GAP / 2, last + TAP_GAP + TAP_WIDTH + 0.125)):
            rect(cell, "tap", left, y, left + TAP_WIDTH, y + height)
            centre = snap(left + TAP_WIDTH / 2)
            draw_column(cell, centre, cut_centres(y, y + height, 0.12))
            row.up[centre] = rail(row.kind)
            rect(cell, tap_implant, implant_x0, y - 0.125, implant_x1, y + height + 0.125)

    # islands, gates and contacts
    for island, start, end, columns, gates in spans:
        rect(cell, "diff", start, y, end, y + island.width)
        rows = column_cuts(y, island.width)
        for x, net in columns:
            if shared[net] > 1:
                draw_column(cell, x, rows)
                row.up[x] = net
        for x, net, length in gates:
            rect(cell, "poly", x - length / 2, contact_y, x + length / 2, y + island.width + ENDCAP)
            poly_contact(cell, x, contact_y, top="met1", npc=False)
            row.down[x] = net

    # npc over every gate contact of the row
    gate_xs = sorted(row.down)
    rect(cell, "npc", gate_xs[0] - 0.185, contact_y - 0.185, gate_xs[-1] + 0.185, contact_y + 0.185)

    # implant over the islands
    left = spans[0][1] - (TAP_GAP / 2 if row.tap else 0.125)
    rect(cell, implant, left, y - 0.125, spans[-1][2] + 0.125, y + top + 0.125)
    row.bottom, row.top = y, snap(y + top)
    return {"bottom": y, "top": y + top, "contact": contact_y}


def row_width(row):
    end = place_columns(row, 0.0)[-1][2]
    return snap(end + (TAP_GAP + TAP_WIDTH) * 2 if row.tap else end)


def row_left(row, axis):
    """Return the row's left edge that puts its centred islands symmetric about the axis."""
    if not row.centred:
        return snap(axis - row_width(row) / 2)
    spans = place_columns(row, 0.0)
    return snap(axis - (spans[0][1] + spans[row.centred - 1][2]) / 2)


def draw_column(cell, x, rows):
    """Contact a source, drain or tap column up to met1."""
    for centre in rows:
        square(cell, "licon", x, centre, CUT)
        square(cell, "mcon", x, centre, CUT)
    rect(cell, "li1", x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165)
    low, high = rows[0] - 0.145, rows[-1] + 0.145
    if high - low < 0.37:
        low, high = (low + high) / 2 - 0.185, (low + high) / 2 + 0.185
    rect(cell, "met1", x - 0.115, low, x + 0.115, high)


def stack(up, down):
    """Order one channel's tracks bottom up, one per net where the drops allow.

    A drop from the row below must end under any drop of another net from the row
    above that it would touch, so those pairs set the order. Where they cannot all
    hold, the two rows get tracks of their own, as two channels would.
    """
    order = {net: TRACK_ORDER.index(net) for net in {*up.values(), *down.values()}}
    after = {net: set() for net in order}
    for x_up, net_up in up.items():
        for x_down, net_down in down.items():
            if net_up != net_down and abs(x_up - x_down) < 0.41:
                after[net_up].add(net_down)
    levels, waiting = [], {net: 0 for net in order}
    for targets in after.values():
        for net in targets:
            waiting[net] += 1
    ready = [net for net, count in waiting.items() if not count]
    while ready:
        partner = MIRROR.get(levels[-1][0]) if levels else None
        net = partner if partner in ready else min(ready, key=order.get)
        ready.remove(net)
        sides = ({"up"} if net in up.values() else set()) | ({"down"} if net in down.values() else set())
        levels.append((net, sides))
        for target in after[net]:
            waiting[target] -= 1
            if not waiting[target]:
                ready.append(target)
    if len(levels) < len(order):
        levels = [(net, {"up"}) for net in sorted(set(up.values()), key=order.get)]
        levels += [(net, {"down"}) for net in sorted(set(down.values()), key=order.get)]
    return levels


def draw_sense(lib):
    """Draw bhars_sense into lib; return the cell and its pins.

    sbl, sblb, vdd and vss are met1 Boxes at the top edge; sae and dout are
    ("met1", x, y) at the bottom edge. vdd, vss, sae and dout have a second trunk
    at the mirror position on the right.
    """
    cell = lib.new_cell(NAME)
    rows = floorplan()

    # nets that need a contact: used by more than one terminal
    shared = Counter()
    for row in rows:
        for island in row.islands:
            for item in island.chain:
                shared[item[0] if isinstance(item, tuple) else item] += 1
    for net in PORTS:
        shared[net] += 2

    # first pass for the drops of every row, about an axis at x = 0
    for row in rows:
        draw_row(gdstk.Cell("probe"), row, row_left(row, 0.0), 0.0, shared)
    channels = [stack(rows[index - 1].up if index else {}, rows[index].down if index < len(rows) else {})
                for index in range(len(rows) + 1)]
    uses = Counter(net for levels in channels for net, _ in levels)
    trunks = {net for net in uses if uses[net] > 1 or net in PORTS}
    left = [net for net in LEFT_TRUNKS if net in trunks]
    right = [net for net in RIGHT_TRUNKS if net in trunks]
    middle = [net for net in MIDDLE_TRUNKS if net in trunks]
    missing = trunks - {*left, *right, *middle}
    if missing:
        raise ValueError(f"no trunk for {', '.join(sorted(missing))}")
    half = max(max(-row_left(row, 0.0), row_left(row, 0.0) + row_width(row)) for row in rows)
    inner_left = MARGIN + TRUNK_PITCH * len(left)
    axis = snap(inner_left + MARGIN + half)
    trunk_x = {net: [snap(MARGIN + TRUNK_PITCH * i + TRUNK_WIDTH / 2)] for i, net in enumerate(left)}
    inner_right = snap(2 * axis - inner_left + TRUNK_PITCH - TRUNK_WIDTH / 2)
    for i, net in enumerate(reversed(right)):
        trunk_x.setdefault(net, []).append(snap(inner_right + TRUNK_PITCH * i))
    width = snap(max(max(xs) for xs in trunk_x.values()) + TRUNK_WIDTH / 2 + MARGIN)
    for i, net in enumerate(middle):
        trunk_x[net] = [snap(axis + MIDDLE_PITCH * (i - (len(middle) - 1) / 2))]

    # channels and rows, bottom up
    tracks = []
    y = 0.6
    for index, levels in enumerate(channels):
        level_y = {(net, side): snap(y + TRACK_PITCH * i) for i, (net, sides) in enumerate(levels) for side in sorted(sides)}
        drops = []
        if index:
            below = rows[index - 1]
            for x, net in below.up.items():
                level = level_y[(net, "up")]
                rect(cell, "met1", x - 0.115, below.bottom + 0.1, x + 0.115, level)
                drops.append((x, net, level))
        if index < len(rows):
            row = rows[index]
            contact_y = y + TRACK_PITCH * max(len(levels) - 1, 0) + 0.6
            row.up, row.down = {}, {}
            shape = draw_row(cell, row, row_left(row, axis), snap(contact_y + CONTACT_DROP), shared)
            for x, net in row.down.items():
                level = level_y[(net, "down")]
                rect(cell, "met1", x - 0.115, level, x + 0.115, shape["contact"])
                drops.append((x, net, level))
            y = shape["top"] + 0.45
        else:
            y += TRACK_PITCH * len(levels)

        # vias; two drops of one net closer than the via spacing share one via
        placed = {}
        for x, net, level in sorted(drops):
            last = placed.get((net, level))
            if last is not None and x - last < 0.41:
                rect(cell, "met1", last, level - 0.16, x, level + 0.16)
                continue
            via1(cell, x, level)
            placed[(net, level)] = x
        for (net, level), xs in group({(x, net, level): (net, level) for x, net, level in drops}).items():
            side = next(side for (name, side), at in level_y.items() if name == net and at == level)
            tracks.append(((index, side), net, level, [x for x, _, _ in xs]))
    height = snap(y - TRACK_PITCH + 0.45)

    # met2 tracks out to their trunks; a matched net's track also covers the mirror image of its partner's
    spans, reach = {}, {}
    for channel, net, level, xs in tracks:
        for x in trunk_x.get(net, []):
            (via2 if net in middle else via1)(cell, x, level)
            for near in xs:
                if abs(near - x) < 0.6:
                    rect(cell, "met2", min(near, x), level - 0.16, max(near, x), level + 0.16)
            xs.append(x)
            low, high = spans.get(net, (level, level))
            spans[net] = (min(low, level), max(high, level))
        reach[(channel, net)] = (min(xs), max(xs))
    for channel, net, level, xs in tracks:
        low, high = reach[(channel, net)]
        if (channel, MIRROR.get(net)) in reach:
            other_low, other_high = reach[(channel, MIRROR[net])]
            low, high = min(low, snap(2 * axis - other_high)), max(high, snap(2 * axis - other_low))
        rect(cell, "met2", low, level - TRACK_WIDTH / 2, high, level + TRACK_WIDTH / 2)

    # met1 trunks and port labels
    pins = {}
    for net, xs in trunk_x.items():
        low, high = spans[net]
        if net in TOP_PINS:
            high = height
        if net in ("sae", "dout", "vdd", "vss"):
            low = 0.0
        for x in xs:
            if net in middle:
                layer(cell, MET3, x - MIDDLE_WIDTH / 2, low - 0.2, x + MIDDLE_WIDTH / 2, high + 0.2)
            else:
                rect(cell, "met1", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        x = xs[0]
        if net in TOP_PINS:
            pins[net] = Box(snap(x - TRUNK_WIDTH / 2), snap(height - 0.5), snap(x + TRUNK_WIDTH / 2), height)
            port(cell, net, "met1", x, height - 0.25)
        elif net in PORTS:
            pins[net] = ("met1", x, 0.25)
            port(cell, net, "met1", x, 0.25)

    # nwell over the pfet rows, boundary
    pfets = [row for row in rows if row.kind == "p"]
    low = min(row.bottom for row in pfets)
    high = max(row.top for row in pfets)
    left_edge = min(row_left(row, axis) for row in pfets)
    right_edge = max(row_left(row, axis) + row_width(row) for row in pfets)
    rect(cell, "nwell", left_edge - 0.2, low - 0.2, right_edge + 0.2, high + 0.2)
    rect(cell, "boundary", 0, 0, width, height)
    return cell, pins


def layer(cell, number, x0, y0, x1, y1):
    """Draw a rectangle on a layer that layout_devices does not name."""
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number[0], datatype=number[1]))


def via2(cell, x, y):
    """Draw a met2-to-met3 via at (x, y) with its met2 pad."""
    layer(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    layer(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def group(drops):
    found = {}
    for x, net in drops.items():
        found.setdefault(net, []).append(x)
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = draw_sense(lib)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{NAME}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
    for name, pin in pins.items():
        print(f"  {name}: {pin}")
    lib.write_gds(folder / f"{NAME}.gds")
    print(f"wrote {folder / (NAME + '.gds')}")


if __name__ == "__main__":
    main()
