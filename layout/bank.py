import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))

import klayout.db as kdb  # noqa: E402

import mos  # noqa: E402
import passives  # noqa: E402
import tech  # noqa: E402
from tech import rect, snap  # noqa: E402

BITS = 5
SWITCH_WIDTH = 4.0
SWITCH_LENGTH = 0.15
BIAS_LENGTH = 110.0
BLOCK_SEGMENTS = 5  # bias resistor segments above the arrays, after the one beside the buses

# UNIT ARRAY
# Units of one tank side by row, outermost column first; the other side is its mirror image.
# Every bit is point-symmetric about the array's centre, bit 0 excepted, whose partner site
# holds a dummy ("D"). Each row keeps a bit's units side by side, so its channel needs one
# line per bit and no line crosses another.
PATTERN = [
    [4, 4, 4, 4],
    [3, 3, 3, 3],
    [4, 4, 4, 2],
    [4, 1, 0, 2],
    [2, "D", 1, 4],
    [2, 4, 4, 4],
    [3, 3, 3, 3],
    [4, 4, 4, 4],
]
SIDE = passives.UNIT_SIDE
COLUMN_PITCH = snap(SIDE + passives.CAPM_SPACE)
PLATE_INSET = passives.TOP_INSET
TRACK = 0.3  # x and y lines on met4
TRACK_PITCH = 0.65  # leaves room for the via3 pads where the lines land
TRACK_CLEARANCE = 0.3  # line to top plate
STUB = 0.5
SHEET_MARGIN = 0.5  # sheet past the outer capms, room for the dummies' via3 ties
STRAP_MARGIN = 2.2  # sheet under the lower dummy row, for the met4 bar that meets TP or TN
TIE = 0.2  # via3 tying a dummy's top plate to the sheet
BAR_REACH = 0.5  # lower dummy row's top plates down to the bar

# CENTRE COLUMN
BUS = 0.4  # met3
BUS_PITCH = 0.7
RES_GAP = 0.6  # bus to the first resistor's rpm
CHANNEL_PITCH = 0.5  # gate and bias lines on met1
CHANNEL_LINE = 0.2
LINK = 0.2  # met2 links between vias
LINK_PITCH = 0.45
LEVEL_PITCH = 5.5  # one bit's switch halves per level
HALF_GAP = 0.3  # close enough for one nsdm
COMB_REACH = 0.5  # met1 past a strip's middle pad, up for x and down for y, to the combs
TAP = 0.41
TAP_GAP = 0.5
LEVEL_ORDER = [4, 2, 0, 1, 3]  # bottom to top; bit 0 sits at its one line's height
RING = 0.41
RING_GAP = 1.0
PIN_STRAP = 2.0  # TP and TN on met5

# CUTS: (size, lower pad, upper pad), pads covering the cut on every side
VIA1 = (0.15, 0.32, 0.32)
VIA2 = (0.2, 0.37, 0.4)
VIA3 = (0.2, 0.4, 0.4)
VIA4 = (0.8, 1.2, 1.42)
CUT_LAYERS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"),
              "via4": ("met4", "met5")}
CUT_SIZES = {"via": VIA1, "via2": VIA2, "via3": VIA3, "via4": VIA4}


def via(cell, cut, x, y, pads=True):
    size, lower, upper = CUT_SIZES[cut]
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pads:
        below, above = CUT_LAYERS[cut]
        rect(cell, below, x - lower / 2, y - lower / 2, x + lower / 2, y + lower / 2)
        rect(cell, above, x - upper / 2, y - upper / 2, x + upper / 2, y + upper / 2)


def hline(cell, metal, x1, x2, y, width):
    rect(cell, metal, min(x1, x2), snap(y - width / 2), max(x1, x2), snap(y + width / 2))


def vline(cell, metal, x, y1, y2, width):
    rect(cell, metal, snap(x - width / 2), min(y1, y2), snap(x + width / 2), max(y1, y2))


class Side:
    """Draws one tank side in u, the distance out from the bank's axis."""

    def __init__(self, cell, sign, tank, node):
        self.cell = cell
        self.sign = sign
        self.tank = tank
        self.node = node

    def x(self, u):
        return snap(self.sign * u)

    def rect(self, name, u1, y1, u2, y2):
        rect(self.cell, name, self.x(u1), y1, self.x(u2), y2)

    def via(self, cut, u, y, pads=True):
        via(self.cell, cut, self.x(u), y, pads)

    def hline(self, metal, u1, u2, y, width):
        hline(self.cell, metal, self.x(u1), self.x(u2), y, width)

    def vline(self, metal, u, y1, y2, width):
        vline(self.cell, metal, self.x(u), y1, y2, width)


# GEOMETRY
def groups(pattern_row):
    """Runs of one bit in a row, outermost first, as (bit, first column, last column)."""
    runs = []
    for column, bit in enumerate(pattern_row):
        if bit == "D":
            continue
        if runs and runs[-1][0] == bit and runs[-1][2] == column - 1:
            runs[-1] = (bit, runs[-1][1], column)
        else:
            runs.append((bit, column, column))
    return runs


def channel_gap(lines):
    need = 2 * TRACK_CLEARANCE + lines * TRACK + (lines - 1) * (TRACK_PITCH - TRACK) - 2 * PLATE_INSET
    return snap(max(passives.CAPM_SPACE, need))


def row_bottoms():
    """capm bottom of every site row, the dummy rows included, from the lower dummy row at 0."""
    bottoms = [0.0]
    top = SIDE
    for pattern_row in PATTERN:
        bottom = snap(top + channel_gap(len(groups(pattern_row))))
        bottoms.append(bottom)
        top = snap(bottom + SIDE)
    bottoms.append(snap(top + passives.CAPM_SPACE))
    return bottoms


def track_y(row_bottom, track):
    """Centre of a line in the channel under a row; track 0 is next to the row."""
    top = row_bottom + PLATE_INSET - TRACK_CLEARANCE - track * TRACK_PITCH
    return snap(top - TRACK / 2)


# ARRAY
def draw_array(side, inner, bottoms, lines):
    """One side's sheet and capms; inner is the inner dummy column's capm edge in u.

    lines collects (bit, y, u of the line's outer end) of every line that leaves the sheet.
    """
    columns = len(PATTERN[0]) + 2
    rows = len(bottoms)
    left = [snap(inner + column * COLUMN_PITCH) for column in range(columns)]

    def site(row, column):
        return passives.mim(side.cell, side.x(left[column] + SIDE / 2), snap(bottoms[row] + SIDE / 2), SIDE,
                            bottom=None)

    # Dummy ring, each top plate tied to the sheet outside its capm
    for row in range(rows):
        for column in range(columns):
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                continue
            site(row, column)
            u1, u2 = left[column], snap(left[column] + SIDE)
            y1, y2 = bottoms[row], snap(bottoms[row] + SIDE)
            reach = passives.CAPM_VIA3_SPACE + TIE + passives.MET4_VIA3_ENCLOSURE
            centre = snap((y1 + y2) / 2)
            if column == 0 or column == columns - 1:
                edge = u1 if column == 0 else u2
                outward = -1 if column == 0 else 1
                tie = snap(edge + outward * (passives.CAPM_VIA3_SPACE + TIE / 2))
                side.rect("met4", edge - outward * (PLATE_INSET + 0.1), centre - 0.3, edge + outward * reach,
                          centre + 0.3)
                side.via("via3", tie, centre, pads=False)
            elif row == 0:
                centre_u = snap((u1 + u2) / 2)
                side.rect("met4", centre_u - 0.3, -BAR_REACH, centre_u + 0.3, y1 + PLATE_INSET + 0.1)
            else:
                tie = snap(y2 + passives.CAPM_VIA3_SPACE + TIE / 2)
                centre_u = snap((u1 + u2) / 2)
                side.rect("met4", centre_u - 0.3, y2 - PLATE_INSET - 0.1, centre_u + 0.3, y2 + reach)
                side.via("via3", centre_u, tie, pads=False)

    # Units, their stubs and the lines of each row
    for index, pattern_row in enumerate(PATTERN):
        row = index + 1
        y1 = bottoms[row]
        runs = groups(pattern_row)
        order = sorted(runs, key=lambda run: -run[1])  # innermost run on track 0
        for position, bit in enumerate(pattern_row):
            column = columns - 2 - position
            site(row, column)
            u1, u2 = left[column], snap(left[column] + SIDE)
            if bit == "D":
                # The centre dummy ties inwards, into the gap beside it
                tie = snap(u1 - passives.CAPM_SPACE / 2)
                centre = snap(y1 + SIDE / 2)
                side.rect("met4", tie - TIE / 2 - 0.065, centre - 0.3, u1 + PLATE_INSET + 0.1, centre + 0.3)
                side.via("via3", tie, centre, pads=False)
                continue
            track = [i for i, run in enumerate(order) if run[0] == bit and run[1] <= position <= run[2]][0]
            y = track_y(y1, track)
            centre = snap((u1 + u2) / 2)
            side.rect("met4", centre - STUB / 2, y - TRACK / 2, centre + STUB / 2, y1 + PLATE_INSET + 0.1)
        for track, (bit, first, last) in enumerate(order):
            column = columns - 2 - first
            outer = snap(left[column] + SIDE / 2 + STUB / 2)
            lines.append((bit, track_y(y1, track), outer))

    # The lower dummy row's met4 bar: via3 onto the sheet, via4 up to the met5 strap beside them
    bar = (left[0], snap(-STRAP_MARGIN + 0.1), snap(left[-1] + SIDE), -BAR_REACH)
    side.rect("met4", *bar)
    for column in range(columns):
        centre_u = snap(left[column] + SIDE / 2)
        for offset in (-0.6, 0.6):
            side.via("via3", centre_u + offset, snap(-BAR_REACH - 0.2), pads=False)
        side.via("via4", centre_u, snap(-BAR_REACH - 0.35 - VIA4[0] / 2), pads=False)

    sheet = (snap(inner - SHEET_MARGIN), snap(-STRAP_MARGIN),
             snap(left[-1] + SIDE + SHEET_MARGIN), snap(bottoms[-1] + SIDE + SHEET_MARGIN))
    side.rect("met3", *sheet)
    return sheet


# SWITCHES
def level_strips(fingers, first):
    other = "y" if first == "x" else "x"
    return [first if index % 2 == 0 else other for index in range(fingers + 1)]


def draw_level(cell, bit, y0):
    """Bit k's 2^k switch fingers, in two halves whose end strips are x in one and y in the other.

    Every strip is li with a met1 pad at its middle; x pads reach up to the x comb and y pads down
    to the y comb. Whole-length met1 on the strips would couple x to y by about 0.7 fF a finger,
    which at code 0 loads the tank nearly twice over.
    Returns the combs' heights, the strips' x by net and the gate pad.
    """
    fingers = 2 ** bit
    gate = f"G{bit}"
    rows = []
    if bit == 0:
        width = snap(2 * mos.SD_LENGTH + SWITCH_LENGTH)
        rows.append(mos.row(cell, "n", SWITCH_WIDTH, SWITCH_LENGTH, [gate], ["x", "y"], -width / 2, y0,
                            exits=["middle"] * 2))
    else:
        half = fingers // 2
        width = snap((half + 1) * mos.SD_LENGTH + half * SWITCH_LENGTH)
        left = level_strips(half, "x")
        right = [("y" if net == "x" else "x") for net in reversed(left)]
        for nets, x0 in ((left, snap(-HALF_GAP / 2 - width)), (right, HALF_GAP / 2)):
            rows.append(mos.row(cell, "n", SWITCH_WIDTH, SWITCH_LENGTH, [gate] * half, nets, x0, y0,
                                exits=["middle"] * len(nets)))

    pad = rows[0].strips[0]
    x_comb = snap(pad.y2 + COMB_REACH - VIA1[1] / 2)
    y_comb = snap(pad.y1 - COMB_REACH + VIA1[1] / 2)
    strips = {"x": [], "y": []}
    half = tech.LICON / 2 + tech.MET1_MCON_ENCLOSURE
    for row in rows:
        for strip in row.strips:
            strips[strip.net].append(strip.x)
            if strip.net == "x":
                rect(cell, "met1", strip.x - half, strip.y1, strip.x + half, strip.y2 + COMB_REACH)
                via(cell, "via", strip.x, x_comb)
            else:
                rect(cell, "met1", strip.x - half, strip.y1 - COMB_REACH, strip.x + half, strip.y2)
                via(cell, "via", strip.x, y_comb)
    first, last = rows[0], rows[-1]
    enclosure = tech.IMPLANT_DIFF_ENCLOSURE
    rect(cell, "nsdm", first.x0 - enclosure, y0 - enclosure, last.x1 + enclosure, y0 + SWITCH_WIDTH + enclosure)
    pads = [gate_bar.pad for row in rows for gate_bar in row.gates]
    if len(pads) > 1:
        rect(cell, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
    return x_comb, y_comb, strips, pads[0]


def placed_resistor(cell, length, segments, trans):
    """A resistor drawn at the origin and copied into cell turned by trans; returns its ends."""
    layout = cell.layout()
    scratch = layout.create_cell("bias_scratch")
    resistor = passives.res_high_po(scratch, 0.0, 0.0, length, segments, metal_ends=(False, True))
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape.polygon.transformed(trans))
    layout.delete_cell(scratch.cell_index())
    ends = []
    for end in resistor.ends:
        moved = tech.box(*end).transformed(trans)
        ends.append((moved.left * tech.DBU, moved.bottom * tech.DBU, moved.right * tech.DBU, moved.top * tech.DBU))
    return ends


# DRAWING
def draw(layout, name="alyto_bank"):
    cell = layout.create_cell(name)
    pins = {}
    bottoms = row_bottoms()
    widest = 2 ** (BITS - 2)
    stack_half = snap(HALF_GAP / 2 + (widest + 1) * mos.SD_LENGTH + widest * SWITCH_LENGTH)

    # Positions in u, from the axis out
    tap_inner = snap(stack_half + TAP_GAP)
    channel = [snap(tap_inner + TAP + 0.45 + index * CHANNEL_PITCH) for index in range(BITS)]
    strip_poly = snap(channel[-1] + CHANNEL_LINE / 2 + 0.3 + passives.RES_RPM_SIDE)
    res_u = [snap(strip_poly + index * passives.RES_PITCH) for index in range(BITS)]  # RX4 first
    strip_outer = snap(res_u[-1] + passives.RES_WIDTH + passives.RES_RPM_SIDE)
    bus_u = {bit: snap(strip_outer + RES_GAP + BUS / 2 + bit * BUS_PITCH) for bit in range(BITS)}  # x0 innermost
    inner = snap(bus_u[BITS - 1] + BUS / 2 + passives.CAPM_MET3_SPACE)

    lines = {-1: [], 1: []}
    sides = {-1: Side(cell, -1, "TP", "x"), 1: Side(cell, 1, "TN", "y")}
    for sign, side in sides.items():
        sheet = draw_array(side, inner, bottoms, lines[sign])

    # Switch levels, bit 0's x comb level with its one line (a level drawn aside gives the offset)
    line_zero = [y for bit, y, outer in lines[-1] if bit == 0][0]
    level_y = {}
    scratch = tech.new_layout()
    comb_offset = draw_level(scratch.create_cell("probe"), 0, 0.0)[0]
    base = snap(line_zero - comb_offset - LEVEL_ORDER.index(0) * LEVEL_PITCH)
    for index, bit in enumerate(LEVEL_ORDER):
        level_y[bit] = snap(base + index * LEVEL_PITCH)
    levels = {bit: draw_level(cell, bit, level_y[bit]) for bit in range(BITS)}
    stack_bottom = min(level_y.values()) - 0.6
    stack_top = max(level_y.values()) + SWITCH_WIDTH + 0.2

    # Bias resistors: a straight segment from a head beside the buses up to its own level above the
    # array, where the rest runs outwards in segments along u. Metal on a resistor's inner nodes
    # sits behind tens of kilohms and so costs the tank its loss: the joins are kept short.
    link_base = snap(line_zero + 0.53)
    head_y = snap(link_base - 0.19)
    level_pitch = snap(BLOCK_SEGMENTS * passives.RES_PITCH)
    block_y = snap(bottoms[-1] + SIDE + SHEET_MARGIN + 1.0)
    group_u = snap(res_u[-1] + passives.RES_WIDTH + 0.6)
    block_top = snap(block_y + BITS * level_pitch)
    bias_ends = {-1: {}, 1: {}}
    reach_u = 0.0
    for bit in range(BITS):
        group_y = snap(block_y + bit * level_pitch)
        first_length = snap(group_y + 1.5 - head_y - 2 * passives.RES_HEAD)
        segment = snap((BIAS_LENGTH - first_length) / BLOCK_SEGMENTS)
        first_length = snap(BIAS_LENGTH - BLOCK_SEGMENTS * segment)
        span = snap(segment + 2 * passives.RES_HEAD)
        reach_u = max(reach_u, group_u + span)
        for sign, side in sides.items():
            u = res_u[BITS - 1 - bit]  # RX0 outermost, next to the x0 bus
            first = passives.res_high_po(cell, side.x(u + (passives.RES_WIDTH if sign < 0 else 0)), head_y,
                                         first_length, metal_ends=(True, False))
            head, top = first.ends
            slot = snap(link_base + bit * LINK_PITCH)
            centre = snap((head[0] + head[2]) / 2)
            via(cell, "via", centre, slot)
            hline(cell, "met2", centre, side.x(bus_u[bit]), slot, LINK)
            via(cell, "via2", side.x(bus_u[bit]), slot)
            lines[sign].append((bit, slot, None))

            turn = kdb.Trans.R90 if sign < 0 else kdb.Trans.M45
            place = kdb.Trans(kdb.Vector(tech.to_dbu(side.x(group_u)), tech.to_dbu(group_y))) * kdb.Trans(turn)
            entry, end = placed_resistor(cell, segment * BLOCK_SEGMENTS, BLOCK_SEGMENTS, place)
            rect(cell, "li", min(top[0], entry[0]), entry[1], max(top[2], entry[2]), entry[3])
            bias_ends[sign][bit] = end

    # One psdm and one rpm over the strip and one over the levels, as the segments' own would come
    # too close
    strip_top = snap(block_y + (BITS - 1) * level_pitch + 1.5)
    levels_top = snap(block_top - passives.RES_PITCH + passives.RES_WIDTH)
    for side in sides.values():
        for name, along, across in (("psdm", passives.RES_PSDM_ENCLOSURE, passives.RES_PSDM_ENCLOSURE),
                                    ("rpm", passives.RES_RPM_SIDE, passives.RES_RPM_END)):
            side.rect(name, res_u[0] - along, head_y - across, res_u[-1] + passives.RES_WIDTH + along,
                      strip_top + across)
            side.rect(name, group_u - across, block_y - along, reach_u + across, levels_top + along)

    # Lines onto their buses, and the buses
    for sign, side in sides.items():
        reach = {bit: [] for bit in range(BITS)}
        for bit, y, outer in lines[sign]:
            reach[bit].append(y)
            if outer is None:
                continue
            side.hline("met4", outer, bus_u[bit], y, TRACK)
            side.via("via3", bus_u[bit], y)
        for bit in range(BITS):
            x_comb, y_comb, strips, pad = levels[bit]
            comb = x_comb if sign < 0 else y_comb
            reach[bit].append(comb)
            ends = strips["x" if sign < 0 else "y"]
            inner_end = max(ends) if sign < 0 else min(ends)
            hline(cell, "met2", snap(inner_end - sign * VIA1[1] / 2), side.x(bus_u[bit]), comb, VIA1[1])
            side.via("via2", bus_u[bit], comb)
            y1, y2 = snap(min(reach[bit]) - BUS / 2), snap(max(reach[bit]) + BUS / 2)
            side.vline("met3", bus_u[bit], y1, y2, BUS)
            x1, x2 = sorted((side.x(bus_u[bit] - BUS / 2), side.x(bus_u[bit] + BUS / 2)))
            pins[f"{side.node}{bit}"] = [("met3", tech.box(x1, y1, x2, y2))]

    # Stack taps, to the ring below
    ring_top = snap(min(-STRAP_MARGIN, stack_bottom) - RING_GAP)
    for sign, side in sides.items():
        x1, x2 = sorted((side.x(tap_inner), side.x(tap_inner + TAP)))
        mos.tap(cell, "p", x1, ring_top, x2, stack_top)

    # Gate lines down the left channel, bias lines down the right one
    pin_via = snap(ring_top + 0.6)
    for bit in range(BITS):
        x_comb, y_comb, strips, pad = levels[bit]
        gate_y = snap((pad[1] + pad[3]) / 2)
        gate_x = snap((pad[0] + pad[2]) / 2)
        via(cell, "via", gate_x, gate_y)
        hline(cell, "met2", gate_x, -channel[bit], gate_y, LINK)
        via(cell, "via", -channel[bit], gate_y)
        vline(cell, "met1", -channel[bit], pin_via, gate_y, CHANNEL_LINE)

    band = [snap(block_top + 0.8 + (BITS - 1 - bit) * LINK_PITCH) for bit in range(BITS)]
    for bit in range(BITS):
        stubs = []
        for sign in (-1, 1):
            end = bias_ends[sign][bit]
            x = snap(end[0] + VIA1[1] / 2) if sign < 0 else snap(end[2] - VIA1[1] / 2)
            y = snap((end[1] + end[3]) / 2)
            via(cell, "via", x, y)
            vline(cell, "met2", x, y, band[bit], LINK)
            stubs.append(x)
        hline(cell, "met2", stubs[0] - LINK / 2, stubs[1] + LINK / 2, band[bit], LINK)
        via(cell, "via", channel[bit], band[bit])
        vline(cell, "met1", channel[bit], pin_via, band[bit], CHANNEL_LINE)

    # Ring and the origin at the middle of the bottom edge
    span = snap(max(abs(box) for box in sheet[::2]) + RING_GAP)
    bottom = snap(ring_top - RING)
    top = snap(max(band) + LINK / 2 + RING_GAP + RING)
    sides_box = ((-span - RING, bottom, span + RING, ring_top), (-span - RING, top - RING, span + RING, top),
                 (-span - RING, bottom, -span, top), (span, bottom, span + RING, top))
    for x1, y1, x2, y2 in sides_box:
        for name in ("tap", "li", "met1"):
            rect(cell, name, x1, y1, x2, y2)
        rect(cell, "psdm", x1 - tech.IMPLANT_DIFF_ENCLOSURE, y1 - tech.IMPLANT_DIFF_ENCLOSURE,
             x2 + tech.IMPLANT_DIFF_ENCLOSURE, y2 + tech.IMPLANT_DIFF_ENCLOSURE)
        if x2 - x1 < y2 - y1:
            y1, y2 = ring_top + 0.3, top - RING - 0.3
        tech.cut_array(cell, "licon", x1, y1, x2, y2, tech.LICON, tech.LICON_SPACE, 0.06)
        tech.cut_array(cell, "mcon", x1, y1, x2, y2, tech.MCON, tech.MCON_SPACE, 0.06)
    pins["VSS"] = [("met1", tech.box(-span - RING, bottom, span + RING, ring_top))]
    rect(cell, "boundary", -span - RING, bottom, span + RING, top)

    for bit in range(BITS):
        for net, x in ((f"G{bit}", -channel[bit]), (f"B{bit}", channel[bit])):
            via(cell, "via", x, pin_via)
            vline(cell, "met2", x, bottom, pin_via, CHANNEL_LINE)
            pins[net] = [("met2", tech.box(x - CHANNEL_LINE / 2, bottom, x + CHANNEL_LINE / 2, bottom + 0.5))]

    # TP and TN: met5 from the bottom edge onto the lower dummy row, whose top plates are the tank's
    columns = len(PATTERN[0]) + 2
    centres = [snap(inner + column * COLUMN_PITCH + SIDE / 2) for column in range(columns)]
    for sign, side in sides.items():
        strap = centres[0]
        side.rect("met5", strap - PIN_STRAP / 2, bottom, strap + PIN_STRAP / 2, -BAR_REACH + 0.05)
        side.rect("met5", inner, -STRAP_MARGIN, snap(inner + (columns - 1) * COLUMN_PITCH + SIDE),
                  -BAR_REACH + 0.05)
        x1, x2 = sorted((side.x(strap - PIN_STRAP / 2), side.x(strap + PIN_STRAP / 2)))
        pins[side.tank] = [("met5", tech.box(x1, bottom, x2, bottom + PIN_STRAP))]

    shift = kdb.Trans(0, -tech.to_dbu(bottom))
    cell.transform(shift)
    for net in pins:
        pins[net] = [(metal, shape.transformed(shift)) for metal, shape in pins[net]]
    return cell, pins


PORTS = ["TP", "TN"] + [f"G{bit}" for bit in range(BITS)] + [f"B{bit}" for bit in range(BITS)] + ["VSS"]


def label(cell, pins):
    """Port labels for the bank drawn alone; pins also holds the inner x and y buses."""
    for net in PORTS:
        shapes = pins[net]
        metal, shape = shapes[0]
        tech.label(cell, metal, net, shape.left * tech.DBU, shape.bottom * tech.DBU, shape.right * tech.DBU,
                   shape.top * tech.DBU)


def main():
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("build/gds/alyto_bank.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    layout = tech.new_layout()
    cell, pins = draw(layout)
    label(cell, pins)
    layout.write(str(output))


if __name__ == "__main__":
    main()
