import math

import pytest

from measure import trim

L = 6.84e-9


def frequency(capacitance):
    return 1 / (2 * math.pi * math.sqrt(L * capacitance))


def test_fit_recovers_fixed_and_step():
    fixed, step = trim.fit(frequency(500e-15), frequency(500e-15 + 31 * 9e-15), L)
    assert fixed == pytest.approx(500e-15, rel=1e-9)
    assert step == pytest.approx(9e-15, rel=1e-9)


def test_pick_nearest_code():
    fixed, step = 500e-15, 9e-15
    best = min(range(32), key=lambda code: abs(frequency(fixed + code * step) - 2.44e9))
    assert trim.pick(fixed, step, L) == best
    assert trim.pick(fixed, step, L, target=frequency(fixed + 7 * step)) == 7


def test_fit_refuses_swapped_or_bad_points():
    with pytest.raises(ValueError):
        trim.fit(frequency(700e-15), frequency(500e-15), L)
    with pytest.raises(ValueError):
        trim.fit(0, 2.4e9, L)
    with pytest.raises(ValueError):
        trim.pick(500e-15, -1e-15, L)
