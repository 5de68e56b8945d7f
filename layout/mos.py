from dataclasses import dataclass, field

import tech
from tech import rect, snap

SD_LENGTH = 0.29  # contacted source or drain, as ad and as in the schematic assume
GATE_LICON_GAP = 0.235  # poly contact to diffusion, clear of the other type's implant
MCON_PITCH = 0.36
LICON_PITCH = 0.34


@dataclass
class Strip:
    x: float  # centre
    net: str
    y1: float  # metal extent over the diffusion
    y2: float


@dataclass
class Gate:
    net: str
    side: str  # "bottom" or "top"
    x1: float  # poly bar
    x2: float
    pad: tuple  # met1 pad (x1, y1, x2, y2)

    @property
    def x(self):
        return snap((self.x1 + self.x2) / 2)


@dataclass
class Row:
    kind: str
    width: float
    length: float
    x0: float
    y0: float
    x1: float
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def y1(self):
        return snap(self.y0 + self.width)


def _strip(cell, x, y0, width, net, exit=None, reach=0.6):
    """Contacts over one source or drain.

    With exit None, met1 covers the strip. With exit "top" or "bottom", only li covers it and
    reaches past the diffusion by reach, where one mcon and a met1 pad take it up; with exit
    "middle", two mcons and a met1 pad sit at its middle. Both keep metal off the strip where
    the tank's capacitance counts.
    """
    half = tech.LICON / 2
    count = max(1, int((width - 0.12 + tech.LICON_SPACE) / LICON_PITCH + 1e-9))
    span = count * tech.LICON + (count - 1) * tech.LICON_SPACE
    first = snap(y0 + (width - span) / 2)
    for index in range(count):
        y = first + index * LICON_PITCH
        rect(cell, "licon", x - half, y, x + half, y + tech.LICON)
    li_y1 = snap(first - tech.LI_LICON_ENCLOSURE_END)
    li_y2 = snap(first + span + tech.LI_LICON_ENCLOSURE_END)
    m1_half = half + tech.MET1_MCON_ENCLOSURE
    if exit == "top":
        li_y2 = snap(y0 + width + reach)
        rect(cell, "li", x - half, li_y1, x + half, li_y2)
        rect(cell, "mcon", x - half, li_y2 - tech.MCON, x + half, li_y2)
        m1_y1 = snap(li_y2 - tech.MCON - tech.MET1_MCON_ENCLOSURE_END)
        m1_y2 = snap(m1_y1 + 0.4)
        rect(cell, "met1", x - m1_half, m1_y1, x + m1_half, m1_y2)
        return Strip(x, net, m1_y1, m1_y2)
    if exit == "bottom":
        li_y1 = snap(y0 - reach)
        rect(cell, "li", x - half, li_y1, x + half, li_y2)
        rect(cell, "mcon", x - half, li_y1, x + half, li_y1 + tech.MCON)
        m1_y2 = snap(li_y1 + tech.MCON + tech.MET1_MCON_ENCLOSURE_END)
        m1_y1 = snap(m1_y2 - 0.4)
        rect(cell, "met1", x - m1_half, m1_y1, x + m1_half, m1_y2)
        return Strip(x, net, m1_y1, m1_y2)
    if exit == "middle":
        rect(cell, "li", x - half, li_y1, x + half, li_y2)
        centre = snap(y0 + width / 2)
        span = 2 * tech.MCON + tech.MCON_SPACE
        for y in (centre - span / 2, centre + span / 2 - tech.MCON):
            rect(cell, "mcon", x - half, y, x + half, y + tech.MCON)
        m1_y1 = snap(centre - span / 2 - tech.MET1_MCON_ENCLOSURE_END)
        m1_y2 = snap(centre + span / 2 + tech.MET1_MCON_ENCLOSURE_END)
        rect(cell, "met1", x - m1_half, m1_y1, x + m1_half, m1_y2)
        return Strip(x, net, m1_y1, m1_y2)
    rect(cell, "li", x - half, li_y1, x + half, li_y2)

    # mcons follow the li, and met1 covers the whole diffusion so its area is legal at w=0.42
    count = max(1, int((li_y2 - li_y1 + tech.MCON_SPACE) / MCON_PITCH + 1e-9))
    span = count * tech.MCON + (count - 1) * tech.MCON_SPACE
    first_mcon = snap((li_y1 + li_y2) / 2 - span / 2)
    for index in range(count):
        y = first_mcon + index * MCON_PITCH
        rect(cell, "mcon", x - half, y, x + half, y + tech.MCON)
    m1_y1 = min(snap(first_mcon - tech.MET1_MCON_ENCLOSURE_END), y0)
    m1_y2 = max(snap(first_mcon + span + tech.MET1_MCON_ENCLOSURE_END), snap(y0 + width))
    rect(cell, "met1", x - m1_half, m1_y1, x + m1_half, m1_y2)
    return Strip(x, net, m1_y1, m1_y2)


def _gate_bar(cell, x1, x2, y0, width, side, net, max_mcons):
    if x2 - x1 < tech.LICON + 2 * tech.LICON_POLY_ENCLOSURE:
        centre = (x1 + x2) / 2
        x1 = snap(centre - tech.LICON / 2 - tech.LICON_POLY_ENCLOSURE)
        x2 = snap(centre + tech.LICON / 2 + tech.LICON_POLY_ENCLOSURE)
    if side == "bottom":
        licon_y1 = snap(y0 - GATE_LICON_GAP - tech.LICON)
    else:
        licon_y1 = snap(y0 + width + GATE_LICON_GAP)
    licon_y2 = snap(licon_y1 + tech.LICON)
    bar_y1 = snap(licon_y1 - tech.LICON_POLY_ENCLOSURE_END)
    bar_y2 = snap(licon_y2 + tech.LICON_POLY_ENCLOSURE_END)
    rect(cell, "poly", x1, bar_y1, x2, bar_y2)

    count = max(1, int((x2 - x1 - 2 * tech.LICON_POLY_ENCLOSURE + tech.LICON_SPACE) / LICON_PITCH + 1e-9))
    span = count * tech.LICON + (count - 1) * tech.LICON_SPACE
    first = snap((x1 + x2) / 2 - span / 2)
    for index in range(count):
        x = first + index * LICON_PITCH
        rect(cell, "licon", x, licon_y1, x + tech.LICON, licon_y2)
    # npc is drawn once along the row by the caller, as neighbouring bars' would come too close
    li_x1 = snap(first - tech.LI_LICON_ENCLOSURE_END)
    li_x2 = snap(first + span + tech.LI_LICON_ENCLOSURE_END)
    rect(cell, "li", li_x1, licon_y1, li_x2, licon_y2)

    count = max(1, min(max_mcons, int((li_x2 - li_x1 + tech.MCON_SPACE) / MCON_PITCH + 1e-9)))
    span = count * tech.MCON + (count - 1) * tech.MCON_SPACE
    first = snap((x1 + x2) / 2 - span / 2)
    for index in range(count):
        x = first + index * MCON_PITCH
        rect(cell, "mcon", x, licon_y1, x + tech.MCON, licon_y2)
    pad = [snap(first - tech.MET1_MCON_ENCLOSURE_END), snap(licon_y1 - tech.MET1_MCON_ENCLOSURE),
           snap(first + span + tech.MET1_MCON_ENCLOSURE_END), snap(licon_y2 + tech.MET1_MCON_ENCLOSURE)]
    # a one-mcon pad grows away from the diffusion to the minimum met1 area
    short = tech.MET1_AREA / (pad[2] - pad[0]) - (pad[3] - pad[1])
    if short > 0:
        if side == "bottom":
            pad[1] = snap(pad[1] - short - 0.005)
        else:
            pad[3] = snap(pad[3] + short + 0.005)
    pad = tuple(pad)
    rect(cell, "met1", *pad)
    return Gate(net, side, x1, x2, pad)


def row(cell, kind, width, length, fingers, strips, x0, y0, sides=None, groups=None,
        exits=None, sd_length=SD_LENGTH, max_mcons=2):
    """Fingers on one diffusion, left to right.

    fingers holds each finger's gate net and strips the n+1 source and drain nets between and
    beside them. Neighbouring fingers with the same gate, side and group share one contacted
    poly bar; sides gives each finger's bar side ("bottom" by default) and groups, if given,
    keeps bars apart where a strip must leave past them. exits, if given, names for each strip
    the end where it leaves on met1 (None covers it with met1). The row's met1 stops at the
    diffusion and at the gate pads: the caller wires on from there.
    """
    assert len(strips) == len(fingers) + 1
    sides = sides or ["bottom"] * len(fingers)
    groups = groups or [0] * len(fingers)
    exits = exits or [None] * len(strips)
    pitch = length + sd_length
    x = x0
    result = Row(kind, width, length, x0, y0, 0.0)
    gate_x = []
    for index, net in enumerate(strips):
        result.strips.append(_strip(cell, snap(x + sd_length / 2), y0, width, net, exits[index]))
        x = snap(x + sd_length)
        if index < len(fingers):
            gate_x.append(x)
            x = snap(x + length)
    result.x1 = x
    rect(cell, "diff", x0, y0, x, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = tech.IMPLANT_DIFF_ENCLOSURE
    rect(cell, implant, x0 - enclosure, y0 - enclosure, x + enclosure, y0 + width + enclosure)
    if kind == "p":
        enclosure = tech.NWELL_PDIFF_ENCLOSURE
        rect(cell, "nwell", x0 - enclosure, y0 - enclosure, x + enclosure, y0 + width + enclosure)

    # Gates and their contacted bars
    index = 0
    while index < len(fingers):
        stop = index
        while (stop + 1 < len(fingers) and fingers[stop + 1] == fingers[index]
               and sides[stop + 1] == sides[index] and groups[stop + 1] == groups[index]):
            stop += 1
        bar_x1 = gate_x[index]
        bar_x2 = snap(gate_x[stop] + length)
        for finger in range(index, stop + 1):
            gx = gate_x[finger]
            if sides[index] == "bottom":
                rect(cell, "poly", gx, y0 - GATE_LICON_GAP + tech.LICON_POLY_ENCLOSURE_END, gx + length,
                     y0 + width + tech.POLY_ENDCAP)
            else:
                rect(cell, "poly", gx, y0 - tech.POLY_ENDCAP, gx + length,
                     y0 + width + GATE_LICON_GAP - tech.LICON_POLY_ENCLOSURE_END)
        result.gates.append(_gate_bar(cell, bar_x1, bar_x2, y0, width, sides[index], fingers[index],
                                      max_mcons))
        index = stop + 1

    # One npc strip over each side's gate contacts
    for side in ("bottom", "top"):
        bars = [gate for gate in result.gates if gate.side == side]
        if not bars:
            continue
        if side == "bottom":
            y1 = snap(y0 - GATE_LICON_GAP - tech.LICON - tech.NPC_LICON_ENCLOSURE)
        else:
            y1 = snap(y0 + width + GATE_LICON_GAP - tech.NPC_LICON_ENCLOSURE)
        x1 = min(bar.x1 for bar in bars)
        x2 = max(bar.x2 for bar in bars)
        rect(cell, "npc", x1 - 0.05, y1, x2 + 0.05, y1 + tech.LICON + 2 * tech.NPC_LICON_ENCLOSURE)
    return result


def tap(cell, kind, x1, y1, x2, y2, metal=True):
    """A substrate (kind "p") or well (kind "n") tap over a rectangle, contacted to li and met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    enclosure = tech.IMPLANT_DIFF_ENCLOSURE
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    if kind == "n":
        enclosure = tech.NWELL_TAP_ENCLOSURE
        rect(cell, "nwell", x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
    tech.cut_array(cell, "licon", x1, y1, x2, y2, tech.LICON, tech.LICON_SPACE, 0.06)
    rect(cell, "li", x1, y1, x2, y2)
    if metal:
        tech.cut_array(cell, "mcon", x1, y1, x2, y2, tech.MCON, tech.MCON_SPACE, 0.06)
        rect(cell, "met1", x1, y1, x2, y2)
