"""Two-point production trim: fit fixed capacitance and unit step, pick the code."""

import math

CODES = 31
TARGET = 2.44e9


def fit(f_low_code, f_high_code, inductance):
    """Fixed capacitance and step per code from the frequencies at codes 0 and 31.

    The tank follows f = 1 / (2 pi sqrt(L (C0 + code * step))); L is the committed effective inductance.
    """
    if not (f_low_code > 0 and f_high_code > 0 and inductance > 0):
        raise ValueError("frequencies and inductance must be positive")
    if f_high_code >= f_low_code:
        raise ValueError("code 31 must oscillate below code 0")
    capacitance = [1 / ((2 * math.pi * f) ** 2 * inductance) for f in (f_low_code, f_high_code)]
    return capacitance[0], (capacitance[1] - capacitance[0]) / CODES


def predict(code, fixed, step, inductance):
    return 1 / (2 * math.pi * math.sqrt(inductance * (fixed + code * step)))


def pick(fixed, step, inductance, target=TARGET):
    """The code whose predicted frequency is nearest the target."""
    if step <= 0:
        raise ValueError("the unit step must be positive")
    return min(range(CODES + 1), key=lambda code: abs(predict(code, fixed, step, inductance) - target))
