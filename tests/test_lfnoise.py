import subprocess
from pathlib import Path

import pytest

from measure import corerun, lfnoise

CASES = Path(__file__).with_name("cases")
FREQUENCIES = (lfnoise.OFFSET, lfnoise.WHITE, lfnoise.FLAT_ABOVE)


def canned(monkeypatch, output):
    monkeypatch.setattr(corerun, "simulate", lambda name, text, folder: output)


def test_sideband_of_the_review_figures():
    # 174 MHz/mA on 3.3e-19 A^2/Hz at 1 MHz
    assert lfnoise.sideband(174e6 / 1e-3, 3.3e-19) == pytest.approx(-83.01, abs=0.02)
    assert lfnoise.sideband(-174e6 / 1e-3, 3.3e-19) == pytest.approx(-83.01, abs=0.02)
    assert lfnoise.sideband(30e6, 50e-9 ** 2) == pytest.approx(-119.48, abs=0.02)
    with pytest.raises(ValueError):
        lfnoise.sideband(0.0, 3.3e-19)


def test_total_adds_powers():
    assert lfnoise.total([-100.0, -100.0]) == pytest.approx(-96.99, abs=0.01)
    assert lfnoise.total([-90.0, -120.0]) == pytest.approx(-89.996, abs=0.001)


def test_split_into_lines():
    bench = {lfnoise.OFFSET: 3.2e-19}
    ideal_reference = {lfnoise.OFFSET: 3.0e-19}
    ideal_vbn = {lfnoise.OFFSET: 5.0e-21, lfnoise.WHITE: 6.0e-22, lfnoise.FLAT_ABOVE: 5.8e-22}
    lines = lfnoise.split(bench, ideal_reference, ideal_vbn)
    assert lines["tail_white"] == pytest.approx(6.0e-22)
    assert lines["tail_flicker"] == pytest.approx(4.4e-21)
    assert lines["vbn"] == pytest.approx(2.95e-19)
    assert lines["reference"] == pytest.approx(2.0e-20)
    assert sum(lines.values()) == pytest.approx(3.2e-19)


def test_split_refuses_negative_lines_and_a_sloping_floor():
    ideal_vbn = {lfnoise.OFFSET: 5.0e-21, lfnoise.WHITE: 6.0e-22, lfnoise.FLAT_ABOVE: 5.8e-22}
    with pytest.raises(ValueError, match="reference"):
        lfnoise.split({lfnoise.OFFSET: 2.9e-19}, {lfnoise.OFFSET: 3.0e-19}, ideal_vbn)
    with pytest.raises(ValueError, match="flat"):
        lfnoise.split({lfnoise.OFFSET: 3.2e-19}, {lfnoise.OFFSET: 3.0e-19}, ideal_vbn | {lfnoise.WHITE: 1.2e-21})

    # Within rounding of the six printed digits a line is zero.
    lines = lfnoise.split({lfnoise.OFFSET: 2.999999e-19}, {lfnoise.OFFSET: 3.0e-19}, ideal_vbn)
    assert lines["reference"] == 0


def test_slopes_keep_the_sign():
    frequency = {"pushed": 2.444e9, "taken": 2.436e9, "high": 2.4406e9, "low": 2.4394e9}
    found = lfnoise.slopes(frequency, 1.25e-3, 1.29e-3, 0.02)
    assert found["current"] == pytest.approx(-200e6 / 1e-3)
    assert found["supply"] == pytest.approx(30e6)
    assert found["fosc"] == pytest.approx(2.44e9)


def test_tail_shift_accepts_a_connected_tail(monkeypatch, tmp_path):
    canned(monkeypatch, "oprow 1 1.24948e-3\noprow -1 1.28927e-3\n")
    assert lfnoise.tail_shift(tmp_path, "h.spice", "n.spice", 12, 20e-6) == (1.24948e-3, 1.28927e-3)


@pytest.mark.parametrize("output", ["oprow 1 1.26937e-3\noprow -1 1.26937e-3\n",  # not connected
                                    "oprow 1 1.28927e-3\noprow -1 1.24948e-3\n",  # sign swapped
                                    "oprow 1 1.24948e-3\n",
                                    "oprow 1 1.24948e-3\noprow -1 garbled\n"])
def test_tail_shift_refuses(monkeypatch, tmp_path, output):
    canned(monkeypatch, output)
    with pytest.raises(ValueError):
        lfnoise.tail_shift(tmp_path, "h.spice", "n.spice", 12, 20e-6)


def test_densities_from_a_log():
    found = lfnoise.densities((CASES / "lfnoise_ideal_vbn.log").read_text(), FREQUENCIES, "ideal_vbn")
    assert found == {1e6: pytest.approx(4.80946e-21), 1e8: pytest.approx(6.17429e-22), 3e8: pytest.approx(5.69518e-22)}


@pytest.mark.parametrize("edit", [("noiserow 100000000 6.17429E-22", "noiserow 100000000"),
                                  ("noiserow 100000000 6.17429E-22", "noiserow 100000000 6.17429E-22 1"),
                                  ("noiserow 100000000 6.17429E-22", ""),
                                  ("6.17429E-22", "nan"),
                                  ("6.17429E-22", "0")])
def test_densities_refuse_a_garbled_log(edit):
    text = (CASES / "lfnoise_ideal_vbn.log").read_text()
    assert edit[0] in text
    with pytest.raises(ValueError):
        lfnoise.densities(text.replace(*edit), FREQUENCIES, "ideal_vbn")


def test_tail_noise_modes_edit_the_deck(monkeypatch, tmp_path):
    decks = {}

    def simulate(name, text, folder):
        decks[name] = text
        return (CASES / "lfnoise_ideal_vbn.log").read_text()

    monkeypatch.setattr(corerun, "simulate", simulate)
    point = {"vbn": 0.768711, "reference": 1.98396e-05, "itail": 1.26937e-3}
    for mode in lfnoise.MODES:
        lfnoise.tail_noise(tmp_path, "h.spice", "n.spice", 12, FREQUENCIES, mode, point)
    assert "XPREFO ibiasm prefd" in decks["tail_noise_bench"] and "VHOLD" not in decks["tail_noise_bench"]
    assert "XPREFO" not in decks["tail_noise_ideal_reference"]
    assert "IREFI vdd ibiasm dc 1.98396e-05" in decks["tail_noise_ideal_reference"]
    assert "VHOLD vbn 0 dc 0.768711" in decks["tail_noise_ideal_vbn"]
    assert all(".param code=12 " in deck and "code=16" not in deck for deck in decks.values())
    with pytest.raises(ValueError):
        lfnoise.tail_noise(tmp_path, "h.spice", "n.spice", 12, FREQUENCIES, "ideal", point)


def test_supply_moves_the_macro_taps_and_reference_alone():
    deck = lfnoise.core_deck("h.spice", "n.spice", 12, 0.0, 0.02)
    assert "VDD vdd 0 {vdd+0.02}" in deck and "VTAP tap 0 {vdd+0.02}" in deck and "VREF vref 0 {vdd+0.02}" in deck
    assert "VLOAD vload 0 {vdd}" in deck
    assert ".include" + " " + str(corerun.ROOT / "benches/drive.sp") not in deck


def test_a_top_level_node_reaches_a_subcircuit_net(tmp_path):
    # The bench pushes current into xcore.tail from the top level.
    deck = tmp_path / "node.sp"
    deck.write_text((CASES / "lfnoise_node.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [line.split()[-1] for line in run.stdout.split("\n") if line.startswith("tailrow")]
    assert len(values) == 1 and float(values[0]) == pytest.approx(1.5, rel=1e-6)


def test_bench_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    assert lfnoise.main() != 0
    assert "lf_total_dbc" not in capsys.readouterr().out
