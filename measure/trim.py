"""Two-point production trim: the tank law fitted to codes 0 and 31, the nearest code picked.

Frequency and per-side tank capacitance are related through the committed spiral model. The
capacitance follows C(code) = C0 + (C31 - C0) * shape[code], where the shape comes from the
typical 32-code sweep and is the same for every die, as a tester has it. Only C0 and C31 are fitted.
"""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import tank

CODES = 31
TARGET = 2.44e9
SPIRAL = Path(__file__).resolve().parents[1] / "ip/spiral.sp"
SHAPE = Path(__file__).with_name("trim_shape.csv")
BAND = (1.0e9, 5.0e9)


@lru_cache(maxsize=1)
def _spiral():
    return tank.elements(SPIRAL)


def capacitance(frequency):
    """Capacitance per side that resonates the spiral (port 2 on AC ground) at this frequency."""
    if not BAND[0] < frequency < BAND[1]:
        raise ValueError(f"{frequency:g} Hz lies outside the trim's band")
    admittance = tank.network(_spiral(), [frequency]).y[0, 0, 0]
    return -admittance.imag / (2 * np.pi * frequency)


def frequency(capacitance_side):
    """The inverse of capacitance()."""
    return brentq(lambda f: capacitance(f) - capacitance_side, BAND[0] * 1.001, BAND[1] * 0.999, xtol=1e3)


def load_shape(path=SHAPE):
    """The committed normalised shape: 32 values from 0 at code 0 to 1 at code 31, rising."""
    rows = [row for row in csv.reader(line for line in Path(path).read_text().split("\n") if line and not line.startswith("#"))]
    if rows[0] != ["code", "shape"] or [int(code) for code, _ in rows[1:]] != list(range(CODES + 1)):
        raise ValueError(f"{path}: expected a code,shape table for codes 0 to {CODES}")
    shape = [float(value) for _, value in rows[1:]]
    if shape[0] != 0 or shape[-1] != 1 or any(b <= a for a, b in zip(shape, shape[1:])):
        raise ValueError(f"{path}: the shape must rise from 0 at code 0 to 1 at code {CODES}")
    return shape


def fit(f_code0, f_code31):
    """C0 and C31 from the two measured frequencies."""
    if not (f_code0 > 0 and f_code31 > 0):
        raise ValueError("frequencies must be positive")
    if f_code31 >= f_code0:
        raise ValueError(f"code {CODES} must oscillate below code 0")
    return capacitance(f_code0), capacitance(f_code31)


def predict(code, fitted, shape):
    c0, c31 = fitted
    return frequency(c0 + (c31 - c0) * shape[code])


def pick(fitted, shape, target=TARGET):
    """The code whose predicted frequency is nearest the target."""
    return min(range(CODES + 1), key=lambda code: abs(predict(code, fitted, shape) - target))
