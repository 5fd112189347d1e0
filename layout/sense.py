# BHARS sense amplifier layout

from collections import Counter
from dataclasses import dataclass, field

import gdstk

from layout.devices import Box, CUT, cut_centres, poly_contact, port, rect, snap, square, via1, via2

NAME = "bhars_sense"
PORTS = ("sbl", "sblb", "sae", "dout", "vdd", "vss")
TOP_PINS = ("sbl", "sblb", "vdd", "vss")

# Ports run on met1 trunks from the cell's edge inwards, vdd and vss on each side and the
# others on one side only. A track of sae reaches as far right of the axis as left of it,
# so both halves see the same coupling to it. The latch's own nets run on met3 over the
# middle of the rows, which keeps their tracks short; left mirrors right about the axis.
# Above its lowest channel sae climbs on two met3 risers, one each side of the axis, so
# that its upper track crosses no sbl trunk. sbl and sblb, and the two halves of a split
# pair, share one level where each keeps to its own side of the axis, so a track beside
# that level lies as near to one as to the other.
LEFT_TRUNKS = ("sae", "vdd", "vss", "sbl")
RIGHT_TRUNKS = ("dout", "vdd", "vss", "sblb")
MIDDLE_TRUNKS = ("q", "outl", "dil", "tail", "dir", "outr", "qb")
MIDDLE_PITCH = 1.0
MIDDLE_WIDTH = 0.3
MIRROR = {"dil": "dir", "outl": "outr", "q": "qb", "sbl": "sblb"}
MIRROR.update({right: left for left, right in MIRROR.items()})
CENTRED_TRACKS = ("sae", "tail")
RISERS = {"sae": 4.0}      # offset from the axis, outside the middle trunks
SHARED_LEVELS = (("sbl", "sblb"),)
RAILS = ("vdd", "vss")
TRACK_ORDER = ("vss", "vdd", "sae", "dout", "sbl", "q", "outl", "dil", "tail",
               "dir", "outr", "qb", "sblb", "sset", "sreset")

TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
TRUNK_GAP = {"sae": 0.6, "dout": 0.6}   # clear of the rails beside them
TRUNK_WIDTH = 0.17
TRACK_WIDTH = 0.14
TAP_WIDTH = 0.41
TAP_GAP = 0.5              # tap to diffusion; the two implants meet halfway
ISLAND_GAP = 0.27
CONTACT_DROP = 0.33        # gate contact centre below the diffusion, clears p-diff by 0.235
GATE_CLEARANCE = 0.5       # gate contact to the nearest track
SD_CLEARANCE = 0.35        # diffusion edge to the nearest track
ENDCAP = 0.15
MARGIN = 0.3
ROW_MARGIN = 0.755         # inner trunk to the widest row; holds the core at 18.74 um


@dataclass
class Island:
    """One diffusion: nets and (gate net, length) pairs in turn, left to right."""
    width: float
    chain: list
    sd: float = None           # contacted S/D length, the row's unless set


@dataclass
class Row:
    kind: str
    islands: list
    sd: float = 0.30
    tap: bool = True
    centred: int = 0           # islands, from the left, that sit symmetric about the axis (0: all)
    flip: bool = False         # gate contacts above the diffusion, S/D drops down
    up: dict = field(default_factory=dict)      # drops to the channel above: x -> net
    down: dict = field(default_factory=dict)    # drops to the channel below: x -> net


def g(net, length):
    return (net, length)


# Rows from the bottom. Each matched pair is a common-centroid quad over two rows, and each
# row is the mirror image of itself with left and right nets swapped. A dummy has gate,
# source and drain on one net: the rail where the row ends on one, else the end node.
# The output rows sit at the bottom beside the sae and dout pins, the reset row just
# above them, and the n rows at the top under sbl and sblb. In the n rows the input
# pair flanks the latch, so each pair drain abuts the latch source on its own net.
def floorplan():
    p_sr = Island(0.84, ["vdd", g("outl", 0.15), "q", g("qb", 0.15), "vdd",
                         g("q", 0.15), "qb", g("outr", 0.15), "vdd"])
    p_out = Island(2.0, ["vdd", g("qb", 0.15), "dout"])
    p_reset = [Island(0.42, ["dil", g("sae", 0.15), "vdd", g("sae", 0.15), "outl"], sd=0.36),
               Island(0.42, ["outr", g("sae", 0.15), "vdd", g("sae", 0.15), "dir"], sd=0.36)]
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
    # The lower pair row's dummies sit on tail. On dil and dir instead they cost tail less
    # junction but left dil and dir 0.85 fF apart in wiring.
    n_pair_low = [Island(0.5, ["tail", g("tail", 0.5), "tail", g("sblb", 0.5), "dir"]),
                  Island(0.5, ["dil", g("sbl", 0.5), "tail", g("tail", 0.5), "tail"])]
    n_pair_high = [Island(0.5, ["vss", g("vss", 0.5), "vss", g("sae", 0.3), "tail", g("sbl", 0.5), "dil"]),
                   Island(0.5, ["dir", g("sblb", 0.5), "tail", g("sae", 0.3), "vss", g("vss", 0.5), "vss"])]

    # the upper latch row keeps its islands over the lower one's across the reset islands
    p_gap = snap(span(p_reset) + ISLAND_GAP)
    return [
        Row("n", [n_sr, n_out], sd=0.36, centred=1, flip=True),
        Row("p", [p_sr, p_out], sd=0.36, centred=1),
        Row("p", [p_latch_low[0], *p_reset, p_latch_low[1]]),
        Row("p", [p_latch_high[0], p_gap, p_latch_high[1]], tap=False),
        Row("n", [n_pair_high[0], *n_latch_high, n_pair_high[1]]),
        Row("n", [n_pair_low[0], *n_latch_low, n_pair_low[1]], tap=False, flip=True),
    ]


def span(islands):
    """Return the width of islands placed side by side."""
    spans = place_columns(Row("n", islands, tap=False), 0.0)
    return spans[-1][2] - spans[0][1]


def rail(kind):
    return "vdd" if kind == "p" else "vss"


def place_columns(row, x0):
    """Set the x of every S/D column and gate in a row; return the island spans."""
    spans = []
    x = x0 + TAP_WIDTH + TAP_GAP if row.tap else x0
    for island in row.islands:
        if not isinstance(island, Island):
            x += island
            continue
        sd = island.sd or row.sd
        start, columns, gates = x, [], []
        position = x + sd / 2
        for item in island.chain:
            if isinstance(item, tuple):
                net, length = item
                gates.append((snap(position + sd / 2 + length / 2), net, length))
                position += sd + length
            else:
                columns.append((snap(position), item))
        x = position - sd / 2 + sd
        spans.append((island, snap(start), snap(x), columns, gates))
        x += ISLAND_GAP
    return spans


def column_cuts(y, width):
    return cut_centres(y, y + width, 0.08)


def draw_row(cell, row, x0, y, shared):
    """Draw one row with its diffusion's bottom at y; fill row.up and row.down with the drops."""
    spans = place_columns(row, x0)
    top = max(island.width for island in row.islands if isinstance(island, Island))
    contact_y = snap(y + top + CONTACT_DROP) if row.flip else snap(y - CONTACT_DROP)
    implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    columns_out, gates_out = (row.down, row.up) if row.flip else (row.up, row.down)

    # taps at both ends, so the row stays symmetric
    if row.tap:
        height = spans[0][0].width
        last = spans[-1][2]
        for left, implant_x0, implant_x1 in ((x0, x0 - 0.125, x0 + TAP_WIDTH + TAP_GAP / 2),
                                             (last + TAP_GAP, last + TAP_GAP / 2, last + TAP_GAP + TAP_WIDTH + 0.125)):
            rect(cell, "tap", left, y, left + TAP_WIDTH, y + height)
            centre = snap(left + TAP_WIDTH / 2)
            draw_column(cell, centre, cut_centres(y, y + height, 0.12))
            columns_out[centre] = rail(row.kind)
            rect(cell, tap_implant, implant_x0, y - 0.125, implant_x1, y + height + 0.125)

    # islands, gates and contacts
    for island, start, end, columns, gates in spans:
        rect(cell, "diff", start, y, end, y + island.width)
        rows = column_cuts(y, island.width)
        for x, net in columns:
            if shared[net] > 1:
                draw_column(cell, x, rows)
                columns_out[x] = net
        nets = dict(columns)
        ends = (columns[0][0], columns[-1][0])
        for x, net, length in gates:
            if row.flip:
                rect(cell, "poly", x - length / 2, y - ENDCAP, x + length / 2, contact_y)
            else:
                rect(cell, "poly", x - length / 2, contact_y, x + length / 2, y + island.width + ENDCAP)
            pitch = (island.sd or row.sd) / 2 + length / 2
            sides = [snap(x - pitch), snap(x + pitch)]
            if all(nets.get(side) == net for side in sides):
                # tie a dummy's gate to its outer column in li1, so it needs no track
                outer = sides[1] if sides[1] in ends and sides[0] not in ends else sides[0]
                poly_contact(cell, x, contact_y, npc=False)
                edge = rows[-1] + 0.165 if row.flip else rows[0] - 0.165
                rect(cell, "li1", min(x, outer) - 0.085, contact_y - 0.165, max(x, outer) + 0.085, contact_y + 0.165)
                rect(cell, "li1", outer - 0.085, min(contact_y, edge), outer + 0.085, max(contact_y, edge))
                continue
            poly_contact(cell, x, contact_y, top="met1", npc=False)
            gates_out[x] = net

    # npc over every gate contact of the row
    gate_xs = sorted(x for _, _, _, _, gates in spans for x, _, _ in gates)
    rect(cell, "npc", gate_xs[0] - 0.185, contact_y - 0.185, gate_xs[-1] + 0.185, contact_y + 0.185)

    # implant over the islands
    left = spans[0][1] - (TAP_GAP / 2 if row.tap else 0.125)
    rect(cell, implant, left, y - 0.125, spans[-1][2] + 0.125, y + top + 0.125)
    row.bottom, row.top = y, snap(y + top)
    row.up_from = contact_y if row.flip else snap(y + 0.1)
    row.down_to = snap(y + top - 0.1) if row.flip else contact_y
    return {"bottom": y, "top": y + top, "contact": contact_y}


def row_width(row):
    end = place_columns(row, 0.0)[-1][2]
    return snap(end + TAP_GAP + TAP_WIDTH if row.tap else end)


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
    above that it would touch, so those pairs set the order. Where the order has a
    cycle, the net in it with the most such pairs gets one track for each row, and so
    does its partner. Return the levels, each a list of (net, sides), empty for a
    level left free.
    """
    split = set()

    def track(net, side):
        node = (net, side) if net in split else (net, "both")
        return joint_level(node, up, down)

    def rank(name):
        return min(TRACK_ORDER.index(net) for net in name.split("|"))

    while True:
        nodes = {track(net, "up") for net in up.values()} | {track(net, "down") for net in down.values()}
        after = {node: set() for node in nodes}
        for x_up, net_up in up.items():
            for x_down, net_down in down.items():
                if net_up != net_down and abs(x_up - x_down) < 0.41:
                    after[track(net_up, "up")].add(track(net_down, "down"))
        waiting = {node: 0 for node in nodes}
        for targets in after.values():
            for node in targets:
                waiting[node] += 1
        levels = []
        ready = [node for node, count in waiting.items() if not count]
        while ready:
            partner = MIRROR.get(levels[-1][0]) if levels else None
            matches = [node for node in ready if node[0] == partner]
            node = matches[0] if matches else min(ready, key=lambda item: (rank(item[0]), item[1]))
            ready.remove(node)
            levels.append(node)
            for target in after[node]:
                waiting[target] -= 1
                if not waiting[target]:
                    ready.append(target)
        if len(levels) == len(nodes):
            break

        # split the busiest net left in a cycle, and its partner with it
        stuck = [node for node in nodes if waiting[node] and node[1] == "both" and "|" not in node[0]]
        if not stuck:
            raise ValueError("channel order has a cycle")
        weight = Counter()
        for node, targets in after.items():
            for target in targets:
                if waiting[target] and waiting.get(node, 0):
                    weight[node[0]] += 1
                    weight[target[0]] += 1
        busiest = max(stuck, key=lambda node: (weight[node[0]], -rank(node[0])))[0]
        split.update({busiest, MIRROR.get(busiest, busiest)})

    # move each rail to a level where its neighbours mirror each other or are unmatched, and each
    # centred net to one where the nearest matched nets on both sides are partners
    for node in [node for node in levels if node[0] in (*CENTRED_TRACKS, *RAILS)]:
        rest = [item for item in levels if item != node]
        options = []
        for position in range(len(rest) + 1):
            trial = rest[:position] + [node] + rest[position:]
            index = {item: i for i, item in enumerate(trial)}
            if any(index[source] > index[target] for source, targets in after.items() for target in targets):
                continue
            far = node[0] in CENTRED_TRACKS
            options.append((lopsided(trial, position, far), abs(position - levels.index(node)), trial))
        levels = min(options, key=lambda option: option[:2])[2]

    # leave a level empty between a rail and the one net of a pair that it still lies beside
    for node in [node for node in levels if node[0] in RAILS]:
        position = levels.index(node)
        if lopsided(levels, position, False):
            beside = position + 1 if position + 1 < len(levels) and levels[position + 1][0] in MIRROR else position
            levels.insert(beside, ("", "both"))

    sides = {"both": {"up", "down"}, "up": {"up"}, "down": {"down"}}
    return [[(net, {side for side in sides[kind] if (side == "up" and net in up.values())
                    or (side == "down" and net in down.values())}) for net in name.split("|") if net]
            for name, kind in levels]


def home(net):
    """Return the side of the axis that holds a net's trunk: -1 left, 1 right, 0 both or the axis."""
    if net in MIDDLE_TRUNKS:
        offset = MIDDLE_TRUNKS.index(net) - (len(MIDDLE_TRUNKS) - 1) / 2
        return (offset > 0) - (offset < 0)
    return (net in RIGHT_TRUNKS) - (net in LEFT_TRUNKS)


def joint_level(node, up, down):
    """Return the level that a track shares with its partner's, or the track itself.

    The halves of a split pair, and the pairs in SHARED_LEVELS, share a level where each
    one's drops lie on its own trunk's side of the axis, clear of the other's.
    """
    net, kind = node
    pair = tuple(sorted((net, MIRROR.get(net, net)), key=home))
    if (kind == "both" and pair not in SHARED_LEVELS) or not home(pair[0]) < 0 < home(pair[1]):
        return node
    xs = [[x for side, drops in (("up", up), ("down", down)) if kind in (side, "both")
           for x, name in drops.items() if name == member] for member in pair]
    if all(xs) and max(xs[0]) < -0.25 and min(xs[1]) > 0.25:
        return ("|".join(pair), kind)
    return node


def lopsided(levels, position, far):
    """Return whether the matched nets beside a level are not partners at equal distance.

    Only the next level on each side counts, unless far is set, when the nearest matched
    net on each side counts, past any unmatched levels between.
    """
    reach = len(levels) if far else 1
    below = [(position - i, net) for i, (net, _) in enumerate(levels) if 0 < position - i <= reach and net in MIRROR]
    above = [(i - position, net) for i, (net, _) in enumerate(levels) if 0 < i - position <= reach and net in MIRROR]
    below, above = min(below, default=None), min(above, default=None)
    if below is None or above is None:
        return below != above
    return MIRROR[below[1]] != above[1] or below[0] != above[0]


def draw_sense(lib):
    """Draw bhars_sense into lib; return the cell and its pins.

    sbl, sblb, vdd and vss are met1 Boxes at the top edge; sae (left) and dout
    (right) are ("met1", x, y) at the bottom edge. vdd and vss have a second trunk
    at the mirror position on the right.
    """
    cell = lib.new_cell(NAME)
    rows = floorplan()

    # nets that need a contact: used by more than one terminal
    shared = Counter()
    for row in rows:
        for island in row.islands:
            for item in getattr(island, "chain", ()):
                shared[item[0] if isinstance(item, tuple) else item] += 1
    for net in PORTS:
        shared[net] += 2

    # first pass for the drops of every row, about an axis at x = 0
    for row in rows:
        draw_row(gdstk.Cell("probe"), row, row_left(row, 0.0), 0.0, shared)
    channels = [stack(rows[index - 1].up if index else {}, rows[index].down if index < len(rows) else {})
                for index in range(len(rows) + 1)]
    uses = Counter(net for levels in channels for level in levels for net, _ in level)
    trunks = {net for net in uses if uses[net] > 1 or net in PORTS}
    left = [net for net in LEFT_TRUNKS if net in trunks]
    right = [net for net in RIGHT_TRUNKS if net in trunks]
    middle = [net for net in MIDDLE_TRUNKS if net in trunks]
    missing = trunks - {*left, *right, *middle}
    if missing:
        raise ValueError(f"no trunk for {', '.join(sorted(missing))}")
    half = max(max(-row_left(row, 0.0), row_left(row, 0.0) + row_width(row)) for row in rows)
    trunk_x, position = {}, MARGIN
    for net in left:
        trunk_x[net] = [snap(position + TRUNK_WIDTH / 2)]
        position += TRUNK_PITCH + TRUNK_GAP.get(net, 0.0)
    inner_left = position
    axis = snap(inner_left + ROW_MARGIN + half)
    position = snap(2 * axis - inner_left + TRUNK_PITCH - TRUNK_WIDTH / 2)
    for net in reversed(right):
        position += TRUNK_GAP.get(net, 0.0)
        trunk_x.setdefault(net, []).append(snap(position))
        position += TRUNK_PITCH
    width = snap(max(max(xs) for xs in trunk_x.values()) + TRUNK_WIDTH / 2 + MARGIN)
    for i, net in enumerate(middle):
        trunk_x[net] = [snap(axis + MIDDLE_PITCH * (i - (len(middle) - 1) / 2))]

    # channels and rows, bottom up
    tracks = []
    y = 0.6
    for index, levels in enumerate(channels):
        level_y = {(net, side): snap(y + TRACK_PITCH * i)
                   for i, level in enumerate(levels) for net, sides in level for side in sorted(sides)}
        drops = []
        if index:
            below = rows[index - 1]
            for x, net in below.up.items():
                level = level_y[(net, "up")]
                rect(cell, "met1", x - 0.115, min(below.up_from, level), x + 0.115, max(below.up_from, level))
                drops.append((x, net, level))
        if index < len(rows):
            row = rows[index]
            last_level = y + TRACK_PITCH * max(len(levels) - 1, 0)
            bottom = last_level + SD_CLEARANCE if row.flip else last_level + GATE_CLEARANCE + CONTACT_DROP
            row.up, row.down = {}, {}
            shape = draw_row(cell, row, row_left(row, axis), snap(bottom), shared)
            for x, net in row.down.items():
                level = level_y[(net, "down")]
                rect(cell, "met1", x - 0.115, level, x + 0.115, row.down_to)
                drops.append((x, net, level))
            y = shape["contact"] + GATE_CLEARANCE if row.flip else shape["top"] + SD_CLEARANCE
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

    # met2 tracks out to their trunks; a matched net's track also covers the mirror image of its
    # partner's, and a centred net's track the mirror image of its own
    spans, reach, drops_reach, climbs, stacked = {}, {}, {}, {}, {}
    for channel, net, level, xs in tracks:
        if net in RISERS:
            low, high = climbs.get(net, (level, level))
            climbs[net] = (min(low, level), max(high, level))
    for channel, net, level, xs in tracks:
        edge = drops_reach.get(channel[0], (min(xs), max(xs)))
        drops_reach[channel[0]] = (min(edge[0], *xs), max(edge[1], *xs))
        ends = [(x, True) for x in trunk_x.get(net, []) if net not in climbs or level == climbs[net][0]]
        if net in climbs:
            ends += [(snap(axis + side * RISERS[net]), False) for side in (-1, 1)]
        for x, trunk in ends:
            if net in middle or not trunk:
                via2(cell, x, level)
                stacked.setdefault(x, []).append(level)
            else:
                via1(cell, x, level)
            for near in xs:
                if abs(near - x) < 0.6:
                    rect(cell, "met2", min(near, x), level - 0.16, max(near, x), level + 0.16)
            xs.append(x)
            if trunk:
                low, high = spans.get(net, (level, level))
                spans[net] = (min(low, level), max(high, level))
        reach[(channel, net)] = (min(xs), max(xs))

    # join met3 vias on neighbouring levels of one trunk, whose pads would leave a notch
    for x, levels in stacked.items():
        levels.sort()
        for low, high in zip(levels, levels[1:]):
            if high - low < 2 * TRACK_PITCH:
                rect(cell, "met2", x - 0.185, low, x + 0.185, high)
                rect(cell, "met3", x - 0.2, low, x + 0.2, high)

    by_level = {}
    for channel, net, level, xs in tracks:
        low, high = reach[(channel, net)]
        partner = MIRROR.get(net, net if net in CENTRED_TRACKS else None)
        if (channel, partner) in reach:
            other_low, other_high = reach[(channel, partner)]
            if partner not in MIRROR:
                # a centred net's track reaches past every drop of its channel on both sides
                edge_low, edge_high = drops_reach[channel[0]]
                other_low, other_high = max(other_low, edge_low - 0.3), min(other_high, edge_high + 0.3)
            low, high = min(low, snap(2 * axis - other_high)), max(high, snap(2 * axis - other_low))
        rect(cell, "met2", low, level - TRACK_WIDTH / 2, high, level + TRACK_WIDTH / 2)
        by_level.setdefault(level, []).append((low, high, net))

    # check that nets sharing a level stay clear of each other's vias
    for level, placed in by_level.items():
        placed.sort()
        for (_, high, net), (low, _, other) in zip(placed, placed[1:]):
            if low - high < 0.41:
                raise ValueError(f"{net} and {other} meet on the track at y = {level}")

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
                rect(cell, "met3", x - MIDDLE_WIDTH / 2, low - 0.2, x + MIDDLE_WIDTH / 2, high + 0.2)
            else:
                rect(cell, "met1", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        x = xs[0]
        if net in TOP_PINS:
            pins[net] = Box(snap(x - TRUNK_WIDTH / 2), snap(height - 0.5), snap(x + TRUNK_WIDTH / 2), height)
            port(cell, net, "met1", x, height - 0.25)
        elif net in PORTS:
            pins[net] = ("met1", x, 0.25)
            port(cell, net, "met1", x, 0.25)

    # met3 risers
    for net, (low, high) in climbs.items():
        for side in (-1, 1):
            x = axis + side * RISERS[net]
            rect(cell, "met3", x - MIDDLE_WIDTH / 2, low - 0.2, x + MIDDLE_WIDTH / 2, high + 0.2)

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

