"""BHARS layout primitives"""

from dataclasses import dataclass

import gdstk

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "boundary": (235, 4),
}

# label texttypes: Magic port, KLayout text
PORT_LABEL = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
              "met5": (72, 16)}
TEXT_LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

GRID = 0.005

# contact rules (um)
CUT = 0.17                 # licon and mcon
CUT_PITCH = 0.36           # licon and mcon share one pitch, set by mcon spacing 0.19
VIA = 0.15
SD = 0.30                  # contacted source or drain, gate edge to gate edge or diffusion end
ENDCAP = 0.15
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.2
WELL_MIN = 0.84
TAP_ENCLOSURE = 0.12


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    """Rectangle in um, lower-left and upper-right."""
    x0: float
    y0: float
    x1: float
    y1: float

    def __iter__(self):
        return iter((self.x0, self.y0, self.x1, self.y1))

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        """Return the box grown by dx sideways and dy (default dx) up and down."""
        dy = dx if dy is None else dy
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=number, datatype=datatype))
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def port(cell, name, layer, x, y):
    """Label a port for both Magic and KLayout; (x, y) must lie inside metal."""
    for number, texttype in (PORT_LABEL[layer], TEXT_LABEL[layer]):
        cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=texttype))


def cut_centres(low, high, enclosure):
    """Return centres of the most 0.17 um cuts at CUT_PITCH that fit in [low, high] with enclosure."""
    room = high - low - 2 * enclosure - CUT
    count = max(1, int(room / CUT_PITCH + 1e-6) + 1)
    first = (low + high) / 2 - (count - 1) * CUT_PITCH / 2
    return [snap(first + i * CUT_PITCH) for i in range(count)]


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def metal1_pad(cell, x, y, horizontal=False):
    """Draw the met1 pad over one mcon at (x, y), stretched to the met1 minimum area."""
    if horizontal:
        return rect(cell, "met1", x - 0.185, y - 0.115, x + 0.185, y + 0.115)
    return rect(cell, "met1", x - 0.115, y - 0.185, x + 0.115, y + 0.185)


def mcon(cell, x, y, horizontal=False):
    """Draw an li1-to-met1 contact at (x, y); return its li1 and met1 boxes."""
    square(cell, "mcon", x, y, CUT)
    if horizontal:
        li1 = rect(cell, "li1", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        li1 = rect(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    return {"li1": li1, "met1": metal1_pad(cell, x, y, horizontal)}


def via1(cell, x, y, horizontal=False):
    """Draw a met1-to-met2 via at (x, y); return its met1 and met2 boxes."""
    square(cell, "via", x, y, VIA)
    dx, dy = (0.16, 0.13) if horizontal else (0.13, 0.16)
    met1 = rect(cell, "met1", x - dx, y - dy, x + dx, y + dy)
    met2 = rect(cell, "met2", x - dx, y - dy, x + dx, y + dy)
    return {"met1": met1, "met2": met2}


def via2(cell, x, y, narrow=False):
    """Draw a met2-to-met3 via at (x, y); narrow keeps the pads to a vertical 0.28 um met2
    line and a horizontal 0.34 um met3 line."""
    square(cell, "via2", x, y, 0.2)
    if narrow:
        met2 = rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        met3 = rect(cell, "met3", x - 0.2, y - 0.17, x + 0.2, y + 0.17)
    else:
        met2 = square(cell, "met2", x, y, 0.37)
        met3 = square(cell, "met3", x, y, 0.4)
    return {"met2": met2, "met3": met3}


def via3(cell, x, y):
    """Draw a met3-to-met4 via at (x, y) with a met4 pad no taller than a 0.33 um line."""
    square(cell, "via3", x, y, 0.2)
    return {"met3": square(cell, "met3", x, y, 0.4), "met4": rect(cell, "met4", x - 0.2, y - 0.165, x + 0.2, y + 0.165)}


def stack(cell, x, y, top="met2", horizontal=False):
    """Draw li1 up to met1 or met2 at (x, y); return the boxes drawn on each layer."""
    shapes = mcon(cell, x, y, horizontal)
    if top == "met2":
        shapes.update(via1(cell, x, y, horizontal))
    return shapes


def poly_contact(cell, x, y, top="li1", horizontal=False, npc=True):
    """Draw a poly contact at (x, y) with npc, up to li1, met1 or met2; return its boxes."""
    square(cell, "licon", x, y, CUT)
    if horizontal:
        poly = rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        li1 = rect(cell, "li1", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        poly = rect(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        li1 = rect(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    shapes = {"poly": poly, "li1": li1}
    if npc:
        shapes["npc"] = square(cell, "npc", x, y, CUT + 0.2)
    if top in ("met1", "met2"):
        square(cell, "mcon", x, y, CUT)
        shapes["met1"] = metal1_pad(cell, x, y, horizontal)
    if top == "met2":
        shapes.update(via1(cell, x, y, horizontal))
    return shapes


def fet(cell, kind, x, y, w, l, fingers=1, metal=True, contacted=None,
        endcap=(ENDCAP, ENDCAP), implant=True, well=True):
    """Draw an nfet or pfet with its diffusion's lower-left at (x, y); return its terminal boxes."""
    pitch = l + SD
    length = SD + fingers * pitch
    diff = rect(cell, "diff", x, y, x + length, y + w)

    # gates
    gates = []
    for i in range(fingers):
        left = x + SD + i * pitch
        gates.append(rect(cell, "poly", left, y - endcap[0], left + l, y + w + endcap[1]))

    # source and drain columns
    contacted = range(fingers + 1) if contacted is None else contacted
    columns, li1, met1 = [], [], []
    for i in range(fingers + 1):
        centre = snap(x + SD / 2 + i * pitch)
        columns.append(centre)
        if i not in contacted:
            li1.append(None)
            met1.append(None)
            continue
        shapes = contact_column(cell, centre, y, y + w, metal=metal, met1_half=0.115)
        li1.append(shapes["li1"])
        met1.append(shapes.get("met1"))

    # implant and well
    rect(cell, "nsdm" if kind == "n" else "psdm", *diff.grow(IMPLANT_ENCLOSURE))
    if kind == "p" and well:
        margin_x = max(WELL_ENCLOSURE, (WELL_MIN - length) / 2)
        margin_y = max(WELL_ENCLOSURE, (WELL_MIN - w) / 2)
        rect(cell, "nwell", *diff.grow(margin_x, margin_y))
    return {"diff": diff, "gates": gates, "columns": columns, "li1": li1, "met1": met1}


def tap(cell, kind, x0, y0, x1, y1, metal=True, implant=True, well=True):
    """Draw a contacted n-tap or p-tap strip over (x0, y0)-(x1, y1); return its li1 and met1 boxes."""
    body = Box(snap(x0), snap(y0), snap(x1), snap(y1))
    rect(cell, "tap", *body)
    horizontal = body.x1 - body.x0 >= body.y1 - body.y0
    if horizontal:
        centres = [(cx, body.cy) for cx in cut_centres(body.x0, body.x1, TAP_ENCLOSURE)]
    else:
        centres = [(body.cx, cy) for cy in cut_centres(body.y0, body.y1, TAP_ENCLOSURE)]
    for cx, cy in centres:
        square(cell, "licon", cx, cy, CUT)
    (first_x, first_y), (last_x, last_y) = centres[0], centres[-1]
    if horizontal:
        li1 = rect(cell, "li1", first_x - 0.165, first_y - 0.085, last_x + 0.165, last_y + 0.085)
    else:
        li1 = rect(cell, "li1", first_x - 0.085, first_y - 0.165, last_x + 0.085, last_y + 0.165)
    met1 = None
    if metal:
        for cx, cy in centres:
            square(cell, "mcon", cx, cy, CUT)
        if horizontal:
            met1 = rect(cell, "met1", first_x - 0.145, first_y - 0.115, last_x + 0.145, last_y + 0.115)
        else:
            met1 = rect(cell, "met1", first_x - 0.115, first_y - 0.145, last_x + 0.115, last_y + 0.145)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", *body.grow(IMPLANT_ENCLOSURE))
    if kind == "n" and well:
        rect(cell, "nwell", *body.grow(0.2))
    return {"tap": body, "li1": li1, "met1": met1}


def contact_column(cell, x, y0, y1, metal=False, enclosure=0.04, met1_half=0.13):
    """Contact the diffusion band [y0, y1] at column x up to li1 (and met1); return the boxes."""
    rows = cut_centres(y0, y1, enclosure)
    for row in rows:
        square(cell, "licon", x, row, CUT)
    shapes = {"li1": rect(cell, "li1", x - 0.085, rows[0] - 0.165, x + 0.085, rows[-1] + 0.165), "rows": rows}
    if metal:
        for row in rows:
            square(cell, "mcon", x, row, CUT)
        low, high = rows[0] - 0.145, rows[-1] + 0.145
        if high - low < 0.37:
            low, high = (low + high) / 2 - 0.185, (low + high) / 2 + 0.185
        shapes["met1"] = rect(cell, "met1", x - met1_half, low, x + met1_half, high)
    return shapes
