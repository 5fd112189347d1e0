# BHARS periphery logic bands

from collections import Counter
from dataclasses import dataclass

import gdstk

from layout.devices import contact_column, poly_contact, rect, snap, tap, via1

# A band holds a pfet row over an nfet row with one routing channel between them. Every
# gate contact and every source or drain that is not on the row's own rail drops on met1
# to its net's met2 track in the channel. Where a pfet drop and an nfet drop of two nets
# come close, the pfet's net takes the higher track, so the two drops never meet. A net
# that leaves the band runs on a met3 trunk.
SD_WIDE = 0.54             # a column that drops into the channel, clears the gate drop beside it
SD_TIGHT = 0.35            # a rail or uncontacted column
ISLAND_GAP = 0.27
CONTACT_DROP = 0.32        # gate contact centre beyond the diffusion, clears p-diff by 0.235
ENDCAP = 0.15
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.14
TRACK_GAP = 0.5            # between two nets sharing a track
DROP_WIDTH = 0.14
FIRST_TRACK = 0.81         # diffusion edge to the nearest track
RAIL_WIDTH = 0.48
TAP_HEIGHT = 0.41
TAP_GAP = 0.3
NEAR = 0.41                # drops closer than this must not overlap
TRUNK_WIDTH = 0.4


@dataclass
class Island:
    """One diffusion: nets and (gate net, length) pairs in turn, left to right."""
    width: float
    chain: list


def g(net, length=0.15):
    return (net, length)


def fingers(source, gate, drain, count, length=0.15):
    """Return the chain of a device drawn as count fingers, sources and drains in turn."""
    chain = [source]
    for i in range(count):
        chain += [g(gate, length), drain if i % 2 == 0 else source]
    return chain


def rail(kind):
    return "vdd" if kind == "p" else "vss"


def usage(bands):
    """Count the terminals on each net over every band."""
    count = Counter()
    for rows in bands:
        for islands in rows.values():
            for island in islands:
                for item in island.chain:
                    count[item[0] if isinstance(item, tuple) else item] += 1
    return count


def place(kind, islands, x0, used):
    """Return the columns (x, net, contacted, island) and gates (x, net, length, island) of a row."""
    columns, gates = [], []
    x = x0
    for island in islands:
        items = island.chain
        start = x
        sds = []
        for index in range(0, len(items), 2):
            net = items[index]
            contacted = used[net] > 1
            wide = contacted and net != rail(kind)
            sds.append((net, contacted, SD_WIDE if wide else SD_TIGHT))
        position = x
        for index, (net, contacted, sd) in enumerate(sds):
            centre = position + sd / 2
            columns.append((snap(centre), net, contacted, island))
            position = centre + sd / 2
            if 2 * index + 1 < len(items):
                gate, length = items[2 * index + 1]
                gates.append((snap(position + length / 2), gate, length, island))
                position += length
        island.span = (snap(start), snap(position))
        x = position + ISLAND_GAP
    return columns, gates


def contacts(gates):
    """Group neighbouring gates of one island and net; return (contact x, net, group) for each."""
    groups = []
    for gate in gates:
        if groups and groups[-1][-1][1] == gate[1] and groups[-1][-1][3] is gate[3]:
            groups[-1].append(gate)
        else:
            groups.append([gate])
    return [(group[len(group) // 2][0], group[0][1], group) for group in groups]


def width_of(kind, islands, used, x0=0.0):
    if not islands:
        return 0.0
    place(kind, islands, x0, used)
    return islands[-1].span[1] - x0


def pack(intervals, above):
    """Assign tracks top down by the left-edge rule; return net -> track, counted from the bottom.

    intervals maps a net to its (low, high) reach, and above maps a net to the nets whose
    tracks must lie below its own.
    """
    waiting = {net: {other for other in above.get(net, ()) if other in intervals} for net in intervals}
    blocking = {net: len([other for other in intervals if net in waiting[other]]) for net in intervals}
    placed, levels = {}, []
    while len(placed) < len(intervals):
        ready = sorted((net for net in intervals if net not in placed and not blocking[net]),
                       key=lambda net: intervals[net][0])
        if not ready:
            raise ValueError("track order has a cycle: " + ", ".join(sorted(set(intervals) - set(placed))))
        end, level = None, []
        for net in ready:
            low, high = intervals[net]
            if end is None or low >= end + TRACK_GAP:
                level.append(net)
                placed[net] = len(levels)
                end = high
        for net in level:
            for other in waiting[net]:
                blocking[other] -= 1
        levels.append(level)
    count = len(levels)
    return {net: count - 1 - index for net, index in placed.items()}, count


def via2(cell, x, y):
    """Draw a met2-to-met3 via at (x, y), its met2 pad long along the track."""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def channel(p_columns, p_gates, n_columns, n_gates, trunks, x0, x1, right_pins, left_pins):
    """Return the reach of every net's track, its track and the track count."""
    drops = {"n": [], "p": []}
    for kind, columns, gates in (("n", n_columns, n_gates), ("p", p_columns, p_gates)):
        for x, net, contacted, _ in columns:
            if contacted and net != rail(kind):
                drops[kind].append((x, net))
        for x, net, _ in contacts(gates):
            drops[kind].append((x, net))
    reach = {}
    for x, net in drops["n"] + drops["p"]:
        reach.setdefault(net, []).append(x)
    for net in reach:
        if net in trunks:
            reach[net].append(trunks[net])
        if net in right_pins:
            reach[net].append(x1)
        if net in left_pins:
            reach[net].append(x0 + 0.1)
    intervals = {net: (snap(min(xs) - 0.3), snap(max(xs) + 0.3)) for net, xs in reach.items()}
    above = {}
    for x_p, net_p in drops["p"]:
        for x_n, net_n in drops["n"]:
            if net_p != net_n and abs(x_p - x_n) < NEAR:
                above.setdefault(net_p, set()).add(net_n)
    assignment, count = pack(intervals, above)
    return reach, assignment, count


def draw_band(cell, y0, x0, x1, rows, used, trunks, right_pins=(), left_pins=(), flip=False):
    """Draw one band from y0 up, vss rail at the bottom (at the top if flip); return its geometry.

    rows maps "p" and "n" to island lists. trunks maps a net to the x of its met3 trunk;
    a net in right_pins or left_pins gets its track run out to that edge.
    """
    target = cell
    if flip:
        cell = gdstk.Cell("band")
    p_islands, n_islands = rows.get("p", []), rows.get("n", [])
    n_width = max((island.width for island in n_islands), default=0.0)
    p_width = max((island.width for island in p_islands), default=0.0)

    # slide the rows along until the track order has no cycle, then take the fewest tracks
    best = None
    n_room = x1 - 0.1 - x0 - width_of("n", n_islands, used, x0)
    p_room = x1 - 0.1 - x0 - width_of("p", p_islands, used, x0)
    for p_step in range(int(max(p_room, 0.0) / 0.1) + 1):
        p_columns, p_gates = place("p", p_islands, snap(x0 + 0.1 * p_step), used)
        for n_step in range(int(max(n_room, 0.0) / 0.05) + 1):
            n_columns, n_gates = place("n", n_islands, snap(x0 + 0.05 * n_step), used)
            try:
                _, _, count = channel(p_columns, p_gates, n_columns, n_gates, trunks, x0, x1, right_pins, left_pins)
            except ValueError:
                continue
            if best is None or count < best[0]:
                best = (count, p_step, n_step)
    if best is None:
        raise ValueError("no placement of the rows gives a track order")
    p_columns, p_gates = place("p", p_islands, snap(x0 + 0.1 * best[1]), used)
    n_columns, n_gates = place("n", n_islands, snap(x0 + 0.05 * best[2]), used)
    reach, assignment, count = channel(p_columns, p_gates, n_columns, n_gates, trunks, x0, x1, right_pins, left_pins)

    # heights, bottom up
    vss_y = snap(y0 + RAIL_WIDTH / 2)
    n_top = snap(vss_y + TAP_HEIGHT / 2 + TAP_GAP + n_width)
    first = snap(n_top + FIRST_TRACK)
    track_y = {net: snap(first + TRACK_PITCH * index) for net, index in assignment.items()}
    last = first + TRACK_PITCH * (count - 1)
    p_bottom = snap(last + FIRST_TRACK)
    vdd_y = snap(p_bottom + p_width + TAP_GAP + TAP_HEIGHT / 2)
    top = snap(vdd_y + RAIL_WIDTH / 2) if p_islands else snap(last + 0.3)

    # rails and taps
    tap_x0, tap_x1 = x0 + 0.1, x1 - 0.1
    rect(cell, "met1", x0, vss_y - RAIL_WIDTH / 2, x1, vss_y + RAIL_WIDTH / 2)
    tap(cell, "p", tap_x0, vss_y - TAP_HEIGHT / 2, tap_x1, vss_y + TAP_HEIGHT / 2)
    if p_islands:
        rect(cell, "met1", x0, vdd_y - RAIL_WIDTH / 2, x1, vdd_y + RAIL_WIDTH / 2)
        tap(cell, "n", tap_x0, vdd_y - TAP_HEIGHT / 2, tap_x1, vdd_y + TAP_HEIGHT / 2, well=False)
        rect(cell, "nwell", x0 - 0.2, p_bottom - 0.2, x1 + 0.2, vdd_y + TAP_HEIGHT / 2 + 0.2)

    # rows
    vias = []
    draw_row(cell, "n", n_islands, n_columns, n_gates, n_top, vss_y, track_y, vias)
    draw_row(cell, "p", p_islands, p_columns, p_gates, p_bottom, vdd_y, track_y, vias)

    # drop vias; close ones of a net share one pad, with a via where there is room
    vias.sort(key=lambda via: (via[1], via[2], via[0]))
    cluster = []
    for x, y, net in vias + [(None, None, None)]:
        if cluster and (net != cluster[-1][2] or y != cluster[-1][1] or x - cluster[-1][0] >= 0.6):
            placed = None
            for cx, cy, _ in cluster:
                if placed is None or cx - placed >= 0.32:
                    via1(cell, cx, cy)
                    placed = cx
            if len(cluster) > 1:
                low, high, level = cluster[0][0], cluster[-1][0], cluster[0][1]
                rect(cell, "met1", low - 0.13, level - 0.16, high + 0.13, level + 0.16)
                rect(cell, "met2", low - 0.13, level - 0.16, high + 0.13, level + 0.16)
            cluster = []
        if x is not None:
            cluster.append((x, y, net))

    # tracks and trunk vias
    extents = {}
    for net, y in track_y.items():
        xs = list(reach[net])
        if net in trunks:
            via2(cell, trunks[net], y)

            # fill the notch between the trunk via and a drop via close beside it
            for x in reach[net]:
                if abs(x - trunks[net]) < 0.6:
                    rect(cell, "met2", min(x, trunks[net]) - 0.13, y - 0.14, max(x, trunks[net]) + 0.13, y + 0.14)
        rect(cell, "met2", min(xs) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
        extents[net] = (min(xs), max(xs), y)

    # rail vias to the supply trunks
    for net, y in (("vss", vss_y), ("vdd", vdd_y)):
        if net in trunks and (net == "vss" or p_islands):
            via1(cell, trunks[net], y, horizontal=True)
            via2(cell, trunks[net], y)
    geometry = {"bottom": y0, "top": top, "vss": vss_y, "vdd": vdd_y if p_islands else None, "tracks": extents}
    if not flip:
        return geometry

    # mirror the band about its middle
    axis = y0 + top
    for polygon in cell.polygons:
        target.add(polygon.copy().mirror((0, axis / 2), (1, axis / 2)))
    mirrored = {"bottom": y0, "top": top, "vss": snap(axis - vss_y),
                "vdd": snap(axis - vdd_y) if p_islands else None,
                "tracks": {net: (low, high, snap(axis - y)) for net, (low, high, y) in extents.items()}}
    return mirrored


def draw_row(cell, kind, islands, columns, gates, edge, rail_y, track_y, vias):
    """Draw one row whose diffusions share the channel-side edge."""
    if not islands:
        return
    toward = 1 if kind == "n" else -1          # direction of the channel
    contact_y = snap(edge + toward * CONTACT_DROP)
    implant = "nsdm" if kind == "n" else "psdm"

    # diffusions and implant
    for island in islands:
        low, high = (edge - island.width, edge) if kind == "n" else (edge, edge + island.width)
        rect(cell, "diff", island.span[0], low, island.span[1], high)
        island.band = (low, high)
    left, right = islands[0].span[0], islands[-1].span[1]
    deepest = max(island.width for island in islands)
    outer = edge - toward * deepest
    tap_edge = rail_y + toward * TAP_HEIGHT / 2
    middle = (outer + tap_edge) / 2
    rect(cell, implant, left - 0.125, middle, right + 0.125, edge + toward * 0.125)

    # gates, joined by a poly bar where fingers share a net, contacts on the channel side
    for x, net, length, island in gates:
        low, high = island.band
        if kind == "n":
            rect(cell, "poly", x - length / 2, low - ENDCAP, x + length / 2, contact_y)
        else:
            rect(cell, "poly", x - length / 2, contact_y, x + length / 2, high + ENDCAP)
    for x, net, group in contacts(gates):
        if len(group) > 1:
            rect(cell, "poly", group[0][0] - group[0][2] / 2, contact_y - 0.135,
                 group[-1][0] + group[-1][2] / 2, contact_y + 0.135)
        poly_contact(cell, x, contact_y, top="met1", npc=False)
        pad_end = contact_y + toward * 0.185
        rect(cell, "met1", x - DROP_WIDTH / 2, min(pad_end, track_y[net]),
             x + DROP_WIDTH / 2, max(pad_end, track_y[net]))
        vias.append((x, track_y[net], net))
    xs = [x for x, _, _ in contacts(gates)]
    if xs:
        rect(cell, "npc", min(xs) - 0.185, contact_y - 0.185, max(xs) + 0.185, contact_y + 0.185)

    # sources and drains
    for x, net, contacted, island in columns:
        if not contacted:
            continue
        low, high = island.band
        shapes = contact_column(cell, x, low, high, metal=True, enclosure=0.1, met1_half=0.115)
        metal = shapes["met1"]
        if net == rail(kind):
            rect(cell, "met1", x - 0.115, min(metal.y0, rail_y), x + 0.115, max(metal.y1, rail_y))
            continue
        y = track_y[net]
        start = metal.y1 if kind == "n" else metal.y0
        rect(cell, "met1", x - DROP_WIDTH / 2, min(start, y), x + DROP_WIDTH / 2, max(start, y))
        vias.append((x, y, net))


def trunk(cell, x, low, high):
    rect(cell, "met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
