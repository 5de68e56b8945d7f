from pathlib import Path

from measure import corerun

CASES = Path(__file__).with_name("cases")
DECK = corerun.body(corerun.ROOT / "benches/core.sp")


def test_flat_core_probes_take_extracted_names():
    deck = corerun.flat_probes(DECK, (CASES / "core_flat.sp").read_text())
    assert "v(xcore.xbank_x0)" in deck and "v(xcore.xbank_y4)" in deck
    assert "xcore.xbank." not in deck
    assert "v(xcore.tail)" in deck and "v(xcore.gate0)" in deck


def test_hierarchical_core_probes_stay():
    assert corerun.flat_probes(DECK, (CASES / "core_hier.sp").read_text()) == DECK


def test_unknown_cell_is_left_alone():
    deck = "XOTHER a b c somecell\nlet probe = v(xother.xinner.n)\n"
    assert corerun.flat_probes(deck, (CASES / "core_flat.sp").read_text()) == deck
