import pathlib
import sys

import klayout.db as kdb

sys.path.insert(0, str(pathlib.Path(__file__).parent))

import bank  # noqa: E402
import mos  # noqa: E402
import passives  # noqa: E402
import tech  # noqa: E402
from tech import rect, snap  # noqa: E402

OUTPUT = pathlib.Path("build/gds/alyto_core.gds")

STRIP_HALF = 0.115  # met1 over a source or drain
VIA1 = (0.26, 0.32)  # met1 to met2 on a 0.26 um stub


# WIRES
def hwire(cell, metal, x1, x2, y, width):
    return rect(cell, metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(cell, metal, x, y1, y2, width):
    return rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(cell, x, y, bottom, top, width=0.4, height=0.4):
    tech.via_stack(cell, x - width / 2, y - height / 2, x + width / 2, y + height / 2, bottom, top)


def stub(cell, x, y_from, y_to, width=0.26):
    """A met1 stub from a strip or pad to a met2 bus, with the via at its end."""
    vwire(cell, "met1", x, y_from, y_to, width)
    via(cell, x, y_to, "met1", "met2", VIA1[0], VIA1[1])


# CROSS-COUPLED PAIR
PAIR_WIDTH = 4.875  # um per finger, w=156 in 32 fingers
PAIR_LENGTH = 0.15
PAIR_UNITS = 32  # two fingers each, sharing the drain


def pair_pattern():
    # ABBA along the row puts both devices' centroids on the axis
    return ["A" if (unit % 4) in (0, 3) else "B" for unit in range(PAIR_UNITS)]


def draw_pair(layout):
    """M1 (A: drain TP, gate TN) and M2 (B: drain TN, gate TP) interleaved on one diffusion.

    The cell is drawn along x and placed turned by 90 degrees. A takes its gate from the bottom
    and gives its drain at the top, B the other way round, so everything on TP meets on one met1
    bus along the top and everything on TN on one along the bottom: the cross-coupling needs no
    crossing, and the two buses lie the row's width apart. The sources rise at each strip's
    middle to a met4 TAIL plate over the row. A one-finger dummy at each end is tied to TAIL.
    """
    cell = layout.create_cell("alyto_core_pair")
    drain = {"A": "TP", "B": "TN"}
    gate = {"A": "TN", "B": "TP"}
    side = {"A": "bottom", "B": "top"}
    exit = {"A": "top", "B": "bottom"}
    fingers, strips, groups, sides = ["TAIL"], ["TAIL", "TAIL"], [-1], ["bottom"]
    exits = ["middle", "middle"]
    for unit, kind in enumerate(pair_pattern()):
        fingers += [gate[kind]] * 2
        strips += [drain[kind], "TAIL"]
        groups += [unit] * 2
        sides += [side[kind]] * 2
        exits += [exit[kind], "middle"]
    fingers.append("TAIL")
    strips.append("TAIL")
    groups.append(PAIR_UNITS)
    sides.append("bottom")
    exits.append("middle")
    pitch = PAIR_LENGTH + mos.SD_LENGTH
    length = snap(len(fingers) * pitch + mos.SD_LENGTH)
    x0 = snap(-length / 2)
    y0 = snap(-PAIR_WIDTH / 2)
    device = mos.row(cell, "n", PAIR_WIDTH, PAIR_LENGTH, fingers, strips, x0, y0, sides=sides,
                     groups=groups, exits=exits)
    top = snap(y0 + PAIR_WIDTH)

    # TP along the top, TN along the bottom
    bus = {"TP": (snap(top + 0.55), snap(top + 0.95)), "TN": (snap(y0 - 0.95), snap(y0 - 0.55))}
    for strip in device.strips:
        if strip.net in bus:
            y1, y2 = bus[strip.net]
            rect(cell, "met1", strip.x - STRIP_HALF, min(strip.y1, y1), strip.x + STRIP_HALF,
                 max(strip.y2, y2))
    for bar in device.gates:
        if bar.net in bus:
            y1, y2 = bus[bar.net]
            rect(cell, "met1", bar.pad[0], min(bar.pad[1], y1), bar.pad[2], max(bar.pad[3], y2))
    for net, (y1, y2) in bus.items():
        xs = [strip.x for strip in device.strips if strip.net == net]
        xs += [bar.x for bar in device.gates if bar.net == net]
        rect(cell, "met1", min(xs) - 0.2, y1, max(xs) + 0.2, y2)

    # Sources up to the TAIL plate
    for strip in device.strips[1:-1]:
        if strip.net == "TAIL":
            tech.via_stack(cell, strip.x - 0.18, strip.y1 - 0.02, strip.x + 0.18, strip.y2 + 0.02,
                           "met1", "met4")
    rect(cell, "met4", x0, y0, device.x1, top)

    # Dummy gates join the source li on either side
    for bar in (device.gates[0], device.gates[-1]):
        rect(cell, "li", bar.x - pitch / 2 - 0.085, bar.pad[1] + 0.03, bar.x + pitch / 2 + 0.085, y0 + 0.1)

    # Substrate ties beyond the buses and at the ends
    tie = 0.35
    for y in (snap(top + 2.0), snap(y0 - 2.0 - tie)):
        mos.tap(cell, "p", x0 - tech.DIFF_SPACE - 0.5, y, device.x1 + tech.DIFF_SPACE + 0.5, y + tie, metal=False)
    for x in (x0 - tech.DIFF_SPACE - 0.5, device.x1 + tech.DIFF_SPACE):
        mos.tap(cell, "p", x, y0 - 2.0 + 0.25, x + 0.5, top + 2.0 - 0.25, metal=False)
        rect(cell, "tap", x, y0 - 2.0 - 0.05, x + 0.5, top + 2.0 + 0.05)
    return cell, {"x0": x0, "x1": device.x1, "y0": y0, "top": top, "bus": bus}


# CODE-TRACKING TAIL
TAIL_WIDTH = 2.0
TAIL_LENGTH = 0.5
TAIL_ROWS = 2
TAIL_COLUMNS = 38
TAIL_UNITS = {"XT": 45, "XT0": 1, "XT1": 2, "XT2": 4, "XT3": 8, "XT4": 16}
TAIL_GATES = {"XT": "VBN", "XT0": "LEG0", "XT1": "LEG1", "XT2": "LEG2", "XT3": "LEG3", "XT4": "LEG4"}
TAIL_BUSES = ["VBN", "LEG0", "LEG1", "LEG2", "LEG3", "LEG4"]
TAIL_STRAPS = [-25.0, -10.0, 10.0, 25.0]
RISER_PITCH = 0.8
RISER_ORDER = ["LEG0", "LEG1", "LEG2", "LEG3", "LEG4", "VBN"]  # from the rows out; VBN rises past the rest


def tail_pattern():
    """Units of two fingers on a grid, point-symmetric about its centre.

    The single XT0 unit takes a centre cell and one XT unit its mirror. The remaining pairs of
    mirrored cells go out from the centre to whichever device is furthest behind its share, so
    every leg spreads over the whole array.
    """
    grid = [[None] * TAIL_COLUMNS for _ in range(TAIL_ROWS)]
    centre_row, centre_column = 0, TAIL_COLUMNS // 2 - 1
    grid[centre_row][centre_column] = "XT0"
    grid[TAIL_ROWS - 1 - centre_row][TAIL_COLUMNS - 1 - centre_column] = "XT"
    remaining = {name: count for name, count in TAIL_UNITS.items()}
    remaining["XT0"] -= 1
    remaining["XT"] -= 1
    pairs = []
    for row in range(TAIL_ROWS):
        for column in range(TAIL_COLUMNS):
            mirror = (TAIL_ROWS - 1 - row, TAIL_COLUMNS - 1 - column)
            if grid[row][column] is None and (row, column) < mirror:
                distance = abs(row + 0.5 - TAIL_ROWS / 2) * 4 + abs(column + 0.5 - TAIL_COLUMNS / 2)
                pairs.append((distance, row, column))
    pairs.sort()
    total_pairs = sum(count // 2 for count in remaining.values())
    given = {name: 0 for name in remaining}
    for index, (_, row, column) in enumerate(pairs):
        name = max(remaining, key=lambda n: ((remaining[n] // 2) * (index + 1) / total_pairs - given[n],
                                             remaining[n]))
        given[name] += 1
        grid[row][column] = name
        grid[TAIL_ROWS - 1 - row][TAIL_COLUMNS - 1 - column] = name
    for name, count in TAIL_UNITS.items():
        assert sum(r.count(name) for r in grid) == count, name
    return grid


def draw_tail(cell, top):
    """Rows of tail units below the pair; top is the first row's TAIL bus centre."""
    grid = tail_pattern()
    pitch = TAIL_LENGTH + mos.SD_LENGTH
    fingers_per_row = 2 * TAIL_COLUMNS + 2
    length = fingers_per_row * pitch + mos.SD_LENGTH
    x0 = snap(-length / 2)
    x1 = snap(x0 + length)
    rows = []
    tail_bus = top
    for units in grid:
        diff_top = snap(tail_bus - 1.0)
        y0 = snap(diff_top - TAIL_WIDTH)
        fingers, strips, groups = ["VSS"], ["VSS", "VSS"], [-1]
        for unit, name in enumerate(units):
            fingers += [TAIL_GATES[name]] * 2
            strips += ["TAIL", "VSS"]
            groups += [unit, unit]
        fingers.append("VSS")
        strips.append("VSS")
        groups.append(TAIL_COLUMNS)
        device = mos.row(cell, "n", TAIL_WIDTH, TAIL_LENGTH, fingers, strips, x0, y0, groups=groups)
        buses = {net: snap(y0 - 1.1 - 0.5 * index) for index, net in enumerate(TAIL_BUSES)}
        vss = snap(y0 - 1.1 - 0.5 * len(TAIL_BUSES) - 0.4)

        # Drains up to TAIL, sources down to the substrate tie
        hwire(cell, "met2", x0, x1, tail_bus, 0.8)
        for strip in device.strips:
            if strip.net == "TAIL":
                vwire(cell, "met1", strip.x, strip.y2 - 0.2, tail_bus, 0.26)
                via(cell, strip.x, tail_bus, "met1", "met2", *VIA1)
            else:
                vwire(cell, "met1", strip.x, strip.y1 + 0.2, vss, 0.23)
        mos.tap(cell, "p", x0 - tech.DIFF_SPACE - 0.5, vss - 0.25, x1 + tech.DIFF_SPACE + 0.5, vss + 0.25)

        # Gates down to their buses
        for bar in device.gates:
            if bar.net == "VSS":
                left = bar.x - pitch / 2
                rect(cell, "met1", left - STRIP_HALF, bar.pad[1], left + pitch + STRIP_HALF, bar.pad[3])
                continue
            stub(cell, bar.x, bar.pad[1] + 0.1, buses[bar.net])
        for net, y in buses.items():
            hwire(cell, "met2", x0, x1, y, 0.3)

        # End ties, joined on met1 to this row's tie and the row above's
        for x in (x0 - tech.DIFF_SPACE - 0.5, x1 + tech.DIFF_SPACE):
            mos.tap(cell, "p", x, y0, x + 0.5, diff_top)
            vwire(cell, "met1", x + 0.25, rows[-1]["vss"] if rows else diff_top, vss, 0.5)
        rows.append({"device": device, "buses": buses, "vss": vss, "tail": tail_bus, "y0": y0})
        tail_bus = snap(vss - 1.0)

    # Gate risers on met3 at both ends, one for each bus
    risers = {}
    for side, edge in (("left", x0 - tech.DIFF_SPACE - 0.5), ("right", x1 + tech.DIFF_SPACE + 0.5)):
        direction = -1 if side == "left" else 1
        for index, net in enumerate(RISER_ORDER):
            x = snap(edge + direction * (2.0 + RISER_PITCH * index))
            ys = [row["buses"][net] for row in rows]
            vwire(cell, "met3", x, min(ys) - 0.2, max(ys) + 0.2, 0.4)
            for row in rows:
                y = row["buses"][net]
                hwire(cell, "met2", x, x0 if side == "left" else x1, y, 0.3)
                via(cell, x, y, "met2", "met3")
            risers[(side, net)] = x

    # TAIL straps between the rows
    for x in TAIL_STRAPS:
        vwire(cell, "met3", x, rows[0]["tail"], rows[-1]["tail"], 0.8)
        for row in rows:
            via(cell, x, row["tail"], "met2", "met3", 0.8, 0.8)
    return rows, x0, x1, risers


# CODE BIT
BIT_N_BOTTOM = 0.8
BIT_P_BOTTOM = 3.51
TRACKS = {"CODE": 2.05, "OFF": 2.52, "ON": 3.1}  # li gate tracks, licon bottom
BIT_BUSES = {"MID": 1.95, "LOW": 2.75, "VBN": 3.55}  # met3, through every bit
BIT_RAILS = {"VSS": 0.15, "VDD": 5.0}
BIT_WIDTH = 11.2
BIT_LEFT = -0.6


def island(cell, kind, y0, width, length, gates, nets):
    """Diffusion under poly lines at the given centres, with a contacted strip between and beside."""
    x1 = snap(gates[0] - length / 2 - mos.SD_LENGTH)
    x2 = snap(gates[-1] + length / 2 + mos.SD_LENGTH)
    rect(cell, "diff", x1, y0, x2, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = tech.IMPLANT_DIFF_ENCLOSURE
    rect(cell, implant, x1 - enclosure, y0 - enclosure, x2 + enclosure, y0 + width + enclosure)
    edges = [x1] + [g + sign * length / 2 for g in gates for sign in (-1, 1)] + [x2]
    strips = []
    for index, net in enumerate(nets):
        centre = snap((edges[2 * index] + edges[2 * index + 1]) / 2)
        strips.append(mos._strip(cell, centre, y0, width, net))
    return strips


def rail_tap(cell, x1, x2):
    """Substrate tie under the VSS rail, running on into the next cell's with its contacts kept in.

    The psdm reaches 0.125 um past the tap on every side, past the cell's edge too, so that
    the tap at the end of a row of cells keeps its enclosure (psd.5a).
    """
    y1, y2 = BIT_RAILS["VSS"] - 0.21, BIT_RAILS["VSS"] + 0.21
    enclosure = tech.IMPLANT_DIFF_ENCLOSURE
    mos.tap(cell, "p", x1 + 0.1, y1, x2 - 0.1, y2)
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm", x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)


def poly_line(cell, x, length, y1, y2):
    rect(cell, "poly", x - length / 2, y1, x + length / 2, y2)


def poly_contact(cell, x1, x2, track):
    """Poly pad with licons on a li gate track; the li of the track is drawn by the caller."""
    y = TRACKS[track]
    rect(cell, "poly", x1, y - 0.08, x2, y + tech.LICON + 0.08)
    tech.cut_array(cell, "licon", x1, y, x2, y + tech.LICON, tech.LICON, tech.LICON_SPACE, 0.05, 0.0)


def draw_bit(layout):
    """One code bit: the input inverters, the tail leg's gate switch, the bias line switches
    and, above the VDD rail, the bank gate resistor.

    Gates meet three li tracks (CODE, OFF, ON) in the channel between the nfets and the pfets,
    so met1 is free for the drains that cross it and met3 for the MID, LOW and VBN buses that
    run through every bit. The inverters' poly crosses from nfet to pfet; XLN's fingers have
    no pfet above them and XLP's no nfet below, as their gates reach opposite tracks.
    """
    cell = layout.create_cell("alyto_core_bit")
    n0, p0 = BIT_N_BOTTOM, BIT_P_BOTTOM
    c1, c2, c3 = 0.6, 1.07, 2.1
    xln = [2.7, 3.14, 3.58, 4.02]  # XLN, w=4 in four fingers
    xlp_x0 = 4.5  # XLP, w=8 in eight fingers
    xlp = [snap(xlp_x0 + mos.SD_LENGTH + 0.09 + 0.47 * index) for index in range(8)]
    c5, c6 = 9.3, 9.74
    pins = {}

    # NFETS
    a = island(cell, "n", n0, 0.42, 0.15, [c1, c2], ["OFF", "VSS", "ON"])
    rect(cell, "diff", 1.735, n0, 2.25, n0 + 0.42)  # XLD, then XLN one um wide
    rect(cell, "diff", 2.25, n0, 4.385, n0 + 1.0)
    vss_b = mos._strip(cell, 1.88, n0, 0.42, "VSS")
    legs = [mos._strip(cell, x, n0, 1.0, "LEG") for x in (2.435, 3.36, 4.24)]
    vbns = [mos._strip(cell, x, n0, 1.0, "VBN") for x in (2.92, 3.8)]
    c = island(cell, "n", n0, 0.42, 0.15, [c5, c6], ["MID", "BIAS", "LOW"])

    # PFETS
    ap = island(cell, "p", p0, 0.84, 0.18, [c1, c2], ["OFF", "VDD", "ON"])
    nets = ["LEG" if index % 2 == 0 else "VBN" for index in range(9)]
    bp = island(cell, "p", p0, 1.0, 0.18, xlp, nets)
    cp = island(cell, "p", p0, 0.42, 0.18, [c5], ["MID", "BIAS"])
    rect(cell, "nwell", BIT_LEFT, p0 - 0.2, BIT_LEFT + BIT_WIDTH, 5.75)  # merges with the next bit's
    rect(cell, "nsdm", -0.2, n0 - 0.125, 10.23, n0 + 1.125)  # one implant over all nfets
    rect(cell, "psdm", -0.2, p0 - 0.125, 9.805, p0 + 1.125)

    # POLY
    n_end = n0 - tech.POLY_ENDCAP
    for x, track, width in ((c1, "CODE", 0.84), (c2, "OFF", 0.84)):
        step = TRACKS[track] - 0.08  # 0.15 over the nfet, 0.18 from the pad up
        poly_line(cell, x, 0.15, n_end, step)
        poly_line(cell, x, 0.18, step, p0 + width + 0.13)
    poly_line(cell, c3, 0.15, n_end, TRACKS["OFF"])
    for x in xln:
        poly_line(cell, x, 0.15, n_end, TRACKS["ON"])
    for x in xlp:
        poly_line(cell, x, 0.18, TRACKS["OFF"], p0 + 1.0 + 0.13)
    poly_line(cell, c5, 0.15, n_end, TRACKS["OFF"])
    poly_line(cell, c6, 0.15, n_end, TRACKS["ON"])
    poly_line(cell, c5, 0.18, TRACKS["ON"], p0 + 0.42 + 0.13)
    poly_contact(cell, c1 - 0.135, c1 + 0.135, "CODE")
    for x in (c2, c3, c5):
        poly_contact(cell, x - 0.135, x + 0.135, "OFF")
    poly_contact(cell, xln[0] - 0.135, xln[-1] + 0.135, "ON")
    poly_contact(cell, xlp[0] - 0.135, xlp[-1] + 0.135, "OFF")
    poly_contact(cell, c5 - 0.135, c6 + 0.135, "ON")
    rect(cell, "npc", BIT_LEFT + 0.2, 1.95, 10.2, 3.4)

    # GATE TRACKS
    li = tech.LICON
    rect(cell, "li", -0.35, TRACKS["CODE"], c1 + 0.165, TRACKS["CODE"] + li)
    rect(cell, "li", 0.2, TRACKS["OFF"], c5 + 0.165, TRACKS["OFF"] + li)
    rect(cell, "li", 1.14, TRACKS["ON"], c6 + 0.165, TRACKS["ON"] + li)

    # DRAINS ACROSS THE CHANNEL
    for x, net in ((a[0].x, "OFF"), (a[2].x, "ON")):
        vwire(cell, "met1", x, n0, p0 + 0.84, 0.23)
        y = TRACKS[net]
        rect(cell, "mcon", x - 0.085, y, x + 0.085, y + li)
    vwire(cell, "met1", cp[0].x, n0, p0 + 0.42, 0.26)  # MID
    vwire(cell, "met1", cp[1].x, n0, p0 + 0.42, 0.26)  # BIAS

    # RAILS
    vwire(cell, "met1", a[1].x, BIT_RAILS["VSS"], n0 + 0.2, 0.23)
    vwire(cell, "met1", vss_b.x, BIT_RAILS["VSS"], n0 + 0.2, 0.23)
    vwire(cell, "met1", ap[1].x, p0 + 0.5, BIT_RAILS["VDD"], 0.23)
    hwire(cell, "met1", BIT_LEFT, BIT_LEFT + BIT_WIDTH, BIT_RAILS["VSS"], 0.48)
    hwire(cell, "met1", BIT_LEFT, BIT_LEFT + BIT_WIDTH, BIT_RAILS["VDD"], 0.48)
    rail_tap(cell, BIT_LEFT, BIT_LEFT + BIT_WIDTH)
    mos.tap(cell, "n", -0.1, BIT_RAILS["VDD"] - 0.21, 9.6, BIT_RAILS["VDD"] + 0.21)

    # BUSES
    for net, y in BIT_BUSES.items():
        hwire(cell, "met3", BIT_LEFT, BIT_LEFT + BIT_WIDTH, y, 0.3)
    via(cell, cp[0].x, BIT_BUSES["MID"], "met1", "met3", 0.37, 0.37)
    low_x = 10.05
    vwire(cell, "met1", low_x, n0 + 0.2, BIT_BUSES["LOW"], 0.26)
    via(cell, low_x, BIT_BUSES["LOW"], "met1", "met3", 0.37, 0.37)
    for strip in vbns:
        vwire(cell, "met1", strip.x, n0 + 0.5, BIT_BUSES["VBN"], 0.23)
        via(cell, strip.x, BIT_BUSES["VBN"], "met1", "met3", 0.37, 0.37)
    for strip in bp[1::2]:
        via(cell, strip.x, BIT_BUSES["VBN"], "met1", "met3", 0.37, 0.37)

    # LEG: the nfets' strips and the pfets' joined on met2
    leg_n, leg_p = snap(n0 + 0.5), snap(p0 + 0.69)
    for strip in legs:
        via(cell, strip.x, leg_n, "met1", "met2", *VIA1)
    for strip in bp[0::2]:
        via(cell, strip.x, leg_p, "met1", "met2", *VIA1)
    hwire(cell, "met2", legs[0].x, 4.45, leg_n, 0.32)
    vwire(cell, "met2", 4.45, leg_n, leg_p, 0.26)
    hwire(cell, "met2", 4.45, bp[-1].x, leg_p, 0.32)
    pins["LEG"] = (legs[0].x, leg_n)

    # GATE RESISTOR, above the VDD rail
    res_y = 6.6
    res = passives.res_high_po(cell, 0.3, res_y, 20.0, 8)
    on_head, gate_head = res.ends
    on_y = snap(on_head[3] - 0.3)
    via(cell, a[2].x, snap(p0 + 0.6), "met1", "met2", *VIA1)
    vwire(cell, "met2", a[2].x, snap(p0 + 0.6), on_y, 0.26)
    x = snap((on_head[0] + on_head[2]) / 2)
    hwire(cell, "met2", x, a[2].x, on_y, 0.32)
    via(cell, x, on_y, "met1", "met2", *VIA1)
    x = snap((gate_head[0] + gate_head[2]) / 2)
    via(cell, x, on_y, "met1", "met2", *VIA1)
    pins["GATE"] = (x, on_y)

    # OUTPUT AND INPUT PINS ON MET2
    via(cell, cp[1].x, p0 + 0.21, "met1", "met2", *VIA1)
    pins["BIAS"] = (cp[1].x, p0 + 0.21)
    rect(cell, "mcon", -0.35, TRACKS["CODE"], -0.18, TRACKS["CODE"] + li)
    via(cell, -0.265, TRACKS["CODE"] + li / 2, "met1", "met2", 0.29, 0.35)
    pins["CODE"] = (-0.265, TRACKS["CODE"] + li / 2)
    return cell, pins


# HALF-SUPPLY STACK AND ON-STATE LEVEL
BIAS_WIDTH = 20.6


def diode(cell, strip, pad, y):
    """Join a gate pad to a strip beside it with met1 at height y (a diode connection)."""
    vwire(cell, "met1", strip.x, strip.y1 if y < strip.y1 else strip.y2, y, 0.23)
    rect(cell, "met1", min(strip.x - 0.115, pad[0]), y - 0.115, max(strip.x + 0.115, pad[2]), y + 0.115)


def draw_bias(layout):
    """XD1 to XD4 (MID), XLS, XLD, XLM and XRL (LOW), on the bits' rails and buses."""
    cell = layout.create_cell("alyto_core_bias")
    pins = {}

    # XD3, XD4: l=4 diodes from MID down to VSS
    s2 = mos.row(cell, "n", 1.0, 4.0, ["MID", "LOWER"], ["MID", "LOWER", "VSS"], 0.3, 0.8,
                 sides=["top", "top"])
    pad_y = snap((s2.gates[0].pad[1] + s2.gates[0].pad[3]) / 2)
    diode(cell, s2.strips[0], s2.gates[0].pad, pad_y)
    diode(cell, s2.strips[1], s2.gates[1].pad, pad_y)
    vwire(cell, "met1", s2.strips[2].x, BIT_RAILS["VSS"], s2.strips[2].y1 + 0.1, 0.23)
    via(cell, s2.strips[0].x, BIT_BUSES["MID"], "met1", "met3", 0.37, 0.37)

    # XLS: the level's current, switched off with VBN
    xls = mos.row(cell, "n", 2.0, 0.5, ["VBN"], ["VSS", "PLOW"], 9.5, 0.8, sides=["top"])
    vwire(cell, "met1", xls.strips[0].x, BIT_RAILS["VSS"], xls.strips[0].y1 + 0.1, 0.23)
    pad = xls.gates[0].pad
    vwire(cell, "met1", xls.gates[0].x, pad[1], BIT_BUSES["VBN"], 0.29)
    via(cell, xls.gates[0].x - 0.29, BIT_BUSES["VBN"], "met1", "met3", 0.37, 0.37)

    # XD1, XD2: w=6 as two fingers of 3 each
    s1a = mos.row(cell, "n", 3.0, 1.0, ["VDD", "VDD"], ["VDD", "UPPER", "VDD"], 11.2, 1.2)
    s1b = mos.row(cell, "n", 3.0, 1.0, ["UPPER", "UPPER"], ["MID", "UPPER", "MID"], 14.37, 1.2)
    pad = s1a.gates[0].pad
    diode(cell, s1a.strips[0], (pad[0], pad[1], pad[2], pad[3]), snap((pad[1] + pad[3]) / 2))
    for strip in (s1a.strips[0], s1a.strips[2]):
        vwire(cell, "met1", strip.x, strip.y2 - 0.1, BIT_RAILS["VDD"], 0.23)
    upper_y = 3.6
    for strip in (s1a.strips[1], s1b.strips[1]):
        via(cell, strip.x, upper_y, "met1", "met2", *VIA1)
    hwire(cell, "met2", s1a.strips[1].x, s1b.strips[1].x, upper_y, 0.32)
    pad = s1b.gates[0].pad
    pad_y = snap((pad[1] + pad[3]) / 2)
    rect(cell, "met1", pad[0], pad_y - 0.16, pad[2], pad_y + 0.16)
    via(cell, s1b.gates[0].x, pad_y, "met1", "met2", *VIA1)
    vwire(cell, "met2", s1b.gates[0].x, pad_y, upper_y, 0.26)
    for strip in (s1b.strips[0], s1b.strips[2]):
        via(cell, strip.x, BIT_BUSES["MID"], "met1", "met3", 0.37, 0.37)

    # XLD, XLM: the mirror into the level resistor
    p0 = 5.8
    mirror = mos.row(cell, "p", 4.0, 0.5, ["PLOW", "PLOW"], ["PLOW", "VDD", "LOW"], 1.0, p0,
                     sides=["top", "top"])
    rect(cell, "nwell", 0.0, 4.55, 10.8, snap(p0 + 4.0 + 0.6))
    mos.tap(cell, "n", 0.6, BIT_RAILS["VDD"] - 0.21, 10.5, BIT_RAILS["VDD"] + 0.21)
    vwire(cell, "met1", mirror.strips[1].x, BIT_RAILS["VDD"], mirror.strips[1].y1 + 0.1, 0.23)
    pad = mirror.gates[0].pad
    diode(cell, mirror.strips[0], pad, snap((pad[1] + pad[3]) / 2))
    plow_y = snap(p0 + 3.2)
    via(cell, mirror.strips[0].x, plow_y, "met1", "met2", *VIA1)
    hwire(cell, "met2", mirror.strips[0].x, xls.strips[1].x, plow_y, 0.32)
    vwire(cell, "met2", xls.strips[1].x, plow_y, 1.8, 0.26)
    via(cell, xls.strips[1].x, 1.8, "met1", "met2", *VIA1)
    low_y = snap(p0 + 0.3)
    via(cell, mirror.strips[2].x, low_y, "met1", "met2", *VIA1)
    vwire(cell, "met2", mirror.strips[2].x, low_y, BIT_BUSES["LOW"], 0.26)
    via(cell, mirror.strips[2].x, BIT_BUSES["LOW"], "met2", "met3", 0.37, 0.37)

    # XRL: 4.5 um in two segments, both ends at the bottom
    res = passives.res_high_po(cell, 18.3, 1.2, 4.5, 2)
    low, vss = res.ends
    x = snap((low[0] + low[2]) / 2)
    via(cell, x, BIT_BUSES["LOW"], "met1", "met3", 0.37, 0.37)
    x = snap((vss[0] + vss[2]) / 2)
    vwire(cell, "met1", x, BIT_RAILS["VSS"], vss[1] + 0.1, 0.25)

    # RAILS AND BUSES
    rect(cell, "nsdm", 0.175, 0.675, 17.365, 4.325)  # one implant over all nfets
    rect(cell, "nsdm", 0.475, 4.3, 10.625, 4.7)
    hwire(cell, "met1", 0.0, BIAS_WIDTH, BIT_RAILS["VSS"], 0.48)
    rail_tap(cell, 0.0, BIAS_WIDTH)
    hwire(cell, "met1", 0.0, 17.6, BIT_RAILS["VDD"], 0.48)
    for net, y in BIT_BUSES.items():
        hwire(cell, "met3", 0.0, BIAS_WIDTH, y, 0.3)
    return cell, pins


def place(cell, child, x, y, rotation=0):
    trans = kdb.Trans(rotation, False, tech.to_dbu(x), tech.to_dbu(y))
    cell.insert(kdb.CellInstArray(child.cell_index(), trans))


# FLOORPLAN
BITS_Y = -6.0  # the bits' and the bias block's VSS rail
GROUP_EDGE = 7.3  # inner edges of the bit groups, clear of the bank's G and B pins
LEFT_BITS = [0, 1, 2]  # from the pair out
RIGHT_BITS = [3, 4]
TAIL_BUS_Y = -22.0
CROSSING = {"VDD": -16.6, "MID": -17.4, "LOW": -18.2}  # met3 under the pair
CROSSING_X = {"VDD": 5.6, "MID": 6.2, "LOW": 6.9}
TANK_JOG_Y = 17.3  # met5 from the pair's ends out to the bank's TP and TN
CHANNEL_Y = 19.2  # first met3 line of the bank's gate and bias lines
CHANNEL_PITCH = 0.7
BANK_Y = 26.5
TRACK_PITCH = 0.8  # CODE lines, then LEG lines, on met4 below the bits
VSS_MARGIN = 4.0  # VSS on met1 beyond the bits' outer edges


def bank_nodes(bank_cell, pins):
    """Where x0, y0, x4 and y4 lie in the bank: from its pins if it gives them, else its buses.

    The bank joins each bit's x nodes on a met3 bus beside the TP half of the array, x0
    innermost, and the y nodes on the mirror image beside the TN half.
    """
    wanted = ["x0", "y0", "x4", "y4"]
    if all(net in pins for net in wanted):
        return {net: pin_box(pins, net) for net in wanted}
    layout = bank_cell.layout()
    metal = kdb.Region(bank_cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met3"]))).merged()
    buses = {-1: [], 1: []}
    for polygon in metal.each():
        shape = polygon.bbox()
        if polygon.is_box() and shape.width() == tech.to_dbu(0.4) and shape.height() > shape.width():
            sign = -1 if shape.center().x < 0 else 1
            buses[sign].append(shape)
    nodes = {}
    for sign, first in ((-1, "x"), (1, "y")):
        ordered = sorted(buses[sign], key=lambda shape: abs(shape.center().x))
        assert len(ordered) == 5, f"{len(ordered)} {first} buses found in the bank"
        for bit in (0, 4):
            shape = ordered[bit]
            centre = shape.center()
            nodes[f"{first}{bit}"] = ("met3", (centre.x * tech.DBU - 0.1, centre.y * tech.DBU - 0.1,
                                               centre.x * tech.DBU + 0.1, centre.y * tech.DBU + 0.1))
    return nodes


def pin_box(pins, net):
    metal, shape = pins[net][0]
    return metal, (shape.left * tech.DBU, shape.bottom * tech.DBU, shape.right * tech.DBU, shape.top * tech.DBU)


def build(layout, bank_drawing):
    cell = layout.create_cell("alyto_core")
    labels = []

    # PAIR, turned so that TP runs up its left side and TN its right
    pair, geometry = draw_pair(layout)
    place(cell, pair, 0.0, 0.0, 1)
    pair_bottom = geometry["x0"]
    pair_top = geometry["x1"]
    bus_x = {"TP": -snap(sum(geometry["bus"]["TP"]) / 2), "TN": -snap(sum(geometry["bus"]["TN"]) / 2)}

    # TAIL, fed from the pair's TAIL plate
    rows, tail_x0, tail_x1, risers = draw_tail(cell, TAIL_BUS_Y)
    half = snap(-geometry["y0"])
    rect(cell, "met4", -half, TAIL_BUS_Y - 0.4, half, pair_bottom + 0.5)
    tech.via_stack(cell, -half, TAIL_BUS_Y - 0.4, half, TAIL_BUS_Y + 0.4, "met2", "met4")
    probes = [("met4", "TAIL", (-1.0, pair_bottom - 2.0, 1.0, pair_bottom - 1.0))]

    # BITS AND BIAS BLOCK, on shared rails and buses
    bit, bit_pins = draw_bit(layout)
    bias, _ = draw_bias(layout)
    origins = {}
    for index, number in enumerate(LEFT_BITS):
        origins[number] = snap(-GROUP_EDGE - (BIT_LEFT + BIT_WIDTH) - index * BIT_WIDTH)
    for index, number in enumerate(RIGHT_BITS):
        origins[number] = snap(GROUP_EDGE - BIT_LEFT + index * BIT_WIDTH)
    for number, x in origins.items():
        place(cell, bit, x, BITS_Y)
    bias_x = snap(origins[RIGHT_BITS[-1]] + BIT_LEFT + BIT_WIDTH)
    place(cell, bias, bias_x, BITS_Y)
    left_edge = snap(origins[LEFT_BITS[-1]] + BIT_LEFT)
    right_edge = snap(bias_x + BIAS_WIDTH)
    vss_x = (snap(left_edge - VSS_MARGIN), snap(right_edge + VSS_MARGIN))

    def bit_pin(number, net):
        x, y = bit_pins[net]
        return snap(origins[number] + x), snap(BITS_Y + y)

    # MID, LOW and VDD cross under the pair
    rail_vdd = snap(BITS_Y + BIT_RAILS["VDD"])
    for sign in (-1, 1):
        edge = sign * GROUP_EDGE
        x = sign * CROSSING_X["VDD"]
        hwire(cell, "met1", edge, x, rail_vdd, 0.48)
        via(cell, x, rail_vdd, "met1", "met2", 0.4, 0.4)
        vwire(cell, "met2", x, rail_vdd, CROSSING["VDD"], 0.4)
        via(cell, x, CROSSING["VDD"], "met2", "met3", 0.4, 0.4)
        for net in ("MID", "LOW"):
            x = sign * CROSSING_X[net]
            y = snap(BITS_Y + BIT_BUSES[net])
            hwire(cell, "met3", edge, x + sign * 0.2, y, 0.3)
            via(cell, x, y, "met3", "met4", 0.4, 0.4)
            vwire(cell, "met4", x, y, CROSSING[net], 0.4)
            via(cell, x, CROSSING[net], "met3", "met4", 0.4, 0.4)
    for net, y in CROSSING.items():
        hwire(cell, "met3", -CROSSING_X[net] - 0.2, CROSSING_X[net] + 0.2, y, 0.4)
    labels.append(("met1", "VDD", (-GROUP_EDGE - 1.0, rail_vdd - 0.2, -GROUP_EDGE - 0.5, rail_vdd + 0.2)))

    # CODE and LEG lines on met4 below the bits; LEG risers come up to meet theirs
    line_y = {}
    for side_bits in (LEFT_BITS, RIGHT_BITS):
        y = snap(BITS_Y - 2.0)
        for number in side_bits:
            line_y[f"CODE{number}"] = y
            y = snap(y - TRACK_PITCH)
        for number in side_bits:
            line_y[f"LEG{number}"] = y
            y = snap(y - TRACK_PITCH)
    for number in LEFT_BITS + RIGHT_BITS:
        side = "left" if number in LEFT_BITS else "right"
        sign = -1 if side == "left" else 1
        for net, pin in ((f"CODE{number}", "CODE"), (f"LEG{number}", "LEG")):
            x, y = bit_pin(number, pin)
            target = line_y[net]
            vwire(cell, "met2", x, y, target, 0.26)
            via(cell, x, target, "met2", "met4", 0.4, 0.6)
            if pin == "CODE":
                end = left_edge - 4.0 if sign < 0 else right_edge + 4.0
                hwire(cell, "met4", x, end, target, 0.4)
                labels.append(("met4", net, (min(end, end - sign * 0.8), target - 0.2,
                                             max(end, end - sign * 0.8), target + 0.2)))
            else:
                riser = risers[(side, net)]
                hwire(cell, "met4", x, riser, target, 0.4)
                via(cell, riser, target, "met3", "met4", 0.4, 0.4)
                vwire(cell, "met3", riser, rows[0]["buses"][net], target, 0.4)

    # VBN: each side's bus comes round the group's outer end and down to its riser
    vbn_bus = snap(BITS_Y + BIT_BUSES["VBN"])
    turn = snap(rows[0]["buses"]["VBN"] + 4.0)
    for side, edge, sign in (("left", left_edge, -1), ("right", right_edge, 1)):
        riser = risers[(side, "VBN")]
        x = snap(edge + sign * 1.0)
        hwire(cell, "met3", edge, x + sign * 0.2, vbn_bus, 0.4)
        vwire(cell, "met3", x, vbn_bus + 0.2, turn - 0.2, 0.4)
        hwire(cell, "met3", riser - sign * 0.2, x + sign * 0.2, turn, 0.4)
        vwire(cell, "met3", riser, rows[0]["buses"]["VBN"], turn + 0.2, 0.4)
    labels.append(("met3", "VBN", (snap(left_edge - 1.2), vbn_bus - 6.0, snap(left_edge - 0.8), vbn_bus - 5.0)))

    # VSS: the bits' rail, the tail's ties and the bank's ring, joined on met1 at both ends
    rail_vss = snap(BITS_Y + BIT_RAILS["VSS"])
    for sign, x in zip((-1, 1), vss_x):
        edge = left_edge if sign < 0 else right_edge
        hwire(cell, "met1", edge, x, rail_vss, 0.48)
        for row in rows:
            end = tail_x0 - tech.DIFF_SPACE - 0.5 if sign < 0 else tail_x1 + tech.DIFF_SPACE + 0.5
            hwire(cell, "met1", end, x, row["vss"], 0.5)
        vwire(cell, "met1", x, rows[-1]["vss"] - 0.25, BANK_Y + 0.41, 1.0)
    labels.append(("met1", "VSS", (vss_x[0] - 0.5, rail_vss - 3.0, vss_x[0] + 0.5, rail_vss - 2.0)))

    # BANK
    bank_cell, bank_pins = bank_drawing
    place(cell, bank_cell, 0.0, BANK_Y)
    metal, (x1, y1, x2, y2) = pin_box(bank_pins, "VSS")
    for x, end in zip(vss_x, (x1, x2)):
        hwire(cell, "met1", x, end, BANK_Y + y1 + 0.205, 0.41)

    def bank_pin(net):
        metal, (x1, y1, x2, y2) = pin_box(bank_pins, net)
        return metal, (x1, y1 + BANK_Y, x2, y2 + BANK_Y)

    # TP and TN: up the pair's side, out on met5 to the bank's straps
    for net, sign in (("TP", -1), ("TN", 1)):
        x = snap(bus_x[net] + sign * 0.4)  # clear of the dummy's gate pad at the row's end
        vwire(cell, "met1", x, pair_top - 1.0, TANK_JOG_Y, 0.4)
        tech.via_stack(cell, x - 0.8, TANK_JOG_Y - 0.8, x + 0.8, TANK_JOG_Y + 0.8, "met1", "met5")
        metal, (x1, y1, x2, y2) = bank_pin(net)
        strap = snap((x1 + x2) / 2)
        hwire(cell, "met5", x + 0.8 * (-sign), strap - sign * 1.0, TANK_JOG_Y, 2.0)
        vwire(cell, "met5", strap, TANK_JOG_Y - 1.0, y2, 2.0)
        labels.append(("met5", net, (strap - 1.0, TANK_JOG_Y + 2.0, strap + 1.0, TANK_JOG_Y + 3.0)))

    # Gate and bias lines: met2 down from the bank, met3 across, met2 down to the bits
    nets = [f"G{k}" for k in range(5)] + [f"B{k}" for k in range(5)]
    for index, net in enumerate(nets):
        y = snap(CHANNEL_Y + index * CHANNEL_PITCH)
        number = int(net[1])
        x_bit, y_bit = bit_pin(number, "GATE" if net[0] == "G" else "BIAS")
        metal, (x1, y1, x2, y2) = bank_pin(net)
        x_bank = snap((x1 + x2) / 2)
        vwire(cell, "met2", x_bank, y, y2, 0.2)
        via(cell, x_bank, y, "met2", "met3", 0.37, 0.4)
        hwire(cell, "met3", x_bank, x_bit, y, 0.3)
        via(cell, x_bit, y, "met2", "met3", 0.37, 0.4)
        vwire(cell, "met2", x_bit, y_bit, y, 0.26)
        if net[0] == "G":
            probes.append(("met3", f"GATE{number}", (x_bank - 0.15, y - 0.15, x_bank + 0.15, y + 0.15)))

    # Bank nodes that benches probe, under their flat names
    for net, (metal, (x1, y1, x2, y2)) in bank_nodes(bank_cell, bank_pins).items():
        probes.append((metal, f"xbank_{net}", (x1, y1 + BANK_Y, x2, y2 + BANK_Y)))

    for metal, text, box in labels:
        tech.label(cell, metal, text, *box)
    for metal, text, box in probes:
        tech.label(cell, metal, text, *box, pin=False)
    return cell


def main():
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    layout = tech.new_layout()
    build(layout, bank.draw(layout))
    layout.write(str(output))


if __name__ == "__main__":
    main()
