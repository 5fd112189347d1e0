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

# met1 trunks from the cell's edge inwards. The left half mirrors the right, and nets
# common to both halves get a trunk on each side, so both halves see the same coupling.
LEFT_TRUNKS = ("dout", "sae", "vdd", "vss", "sbl", "q", "outl", "dil", "tail")
RIGHT_TRUNKS = ("dout", "sae", "vdd", "vss", "sblb", "qb", "outr", "dir", "tail")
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


def ordered(nets):
    """Put the nets of one channel in order, the left half of the latch mirroring the right."""
    return sorted(set(nets), key=TRACK_ORDER.index)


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

    # first pass for the nets of every channel
    for row in rows:
        draw_row(gdstk.Cell("probe"), row, 0.0, 0.0, shared)
    channels = {}
    for index, row in enumerate(rows):
        channels[(index, "down")] = ordered(row.down.values())
        channels[(index, "up")] = ordered(row.up.values())
    uses = Counter(net for nets in channels.values() for net in nets)
    trunks = {net for net in uses if uses[net] > 1 or net in PORTS}
    left = [net for net in LEFT_TRUNKS if net in trunks]
    right = [net for net in RIGHT_TRUNKS if net in trunks]
    missing = trunks - {*left, *right}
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

    # rows and tracks, bottom up
    tracks = []
    y = 0.6
    for index, row in enumerate(rows):
        row.up, row.down = {}, {}
        track_y = {}
        for net in channels[(index, "down")]:
            track_y[net] = snap(y)
            y += TRACK_PITCH
        contact_y = y - TRACK_PITCH + 0.6
        bottom = snap(contact_y + CONTACT_DROP)
        shape = draw_row(cell, row, row_left(row, axis), bottom, shared)
        for x, net in row.down.items():
            rect(cell, "met1", x - 0.115, track_y[net], x + 0.115, shape["contact"])
            via1(cell, x, track_y[net])
        tracks += [(index, net, track_y[net], xs) for net, xs in group(row.down).items()]

        y = shape["top"] + 0.45
        track_y = {}
        for net in channels[(index, "up")]:
            track_y[net] = snap(y)
            y += TRACK_PITCH
        for x, net in row.up.items():
            rect(cell, "met1", x - 0.115, bottom + 0.1, x + 0.115, track_y[net])
            via1(cell, x, track_y[net])
        tracks += [(index + 0.5, net, track_y[net], xs) for net, xs in group(row.up).items()]
    height = snap(y + 0.1)

    # met2 tracks out to their trunks; a matched net's track also covers the mirror image of its partner's
    spans, reach = {}, {}
    for channel, net, level, xs in tracks:
        for x in trunk_x.get(net, []):
            via1(cell, x, level)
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
        if net not in TOP_PINS or net in ("vdd", "vss"):
            low = 0.0
        for x in xs:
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
