import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))

import mos  # noqa: E402
import passives  # noqa: E402
import tech  # noqa: E402
from tech import rect  # noqa: E402

OUTPUT = pathlib.Path("build/units")


def pin(cell, text, box, metal="met1"):
    tech.label(cell, metal, text, *box)


def strip_box(strip, half=0.115):
    return (strip.x - half, strip.y1, strip.x + half, strip.y2)


# SINGLE TRANSISTORS
def single(layout, name, kind, width, length, bulk):
    cell = layout.create_cell(name)
    device = mos.row(cell, kind, width, length, ["G"], ["S", "D"], 0.0, 0.0)
    gap = tech.DIFF_SPACE
    tap = (device.x1 + gap, 0.0, device.x1 + gap + 0.41, width)
    mos.tap(cell, "p" if kind == "n" else "n", *tap)
    if kind == "p":
        rect(cell, "nwell", -0.18, -0.18, tap[2] + 0.18, width + 0.18)
    pin(cell, "S", strip_box(device.strips[0]))
    pin(cell, "D", strip_box(device.strips[1]))
    pin(cell, "G", device.gates[0].pad)
    pin(cell, bulk, tap)
    junction = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    netlist = [
        f".subckt {name} D G S {bulk}",
        f"XM D G S {bulk} sky130_fd_pr__{kind}fet_01v8 w={width:g} l={length:g}"
        f" ad={junction:g} as={junction:g} pd={perimeter:g} ps={perimeter:g}",
        ".ends",
    ]
    return cell, netlist


def nfet_finger(layout):
    return single(layout, "unit_nfet", "n", 2.0, 0.5, "VSS")


def pfet(layout):
    return single(layout, "unit_pfet", "p", 0.84, 0.18, "VDD")


# TAIL LEG: two fingers sharing the drain, a shorted dummy at each end
def nfet_leg(layout):
    cell = layout.create_cell("unit_leg")
    fingers = ["VSS", "G", "G", "VSS"]
    strips = ["VSS", "VSS", "D", "VSS", "VSS"]
    device = mos.row(cell, "n", 2.0, 0.5, fingers, strips, 0.0, 0.0)
    for gate in (device.gates[0], device.gates[-1]):
        left = min(s.x for s in device.strips if abs(s.x - gate.x) < 0.5)
        right = max(s.x for s in device.strips if abs(s.x - gate.x) < 0.5)
        rect(cell, "met1", left - 0.115, gate.pad[1], right + 0.115, gate.pad[3])
        for strip in device.strips:
            if abs(strip.x - gate.x) < 0.5:
                rect(cell, "met1", strip.x - 0.115, gate.pad[1], strip.x + 0.115, strip.y2)
    gap = tech.DIFF_SPACE
    mos.tap(cell, "p", device.x1 + gap, 0.0, device.x1 + gap + 0.41, 2.0)
    # VSS strips joined over the top on met2
    top = device.strips[0].y2
    for strip in device.strips:
        if strip.net == "VSS":
            rect(cell, "met1", strip.x - 0.115, strip.y2 - 0.1, strip.x + 0.115, top + 0.6)
            tech.via_stack(cell, strip.x - 0.13, top + 0.2, strip.x + 0.13, top + 0.6, "met1", "met2")
    rect(cell, "met1", device.x1 + gap, 0.0, device.x1 + gap + 0.41, top + 0.6)
    tech.via_stack(cell, device.x1 + gap + 0.075, top + 0.2, device.x1 + gap + 0.335, top + 0.6, "met1", "met2")
    rect(cell, "met2", device.strips[0].x - 0.13, top + 0.2, device.x1 + gap + 0.335, top + 0.6)
    pin(cell, "D", strip_box(device.strips[2]))
    pin(cell, "G", device.gates[1].pad)
    pin(cell, "VSS", (device.x1 + gap, 0.0, device.x1 + gap + 0.41, 2.0))
    netlist = [
        ".subckt unit_leg D G VSS",
        "XT0 D G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        ".ends",
    ]
    return cell, netlist


UNITS = [nfet_finger, nfet_leg, pfet] + passives.UNITS


def main():
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.mkdir(parents=True, exist_ok=True)
    for draw in UNITS:
        layout = tech.new_layout()
        cell, netlist = draw(layout)
        layout.write(str(output / f"{cell.name}.gds"))
        (output / f"{cell.name}.sp").write_text("\n".join(netlist) + "\n")
        print(cell.name)


if __name__ == "__main__":
    main()
