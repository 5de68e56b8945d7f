import numpy as np
import pytest

from measure import figures

F, VDD = 2.4e9, 1.8


def write_wake(folder, releases, ready_after, tau=10e-9, stop=600e-9, step=5e-12):
    t = np.arange(0, stop, step)
    envelope = np.zeros_like(t)
    ready = np.zeros_like(t)
    for release, delay, following in zip(releases, ready_after, list(releases[1:]) + [stop]):
        on = (t >= release) & (t < following - 20e-9)
        envelope[on] = 1.0 - np.exp(-(t[on] - release) / tau)
        ready[(t >= release + delay) & (t < following - 20e-9)] = VDD
    phase = 2 * np.pi * F * t
    tank = envelope * np.sin(phase)
    ckp = np.where(np.sin(phase) > 0, VDD, 0.0)
    divi = np.where(np.sin(phase / 2) > 0, VDD, 0.0)
    current = np.full_like(t, -2e-3)
    table = np.column_stack([t, VDD + tank / 2, VDD - tank / 2, ready, divi, ckp, current])
    header = "time v(tp) v(tn) v(ready) v(divi) v(ckp) i(vdd)"
    np.savetxt(folder / "wake.txt", table, header=header, comments="")


@pytest.mark.parametrize("delays", [(190e-9, 205e-9), (205e-9, 190e-9)])
def test_wake_takes_the_worst_release(tmp_path, delays):
    write_wake(tmp_path, (5e-9, 300e-9), delays)
    found = figures.wake(tmp_path, (5e-9, 300e-9), (220e-9, 270e-9), VDD)
    t90 = 10e-9 * np.log(10) * 1e9
    assert found["ready_ns"] == pytest.approx(205, abs=0.1)
    assert found["ready_margin_ns"] == pytest.approx(190 - t90, abs=0.5)
    assert found["t90_ns"] == pytest.approx(t90, abs=0.5)
    assert found["div_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert found["fdiv_mhz"] == pytest.approx(F / 2 / 1e6, rel=1e-3)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_wake_without_ready_fails(tmp_path):
    write_wake(tmp_path, (5e-9, 300e-9), (190e-9, 1.0))
    with pytest.raises(ValueError):
        figures.wake(tmp_path, (5e-9, 300e-9), (220e-9, 270e-9), VDD)


def test_core_figures(tmp_path):
    t = np.arange(0, 150e-9, 4e-12)
    release = 10e-9
    envelope = np.where(t > release, 1.2 * (1 - np.exp(-(t - release) / 8e-9)), 0)
    tank = envelope * np.sin(2 * np.pi * F * t)
    np.savetxt(tmp_path / "core.txt", np.column_stack([t, VDD + tank / 2, VDD - tank / 2]), header="time v(tp) v(tn)", comments="")
    found = figures.core(tmp_path, release, 100e-9)
    assert found["fosc_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert found["amp_diff_v"] == pytest.approx(1.2, rel=2e-3)
    assert found["t90_ns"] == pytest.approx(8 * np.log(10), abs=0.5)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["core", "--release", "1e-8", "--settled", "1e-7", "1.5e-7"]) == 2
