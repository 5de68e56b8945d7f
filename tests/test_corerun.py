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


def store_case(tmp_path, monkeypatch, fail=False):
    """Two bench folders of one signoff run, each with its own header and netlist files, and a
    simulate() that counts its runs instead of calling ngspice."""
    root = tmp_path / "run"
    (root / "spec").mkdir(parents=True)
    (root / ".signoff").write_text("")
    calls = []

    def simulate(name, text, folder):
        calls.append(folder)
        if fail:
            raise RuntimeError("ngspice failed")
        (folder / f"{name}.log").write_text("figure = 1.5\n")
        (folder / f"{name}.txt").write_text("time v(tp)\n")
        return "figure = 1.5\n"

    monkeypatch.setattr(corerun, "simulate", simulate)
    benches = []
    for bench in ("core", "trim"):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* {bench} at tt\n.temp 25\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt alyto_core a b\n.ends\n")
        benches.append(folder)
    return benches, calls


def deck_of(folder):
    return f"* run\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\nR1 a 0 1\n.end\n"


def test_two_benches_asking_for_one_run_share_it(tmp_path, monkeypatch):
    benches, calls = store_case(tmp_path, monkeypatch)
    outputs = []
    threads = [threading.Thread(target=lambda f=folder: outputs.append(
        corerun.shared("core_0", deck_of(f), f, f / "header.spice", f / "cells.spice", ("core_0.txt",)))) for folder in benches]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1 and calls[0].parent.name == corerun.STORE
    assert outputs == ["figure = 1.5\n"] * 2
    for folder in benches:
        assert (folder / "core_0.txt").exists() and (folder / "core_0.log").exists()
        assert "made for" in (folder / "shared_runs.txt").read_text()


def test_a_different_netlist_gets_its_own_run(tmp_path, monkeypatch):
    benches, calls = store_case(tmp_path, monkeypatch)
    (benches[1] / "cells.spice").write_text("* The cells of bench trim\n.subckt alyto_core a b\nR1 a b 1\n.ends\n")
    for folder in benches:
        corerun.shared("core_0", deck_of(folder), folder, folder / "header.spice", folder / "cells.spice", ())
    assert len(calls) == 2


def test_a_failed_shared_run_fails_every_bench_that_asks(tmp_path, monkeypatch):
    benches, calls = store_case(tmp_path, monkeypatch, fail=True)
    for folder in benches:
        with pytest.raises(RuntimeError, match="shared run"):
            corerun.shared("core_0", deck_of(folder), folder, folder / "header.spice", folder / "cells.spice", ())
    assert len(calls) == 1


def test_outside_a_signoff_run_the_bench_folder_holds_the_run(tmp_path):
    assert corerun.run_root(tmp_path) == tmp_path.resolve()


def test_printed_figures_must_all_be_there():
    assert corerun.printed("vmax_dev_v = 1.27\nidd_ma = 2.25\n", ("vmax_dev_v", "idd_ma")) == {"vmax_dev_v": 1.27, "idd_ma": 2.25}
    with pytest.raises(ValueError):
        corerun.printed("vmax_dev_v = 1.27\n", ("vmax_dev_v", "idd_ma"))


def test_core_deck_saves_the_bias_nodes_and_takes_a_step_only_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_flat.sp").read_text())
    deck = corerun.core_deck(16, tmp_path / "header.spice", netlist)
    assert "wrdata core_16_bias.txt v(vbn)" in deck and "v(xcore.xbank_x4)" in deck
    assert ".tran 1p {tstop} 0 4p" in deck
    assert ".tran 1p {tstop} 0 2e-12" in corerun.core_deck(16, tmp_path / "header.spice", netlist, 2e-12)


def test_the_core_benchs_own_code_line_in_its_header_does_not_part_the_runs(tmp_path, monkeypatch):
    benches, calls = store_case(tmp_path, monkeypatch)
    with open(benches[0] / "header.spice", "a") as stream:
        stream.write(".param code=0\n")
    for folder in benches:
        corerun.shared("core_0", deck_of(folder), folder, folder / "header.spice", folder / "cells.spice", (),
                       own=(".param code=0",))
    assert len(calls) == 1
    corerun.shared("core_0", deck_of(benches[0]), benches[0], benches[0] / "header.spice", benches[0] / "cells.spice", ())
    assert len(calls) == 2


def test_core_deck_leaves_the_bias_nodes_out_where_not_probed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_flat.sp").read_text())
    deck = corerun.core_deck(12, tmp_path / "header.spice", netlist, probed=False)
    assert "_bias.txt" not in deck and "v(vbn)" not in deck
    assert "wrdata core_12.txt v(tp) v(tn)" in deck
