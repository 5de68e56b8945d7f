from dataclasses import dataclass

import mos
import tech
from tech import rect, snap

# CAP_MIM_M3_1
UNIT_SIDE = 2.3
CAPM_SPACE = 0.84
BOTTOM_ENCLOSURE = 0.14  # met3 past capm
CAPM_MET3_SPACE = 1.34  # capm to any met3 that is not its own bottom plate
CAPM_VIA3_SPACE = 0.14
TOP_INSET = 0.195  # met4 top plate inside capm, as the kit's generator draws it
VIA3 = 0.2
VIA3_SPACE = 0.2
MET4_VIA3_ENCLOSURE = 0.065

# RES_HIGH_PO
RES_WIDTH = 0.35
RES_HEAD = 2.08  # poly past the body: the 2.0 um contact slot and its enclosure
RES_PITCH = 0.83  # segment pitch of the kit's generator
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
RES_LI_PAST_SLOT = 0.08
RES_MET1_WIDTH = 0.25
RES_MET1_INTO_BODY = 0.055
RES_MET1_TOP = 2.05
RES_NPC_ENCLOSURE = 0.095
RES_PSDM_ENCLOSURE = 0.11
RES_RPM_SIDE = 0.46
RES_RPM_END = 0.2


@dataclass
class Mim:
    capm: tuple
    top: tuple  # met4
    bottom: tuple  # met3, or None when the caller draws a shared plate


@dataclass
class Resistor:
    ends: tuple  # the two terminals' met1 (or li) boxes, first segment first
    outline: tuple  # rpm, the resistor's keep-out


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    x1, y1, x2, y2 = box
    return (snap(x1 - dx), snap(y1 - dy), snap(x2 + dx), snap(y2 + dy))


def mim(cell, x, y, side=UNIT_SIDE, bottom=BOTTOM_ENCLOSURE):
    """One cap_mim_m3_1 centred on (x, y): capm, its via3 array and met4 top plate.

    bottom is the met3 plate's enclosure of capm, or None to leave the plate to the caller.
    """
    half = side / 2
    capm = (snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    rect(cell, "capm", *capm)
    top = grow(capm, -TOP_INSET)
    rect(cell, "met4", *top)
    tech.cut_array(cell, "via3", *top, VIA3, VIA3_SPACE, MET4_VIA3_ENCLOSURE)
    plate = None
    if bottom is not None:
        plate = grow(capm, bottom)
        rect(cell, "met3", *plate)
    return Mim(capm, top, plate)


def _segment(cell, x, y, body, metal=(True, True)):
    """One straight segment, poly from (x, y) up.

    Returns the li boxes of its lower and upper heads and, where metal asks for it, their met1.
    """
    x2 = snap(x + RES_WIDTH)
    body_y1 = snap(y + RES_HEAD)
    body_y2 = snap(body_y1 + body)
    top = snap(body_y2 + RES_HEAD)
    rect(cell, "poly", x, y, x2, top)
    rect(cell, "poly_res", x, body_y1, x2, body_y2)
    centre = snap(x + RES_WIDTH / 2)
    heads = []
    for (start, direction), with_metal in zip(((body_y1, -1), (body_y2, 1)), metal):
        slot_end = snap(start + direction * SLOT_LENGTH)
        rect(cell, "licon", centre - SLOT_WIDTH / 2, start, centre + SLOT_WIDTH / 2, slot_end)
        ends = sorted((snap(start - direction * RES_LI_PAST_SLOT), snap(slot_end + direction * RES_LI_PAST_SLOT)))
        li = (x, ends[0], x2, ends[1])
        rect(cell, "li", *li)
        if not with_metal:
            heads.append((li, None))
            continue
        ends = sorted((snap(start - direction * RES_MET1_INTO_BODY), snap(start + direction * RES_MET1_TOP)))
        met1 = (snap(centre - RES_MET1_WIDTH / 2), ends[0], snap(centre + RES_MET1_WIDTH / 2), ends[1])
        rect(cell, "met1", *met1)
        tech.cut_array(cell, "mcon", *met1, tech.MCON, tech.MCON_SPACE, 0.03)
        heads.append((li, met1))
    return heads


def res_high_po(cell, x, y, length, segments=1, pitch=RES_PITCH, step=1, metal_ends=(True, True)):
    """res_high_po w=0.35 of body length `length`, drawn as straight segments side by side.

    Segments run up from (x, y), the lower left corner of the first one's poly, the next ones to
    its right (step 1) or left (step -1). They are joined head to head on li, top and bottom in
    turn, so an even count puts both terminals at the bottom. LVS merges them back into one device.
    The inner heads carry no met1: they sit behind part of the resistance, where capacitance is
    loss. A terminal left without met1 (metal_ends) is returned as its li box.
    """
    body = snap(length / segments)
    assert abs(body * segments - length) < 1e-6, "segment length off the 5 nm grid"
    last_side = 0 if segments % 2 == 0 else 1
    heads = []
    for index in range(segments):
        metal = [False, False]
        if index == 0:
            metal[0] = metal_ends[0]
        if index == segments - 1:
            metal[last_side] = metal_ends[1]
        heads.append(_segment(cell, snap(x + step * index * pitch), y, body, metal))
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        one, other = heads[index][side][0], heads[index + 1][side][0]
        rect(cell, "li", min(one[0], other[0]), one[1], max(one[2], other[2]), one[3])
    first = heads[0][0][1] or heads[0][0][0]
    last = heads[-1][last_side][1] or heads[-1][last_side][0]

    far = snap(x + step * (segments - 1) * pitch)
    poly = (min(x, far), y, snap(max(x, far) + RES_WIDTH), snap(y + 2 * RES_HEAD + body))
    rect(cell, "npc", *grow(poly, RES_NPC_ENCLOSURE))
    rect(cell, "psdm", *grow(poly, RES_PSDM_ENCLOSURE))
    outline = grow(poly, RES_RPM_SIDE, RES_RPM_END)
    rect(cell, "rpm", *outline)
    return Resistor((first, last), outline)


def res_width(segments, pitch=RES_PITCH):
    """Width of the rpm outline of a resistor drawn by res_high_po."""
    return snap((segments - 1) * pitch + RES_WIDTH + 2 * RES_RPM_SIDE)


def res_height(length, segments=1):
    return snap(length / segments + 2 * RES_HEAD + 2 * RES_RPM_END)


# UNIT CELLS
def _pin(cell, metal, text, box):
    tech.label(cell, metal, text, *box)


def mim_unit(layout):
    cell = layout.create_cell("unit_mim")
    unit = mim(cell, 0.0, 0.0)
    x1, y1, x2, y2 = unit.bottom
    rect(cell, "met3", x2, y1, x2 + 1.0, y2)
    _pin(cell, "met4", "TOP", unit.top)
    _pin(cell, "met3", "BOT", (x2 + 0.2, y1, x2 + 0.8, y2))
    netlist = [
        ".subckt unit_mim TOP BOT",
        "XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3",
        ".ends",
    ]
    return cell, netlist


def _res_cell(layout, name, length, segments):
    cell = layout.create_cell(name)
    resistor = res_high_po(cell, 0.0, 0.0, length, segments)
    a, b = resistor.ends
    _pin(cell, "met1", "A", a)
    _pin(cell, "met1", "B", b)
    x1, y1, x2, y2 = resistor.outline
    mos.tap(cell, "p", x2 + 0.5, y1, x2 + 0.91, y2)
    _pin(cell, "met1", "VSS", (x2 + 0.5, y1, x2 + 0.91, y2))
    netlist = [
        f".subckt {name} A B VSS",
        f"XR A B VSS sky130_fd_pr__res_high_po w=0.35 l={length:g}",
        ".ends",
    ]
    return cell, netlist


def res_unit(layout):
    return _res_cell(layout, "unit_res", 4.5, 1)


def res_series_unit(layout):
    return _res_cell(layout, "unit_res_series", 20.0, 2)


UNITS = [mim_unit, res_unit, res_series_unit]
