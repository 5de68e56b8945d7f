import math

import numpy as np
import pytest

from measure import corerun, isf
from measure.pnoise import BOLTZMANN

from test_corerun import CASES

F = 2.44e9
T = 1 / F


def uniform(count=16, jitter=0.0, seed=1):
    spread = np.random.default_rng(seed).uniform(-jitter, jitter, count)
    return 2 * np.pi * (np.arange(count) + spread) / count


# ISF ARITHMETIC
def test_sinusoidal_isf_has_the_textbook_rms():
    phases = uniform()
    assert math.sqrt(isf.mean_square(phases, np.cos(phases))) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert isf.harmonic(phases, np.cos(phases), 0) == pytest.approx(0, abs=1e-12)
    assert isf.harmonic(phases, np.cos(phases), 1) == pytest.approx(0.5, rel=1e-9)


def test_dc_and_second_harmonic_terms():
    phases = uniform()
    gamma = 0.4 + 0.3 * np.cos(2 * phases + 0.7)
    assert isf.harmonic(phases, gamma, 0).real == pytest.approx(0.4, rel=1e-9)
    # c2 in the cosine series is twice the complex coefficient
    assert 2 * abs(isf.harmonic(phases, gamma, 2)) == pytest.approx(0.3, rel=1e-9)
    assert isf.mean_square(phases, gamma) == pytest.approx(0.4 ** 2 + 0.3 ** 2 / 2, rel=1e-9)


def test_uneven_phases_still_give_the_rms():
    phases = uniform(jitter=0.2)
    assert isf.mean_square(phases, np.sin(phases)) == pytest.approx(0.5, rel=0.02)


def test_tank_alone_gives_leeson_with_a_noise_factor_of_one():
    resistance, capacitance, amplitude, kelvin, offset = 500.0, 0.3e-12, 1.1, 300.0, 1e6
    phases = uniform()
    weighted = isf.mean_square(phases, np.cos(phases)) * 4 * BOLTZMANN * kelvin / resistance
    leeson = BOLTZMANN * kelvin / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offset) ** 2)
    assert isf.sideband(weighted, capacitance * amplitude, offset) == pytest.approx(10 * math.log10(leeson), abs=1e-9)
    # twice the charge swing is 6 dB better
    assert isf.sideband(weighted, 2 * capacitance * amplitude, offset) == pytest.approx(10 * math.log10(leeson / 4), abs=1e-9)


def test_interpolation_between_uneven_samples():
    phases = uniform(jitter=0.2)
    gamma = 0.4 + np.cos(phases - 0.5) + 0.2 * np.cos(3 * phases)
    at = np.linspace(0, 2 * np.pi, 50)
    expected = 0.4 + np.cos(at - 0.5) + 0.2 * np.cos(3 * at)
    assert isf.interpolate(phases, gamma, at) == pytest.approx(expected, abs=1e-9)


def test_linearity_is_a_share_of_the_peak():
    phases = uniform()
    gamma = np.cos(phases)
    assert isf.linearity(phases, gamma, phases[::2], gamma[::2]) == pytest.approx(0, abs=1e-12)
    assert isf.linearity(phases, gamma, phases[::2], 1.1 * gamma[::2]) == pytest.approx(0.1, rel=1e-9)


def test_isf_refuses_few_samples_a_gap_or_nan():
    with pytest.raises(ValueError):
        isf.mean_square(uniform(6), np.ones(6))
    phases = uniform()
    with pytest.raises(ValueError, match="gap"):
        isf.mean_square(phases[:12], np.ones(12) * 0.5)
    gamma = np.cos(phases)
    gamma[3] = np.nan
    with pytest.raises(ValueError):
        isf.harmonic(phases, gamma, 0)
    with pytest.raises(ValueError):
        isf.sideband(0.0, 1e-13)


# PHASE READING
def shifted(times, jumps, stop, settle=3 * T, step=2e-12):
    """A reference sine and a copy whose phase steps by each jump at each time, settling exponentially."""
    t = np.arange(0, stop, step)
    phase = np.zeros_like(t)
    for moment, jump in zip(times, jumps):
        after = t > moment
        phase[after] += jump * (1 - np.exp(-(t[after] - moment) / settle))
    return (t, np.sin(2 * np.pi * F * t)), (t, np.sin(2 * np.pi * F * t + phase))


def test_phase_steps_of_shifted_sines():
    times = [20e-9 + k * isf.SLOT * T + k * T / 4 for k in range(3)]
    jumps = [0.01, -0.004, 0.002]
    reference, run = shifted(times, jumps, times[-1] + 34 * T)
    found, drift = isf.steps(reference, run, times, T)
    assert found == pytest.approx(jumps, abs=2e-5)
    assert drift < 1e-5


def test_a_delayed_wave_reads_as_a_negative_phase():
    reference, run = shifted([10e-9], [0.0], 30e-9)
    late = (run[0], np.sin(2 * np.pi * F * (run[0] - 1e-12)))
    phase, _ = isf.shift(reference, late, 15e-9, 25e-9, T)
    assert phase == pytest.approx(-2 * np.pi * F * 1e-12, rel=1e-3)


def test_injection_phases_from_the_rising_crossing():
    t = np.arange(0, 10e-9, 1e-12)
    reference = (t, np.sin(2 * np.pi * F * t))
    times = [3 * T + T / 4, 6 * T + T / 2, 9 * T + 0.9 * T]
    assert isf.phases_of(reference, times) == pytest.approx([np.pi / 2, np.pi, 0.9 * 2 * np.pi], abs=1e-3)


def test_reading_refuses_a_short_window_or_a_lost_crossing():
    reference, run = shifted([10e-9], [0.01], 30e-9)
    with pytest.raises(ValueError, match="crossings"):
        isf.shift(reference, run, 15e-9, 15e-9 + 2 * T, T)
    t, v = run
    broken = (t, np.where((t > 20e-9) & (t < 21e-9), 1.0, v))
    with pytest.raises(ValueError, match="no single crossing"):
        isf.shift(reference, broken, 15e-9, 25e-9, T)


def test_steady_finds_a_growing_amplitude():
    t = np.arange(0, 60e-9, 2e-12)
    flat = (t, np.sin(2 * np.pi * F * t))
    assert isf.steady(flat, 50e-9)["amplitude"] < 1e-3
    growing = (t, (1 + t / 1e-6) * np.sin(2 * np.pi * F * t))
    assert isf.steady(growing, 50e-9)["amplitude"] > 0.5


# DECKS
def pwl_points(deck, source):
    line = next(line for line in deck.split("\n") if line.startswith(source + " "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array([float(word) for word in words[0::2]]), np.array([float(word) for word in words[1::2]])


def test_runs_share_breakpoints_and_only_one_source_is_live():
    decks = {name: isf.injected_deck("h.spice", "n.spice", name, run, T) for name, run in isf.RUNS.items()}
    for node, schedule in isf.SOURCES:
        source = f"IINJ_{node}_{schedule}"
        times = {name: tuple(pwl_points(deck, source)[0]) for name, deck in decks.items()}
        assert len(set(times.values())) == 1
        for name, run in isf.RUNS.items():
            moments, currents = pwl_points(decks[name], source)
            charge = np.trapezoid(currents, moments)
            live = run is not None and run[:2] == (node, schedule)
            expected = isf.CHARGE * run[2] * len(isf.SCHEDULES[schedule]) if live else 0.0
            assert charge == pytest.approx(expected, rel=1e-3, abs=1e-21)


def test_tank_source_pushes_charge_into_tp():
    deck = isf.injected_deck("h.spice", "n.spice", "tank", isf.RUNS["tank"], T)
    assert "\nIINJ_tank_full tn tp pwl(" in deck
    assert "\nIINJ_tail_full 0 xcore.tail pwl(" in deck
    assert "\nIINJ_pair_full tp xcore.tail pwl(" in deck


# PAIR NOISE
def test_pair_fingers_of_a_flat_core():
    found = isf.fingers((CASES / "isf_pair_flat.sp").read_text())
    assert [line.split()[1:5] for line in found] == [["s", "g", "d", "0"], ["d", "g", "s", "0"]]
    assert found[1].endswith("as=0.70688 ps=5.165 w=4.875 l=0.15")


def test_pair_fingers_of_the_schematic():
    found = isf.fingers((corerun.ROOT / "ip/alyto_core.sp").read_text())
    assert len(found) == 1 and found[0].split()[1:5] == ["d", "g", "s", "0"] and "w=156" in found[0]
    assert "$" not in found[0]


def test_pair_fingers_missing():
    with pytest.raises(ValueError):
        isf.fingers((CASES / "isf_pair_flat.sp").read_text().replace("X109 tail TN TP", "X109 tail TN x").replace("X158 TP TN", "X158 x TN"))


def test_pair_noise_reads_its_log(monkeypatch, tmp_path):
    log = (CASES / "isf_pair_noise.log").read_text()
    monkeypatch.setattr(corerun, "simulate", lambda name, text, folder: log)
    found = isf.pair_noise(tmp_path, "h.spice", CASES / "isf_pair_flat.sp", [(1.8, 1.0, 0.3)] * 3, F)
    assert found == pytest.approx([2.1e-21, 1.5e-22, 3.0e-24])


@pytest.mark.parametrize("broken", ["noiserow 1 1.5E-22\nnoiserow 2 3.0E-24\n", "noiserow 0 2.1E-21\nnoiserow 1\nnoiserow 2 3.0E-24\n",
                                    "noiserow 0 2.1E-21\nnoiserow 1 nan-ish\nnoiserow 2 3.0E-24\n"])
def test_pair_noise_refuses_a_missing_or_garbled_row(monkeypatch, tmp_path, broken):
    monkeypatch.setattr(corerun, "simulate", lambda name, text, folder: broken)
    with pytest.raises(ValueError):
        isf.pair_noise(tmp_path, "h.spice", CASES / "isf_pair_flat.sp", [(1.8, 1.0, 0.3)] * 3, F)
