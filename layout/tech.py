import math

import klayout.db as kdb

DBU = 0.001  # um

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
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
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "poly_res": (66, 13),  # resistor body marker
    "boundary": (235, 4),
}

# Label (purpose 5) and pin (purpose 16) layers of each routing layer
LABELS = {name: (LAYERS[name][0], 5) for name in ("li", "met1", "met2", "met3", "met4", "met5")}
PINS = {name: (LAYERS[name][0], 16) for name in LABELS}

# RULES (um)
DIFF_SPACE = 0.27
POLY_ENDCAP = 0.13  # poly past diffusion
LICON = 0.17
LICON_SPACE = 0.17
LICON_POLY_ENCLOSURE = 0.05
LICON_POLY_ENCLOSURE_END = 0.08
NPC_LICON_ENCLOSURE = 0.1
LI_LICON_ENCLOSURE_END = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_ENCLOSURE_END = 0.06
MET1_AREA = 0.083
NWELL_PDIFF_ENCLOSURE = 0.18
NWELL_TAP_ENCLOSURE = 0.18
IMPLANT_DIFF_ENCLOSURE = 0.125

# Cut layers between routing levels: (cut, size, space, enclosures). The enclosures are the
# metal's below and above as (on every side, on two opposite sides).
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    ("met1", "met2"): ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("met2", "met3"): ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    ("met3", "met4"): ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
    ("met4", "met5"): ("via4", 0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}


# HELPERS
def to_dbu(value):
    return int(round(value / DBU))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def box(x1, y1, x2, y2):
    return kdb.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)), to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    shape_box = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape_box)
    return shape_box


def polygon(cell, name, points):
    shape = kdb.Polygon([kdb.Point(to_dbu(x), to_dbu(y)) for x, y in points])
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def cut_array(cell, name, x1, y1, x2, y2, size, space, enclosure=0.0, enclosure_y=None):
    """Fill a region with as many cuts as fit, centred, and return how many were drawn."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    enclosure_y = enclosure if enclosure_y is None else enclosure_y
    width = x2 - x1 - 2 * enclosure
    height = y2 - y1 - 2 * enclosure_y
    columns = int(math.floor((width + space) / (size + space) + 1e-9))
    rows = int(math.floor((height + space) / (size + space) + 1e-9))
    if columns < 1 or rows < 1:
        return 0
    pitch = size + space
    x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x1, y1, x2, y2, bottom, top, draw_bottom=True, draw_top=True):
    """Join two routing levels over a rectangle: metal on every level between, cuts between each.

    The rectangle is the metal of every level. Each step's cuts take the orientation of the
    wider enclosure that fits the most; a step where none fits raises, as an open would follow.
    """
    start = METALS.index(bottom)
    stop = METALS.index(top)
    for index in range(start, stop + 1):
        name = METALS[index]
        if (index == start and not draw_bottom) or (index == stop and not draw_top):
            continue
        rect(cell, name, x1, y1, x2, y2)
    drawn = []
    for index in range(start, stop):
        cut, size, space, below, above = CUTS[(METALS[index], METALS[index + 1])]
        side, end = max(below[0], above[0]), max(below[1], above[1])
        width, height = abs(x2 - x1), abs(y2 - y1)
        if width >= height:
            ex, ey = end, side
        else:
            ex, ey = side, end
        count = cut_array(cell, cut, x1, y1, x2, y2, size, space, ex, ey)
        if count == 0:
            raise ValueError(f"no {cut} fits in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        drawn.append(count)
    return drawn


def label(cell, metal, text, x1, y1, x2, y2, pin=True):
    """A label on a metal: the text on the label purpose and, for a port, the pin shape under it."""
    layout = cell.layout()
    pin_box = box(x1, y1, x2, y2)
    if pin:
        cell.shapes(layout.layer(*PINS[metal])).insert(pin_box)
    centre = pin_box.center()
    cell.shapes(layout.layer(*LABELS[metal])).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout
