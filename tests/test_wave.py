import numpy as np
import pytest

from measure import wave

F = 2.44e9


def ramped_sine(amplitude=1.0, tau=20e-9, stop=200e-9, step=2e-12, phase=0.3):
    t = np.arange(0, stop, step)
    envelope = amplitude * (1 - np.exp(-t / tau))
    return t, envelope * np.sin(2 * np.pi * F * t + phase)


def test_frequency_of_a_known_sine():
    t, v = ramped_sine()
    assert wave.frequency(t, v, 100e-9) == pytest.approx(F, rel=1e-4)


def test_frequency_is_not_off_by_two():
    t, v = ramped_sine()
    assert wave.frequency(t, np.abs(v) - 0.5, 100e-9, level=0.0) == pytest.approx(2 * F, rel=1e-3)


def test_frequency_needs_enough_cycles():
    t, v = ramped_sine(stop=105e-9)
    with pytest.raises(ValueError):
        wave.frequency(t, v, 100e-9)


def test_amplitude_is_the_smaller_peak_in_either_order():
    t, v = ramped_sine(tau=1e-12)
    high_top = np.where(v > 0, 1.2 * v, 0.9 * v)
    high_bottom = np.where(v > 0, 0.9 * v, 1.2 * v)
    assert wave.amplitude(t, high_top, 50e-9) == pytest.approx(0.9, rel=2e-3)
    assert wave.amplitude(t, high_bottom, 50e-9) == pytest.approx(0.9, rel=2e-3)


def test_settle_time_of_an_exponential_envelope():
    t, v = ramped_sine(tau=20e-9)
    final = wave.final_amplitude(t, v, 180e-9)
    assert final == pytest.approx(1.0, rel=2e-3)
    expected = 20e-9 * np.log(10)
    assert wave.settle_time(t, v, final) == pytest.approx(expected, abs=0.3e-9)


def test_settle_time_fails_when_never_reached():
    t, v = ramped_sine(tau=20e-9)
    with pytest.raises(ValueError):
        wave.settle_time(t, v, 2.0)


def test_edges_are_directional():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 3e-9) & (t < 6e-9), 1.8, 0.0)
    assert wave.first_rise(t, v, 0.9, 0) == pytest.approx(3e-9, abs=2e-11)
    assert wave.crossings(t, v, 0.9, rising=False)[0] == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(ValueError):
        wave.first_rise(t, v, 0.9, 7e-9)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        wave.frequency([0, 1, 1, 2], [0, 1, -1, 1], 0)
    with pytest.raises(ValueError):
        wave.amplitude([0, 1, 2], [0, np.nan, 1], 0)
    (tmp_path / "bad.txt").write_text("time v(tp)\n0 1\n1e-9 oops\n")
    with pytest.raises(ValueError):
        wave.load(tmp_path / "bad.txt", ["v(tp)"])
    with pytest.raises(ValueError):
        wave.load(tmp_path / "absent.txt", ["v(tp)"])
    (tmp_path / "short.txt").write_text("time v(tp)\n0 1\n1e-9 2\n")
    with pytest.raises(ValueError):
        wave.load(tmp_path / "short.txt", ["v(tn)"])


def test_load_reads_named_columns(tmp_path):
    (tmp_path / "run.txt").write_text("time v(tp) v(tn)\n0 1.8 1.7\n1e-12 1.9 1.6\n2e-12 1.8 1.7\n")
    columns = wave.load(tmp_path / "run.txt", ["v(tn)", "v(tp)"])
    assert columns["v(tn)"].tolist() == [1.7, 1.6, 1.7]
    assert columns["time"][-1] == 2e-12


def test_average_of_a_square_wave_on_uneven_steps():
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 1001), np.linspace(2e-9, 3e-9, 777)]))
    t = np.unique(t)
    v = np.where((t % 2e-9) < 0.5e-9, 2.0, 0.0)
    assert wave.average(t, v, 0, 10e-9) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(ValueError):
        wave.average(t, v, 5e-9, 5e-9)
