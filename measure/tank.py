"""Q and self-resonance of the spiral model, port 1 driven and port 2 grounded."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

from . import spice

F_Q = 2.44e9
ROLES = ("L", "R", "Cf", "C1", "R1", "C2", "R2")


def elements(path):
    """The seven elements by role, found from how they are connected. Refuses any other model."""
    ports, found = spice.subcircuit(Path(path).read_text(), "spiral")
    if ports != ["P1", "P2", "SUB"]:
        raise ValueError(f"spiral ports are {ports}, not P1 P2 SUB")
    if any(amount <= 0 for _, _, amount in found):
        raise ValueError("an element of the spiral has no positive value")
    outer = {"P1", "P2", "SUB"}
    kinds = {name: name[0].upper() for name, _, _ in found}
    nodes_of = {name: nodes for name, nodes, _ in found}
    by_node = {}
    for name, nodes, _ in found:
        for node in nodes:
            by_node.setdefault(node, []).append(name)
    roles = {}

    def place(role, name):
        if role in roles:
            raise ValueError(f"two elements take the role {role}: {roles[role]} and {name}")
        roles[role] = name

    for name, (a, b), _ in found:
        if {a, b} == {"P1", "P2"} and kinds[name] == "C":
            place("Cf", name)
    for inner in set(by_node) - outer:
        pair = by_node[inner]
        if len(pair) != 2:
            raise ValueError(f"inner node {inner} joins {len(pair)} elements, not 2")
        ends = {node for name in pair for node in nodes_of[name] if node != inner}
        letters = sorted(kinds[name] for name in pair)
        if ends == {"P1", "P2"} and letters == ["L", "R"]:
            for name in pair:
                place(kinds[name], name)
        elif ends in ({"P1", "SUB"}, {"P2", "SUB"}) and letters == ["C", "R"]:
            side = "1" if "P1" in ends else "2"
            if not all("SUB" in nodes_of[name] for name in pair if kinds[name] == "R"):
                raise ValueError(f"the port {side} branch must have its resistor on SUB")
            for name in pair:
                place(kinds[name] + side, name)
        else:
            raise ValueError(f"elements {pair} around {inner} form no branch of the spiral model")
    if missing := [role for role in ROLES if role not in roles]:
        raise ValueError(f"the spiral model lacks {', '.join(missing)}")
    if len(found) != len(ROLES):
        raise ValueError(f"the spiral model has {len(found)} elements, not 7")
    amount = {name: value for name, _, value in found}
    return {role: amount[roles[role]] for role in ROLES}


def network(parts, frequencies):
    """The two-port (port 1 = P1, port 2 = P2, both against SUB) as a scikit-rf Network."""
    omega = 2 * np.pi * np.asarray(frequencies, float)
    series = 1 / (parts["R"] + 1j * omega * parts["L"]) + 1j * omega * parts["Cf"]
    shunt1 = 1 / (parts["R1"] + 1 / (1j * omega * parts["C1"]))
    shunt2 = 1 / (parts["R2"] + 1 / (1j * omega * parts["C2"]))
    y = np.empty((len(omega), 2, 2), complex)
    y[:, 0, 0], y[:, 1, 1] = shunt1 + series, shunt2 + series
    y[:, 0, 1] = y[:, 1, 0] = -series
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), y=y, z0=50)


def input_impedance(parts, frequencies):
    """Zin at port 1 with port 2 grounded: 1 / y11."""
    return 1 / network(parts, np.atleast_1d(frequencies)).y[:, 0, 0]


def quality(parts, frequency=F_Q):
    z = input_impedance(parts, frequency)[0]
    return z.imag / z.real


def self_resonance(parts, low=1e8, high=1e11, points=4001):
    """The lowest frequency where Im(Zin) falls through zero."""
    grid = np.geomspace(low, high, points)
    reactance = input_impedance(parts, grid).imag
    falls = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if not len(falls):
        raise ValueError(f"no self-resonance between {low:g} and {high:g} Hz")
    start = falls[0]
    return brentq(lambda f: input_impedance(parts, f)[0].imag, grid[start], grid[start + 1], xtol=1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", nargs="?", default="ip/spiral.sp")
    args = parser.parse_args(argv)
    try:
        parts = elements(args.model)
    except (OSError, ValueError) as error:
        print(f"error: {args.model}: {error}", file=sys.stderr)
        return 2
    print(f"q_2g44 = {quality(parts):.5f}")
    print(f"srf_ghz = {self_resonance(parts) / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
