from pathlib import Path

import threading

import pytest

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


def test_parallel_runs_take_the_recorded_targets_cap(monkeypatch):
    cores = len(corerun.os.sched_getaffinity(0))
    monkeypatch.delenv("ALYTO_JOBS", raising=False)
    assert corerun.parallel_runs() == cores
    monkeypatch.setenv("ALYTO_JOBS", "1")
    assert corerun.parallel_runs() == 1
    monkeypatch.setenv("ALYTO_JOBS", "999")
    assert corerun.parallel_runs() == cores


def test_parallel_runs_refuse_a_count_below_one_or_not_a_number(monkeypatch):
    monkeypatch.setenv("ALYTO_JOBS", "three")
    with pytest.raises(ValueError):
        corerun.parallel_runs()
    monkeypatch.setenv("ALYTO_JOBS", "0")
    with pytest.raises(ValueError):
        corerun.parallel_runs()


def test_first_run_starts_at_once_and_further_ones_wait_for_a_free_core(monkeypatch):
    cores = len(corerun.os.sched_getaffinity(0))
    busy = {"runs": cores}
    monkeypatch.setattr(corerun, "machine_runs", lambda: busy["runs"])
    started = threading.Event()

    def second():
        with corerun.core_slot():
            started.set()

    with corerun.core_slot():
        waiting = threading.Thread(target=second)
        waiting.start()
        assert not started.wait(1.5)
        busy["runs"] = cores - 1
        assert started.wait(3)
        waiting.join()
