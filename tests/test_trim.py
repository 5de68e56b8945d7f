import pytest

from measure import trim

LINEAR = [code / 31 for code in range(32)]


def frequencies(c0, c31, shape):
    return [trim.frequency(c0 + (c31 - c0) * value) for value in shape]


def test_capacitance_and_frequency_invert():
    assert trim.capacitance(trim.frequency(500e-15)) == pytest.approx(500e-15, rel=1e-6)


def test_capacitance_at_a_known_point():
    # 2.44 GHz on the spiral model needs about 590 fF per side.
    assert trim.capacitance(2.44e9) == pytest.approx(590e-15, rel=0.03)


def test_fit_recovers_both_ends():
    curve = frequencies(480e-15, 780e-15, LINEAR)
    assert trim.fit(curve[0], curve[31]) == pytest.approx((480e-15, 780e-15), rel=1e-6)


def test_pick_follows_the_shape_not_a_line():
    bowed = [value - 0.03 * value * (1 - value) * 4 for value in LINEAR]
    curve = frequencies(480e-15, 780e-15, bowed)
    fitted = trim.fit(curve[0], curve[31])
    best = min(range(32), key=lambda code: abs(curve[code] - 2.44e9))
    assert trim.pick(fitted, bowed) == best
    assert trim.pick(fitted, bowed, target=curve[7]) == 7
    for code in (5, 16, 26):
        assert trim.predict(code, fitted, bowed) == pytest.approx(curve[code], rel=1e-6)


def test_fit_refuses_swapped_or_bad_points():
    with pytest.raises(ValueError):
        trim.fit(2.2e9, 2.7e9)
    with pytest.raises(ValueError):
        trim.fit(0, 2.4e9)
    with pytest.raises(ValueError):
        trim.fit(9e9, 2.4e9)


def test_committed_shape_loads():
    shape = trim.load_shape()
    assert shape[0] == 0 and shape[-1] == 1 and len(shape) == 32


def test_garbled_shape_fails(tmp_path):
    (tmp_path / "shape.csv").write_text("code,shape\n" + "".join(f"{code},{31 - code}\n" for code in range(32)))
    with pytest.raises(ValueError):
        trim.load_shape(tmp_path / "shape.csv")
    (tmp_path / "short.csv").write_text("code,shape\n0,0\n1,1\n")
    with pytest.raises(ValueError):
        trim.load_shape(tmp_path / "short.csv")
