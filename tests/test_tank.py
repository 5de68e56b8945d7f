import re
from pathlib import Path

import pytest

from measure import tank

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "ip/spiral.sp"
CASES = ROOT / "tests/cases"
ELEMENT_LINE = {"L": "Ls", "R": "Rs", "Cf": "Cf", "C1": "C1", "R1": "R1", "C2": "C2", "R2": "R2"}


def within(value, target, share):
    return abs(value - target) <= share * target


def meets(parts):
    """The specification's tolerances on Q and self-resonance."""
    try:
        srf = tank.self_resonance(parts)
    except ValueError:
        return False
    return within(tank.quality(parts), 7.1, 0.01) and within(srf, 14.3e9, 0.02)


def test_specified_model():
    parts = tank.elements(MODEL)
    assert within(tank.quality(parts), 7.1, 0.01)
    assert within(tank.self_resonance(parts), 14.3e9, 0.02)


def test_reads_each_role():
    parts = tank.elements(MODEL)
    assert parts == pytest.approx({"L": 6.84e-9, "R": 13.06, "Cf": 18e-15, "C1": 15.5e-15, "R1": 6630, "C2": 23e-15, "R2": 5570})


def test_quality_of_a_plain_coil():
    parts = {"L": 1e-9, "R": 1.0, "Cf": 1e-24, "C1": 1e-24, "R1": 1.0, "C2": 1e-24, "R2": 1.0}
    assert tank.quality(parts, 1e9) == pytest.approx(2 * 3.141592653589793, rel=1e-6)


def test_self_resonance_of_a_plain_tank():
    parts = {"L": 1e-9, "R": 1e-3, "Cf": 1e-12, "C1": 1e-24, "R1": 1.0, "C2": 1e-24, "R2": 1.0}
    assert tank.self_resonance(parts) == pytest.approx(1 / (2 * 3.141592653589793 * (1e-21) ** 0.5), rel=1e-4)


@pytest.mark.parametrize("case", ["spiral_exchanged.sp", "spiral_l_halved.sp"])
def test_wrong_models_fail(case):
    assert not meets(tank.elements(CASES / case))


@pytest.mark.parametrize("role, gone", [("L", 1e-18), ("R", 1e-9), ("Cf", 1e-24), ("C1", 1e-24), ("R1", 1e-9)])
def test_removed_element_fails(role, gone):
    parts = tank.elements(MODEL) | {role: gone}
    assert not meets(parts)


@pytest.mark.parametrize("role", tank.ROLES)
def test_refuses_a_model_that_lacks_an_element(role, tmp_path):
    text = MODEL.read_text()
    lacking = re.sub(rf"(?m)^{ELEMENT_LINE[role]} .*\n", "", text)
    assert lacking != text
    (tmp_path / "spiral.sp").write_text(lacking)
    with pytest.raises(ValueError):
        tank.elements(tmp_path / "spiral.sp")


def test_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(ValueError):
        tank.elements(CASES / "spiral_garbled.sp")
    with pytest.raises(OSError):
        tank.elements(tmp_path / "absent.sp")
    assert tank.main([str(CASES / "spiral_garbled.sp")]) == 2
