import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "bench_times.py"
sys.path.insert(0, str(TOOL.parent))

import bench_times  # noqa: E402

ROOT = "/work/build/signoff"


@pytest.mark.parametrize("path, expected", [
    (f"{ROOT}/alyto/spec/core/tt_code_0", ("alyto", "core", "tt_code_0")),
    (f"{ROOT}/alyto/spec/model/tt/runs/3", ("alyto", "model", "tt")),
    (f"{ROOT}/alyto/spec/model", ("alyto", "model", "")),
    (f"{ROOT}/alyto/faults/tail_open/run/spec/wake/tt", ("alyto", "fault tail_open", "")),
    (f"{ROOT}/alyto_core/lvs/alyto_core", ("alyto_core", "lvs", "")),
    (f"{ROOT}/alyto_core/extract", ("alyto_core", "extract", "")),
    (f"{ROOT}/alyto", ("alyto", "(top)", "")),
    (ROOT, None),
    ("/work/build/seq/bench", None),
    ("/work/build/signoff_old/alyto/spec/core", None),
])
def test_folder_names_configuration_and_group(path, expected):
    assert bench_times.group_of(path, ROOT) == expected


def rows(text):
    """Table rows of a report by configuration, each as [group, processes, minutes, share, minutes at tt]."""
    tables, config = {}, None
    for line in text.splitlines():
        if row := re.fullmatch(r"(.+?)\s+(\d+)\s+(\d+\.\d)\s+(\d+\.\d%)\s+(\d+\.\d)", line):
            tables[config].append(list(row.groups()))
        elif line and " " not in line:
            config = line
            tables[config] = []
    return tables


def test_report_sorts_groups_by_cpu(tmp_path, capsys):
    record = tmp_path / "cpu.json"
    entries = [
        ("alyto", "core", "tt_code_0", 60.0), ("alyto", "model", "tt", 300.0), ("alyto", "model", "slow_cold", 240.0),
        ("alyto", "fault tail_open", "", 120.0), ("alyto", "drc", "", 0.0), ("alyto_core", "lvs", "", 30.0),
        ("alyto", "trim", "tt_sample_1", 6.0),
    ]
    record.write_text(json.dumps([
        {"config": config, "group": group, "point": point, "pid": 100 + index, "start": 5000 + index, "cpu_s": cpu,
         "command": "ngspice"}
        for index, (config, group, point, cpu) in enumerate(entries)
    ]))

    assert bench_times.main(["report", str(record)]) == 0
    out = capsys.readouterr().out
    tables = rows(out)
    assert tables["alyto"] == [
        ["model", "2", "9.0", "74.4%", "5.0"],
        ["fault tail_open", "1", "2.0", "16.5%", "0.0"],
        ["core", "1", "1.0", "8.3%", "1.0"],
        ["trim", "1", "0.1", "0.8%", "0.0"],
        ["drc", "1", "0.0", "0.0%", "0.0"],
        ["all", "6", "12.1", "100.0%", "6.0"],
    ]
    assert tables["alyto_core"] == [["lvs", "1", "0.5", "100.0%", "0.0"], ["all", "1", "0.5", "100.0%", "0.0"]]
    assert "lower bounds by about 0.25 s a process" in out


@pytest.mark.parametrize("content", [None, "[]", "not json", '[{"group": "core"}]'])
def test_unusable_record_fails(tmp_path, capsys, content):
    record = tmp_path / "cpu.json"
    if content is not None:
        record.write_text(content)
    assert bench_times.main(["report", str(record)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def blocks_sigterm(pid):
    """Whether a process has blocked SIGTERM, which the watcher does once it is ready."""
    for line in Path(f"/proc/{pid}/status").read_text().splitlines():
        if line.startswith("SigBlk:"):
            return bool(int(line.split()[1], 16) >> (signal.SIGTERM - 1) & 1)
    return False


def test_watch_charges_a_live_process_to_its_bench(tmp_path):
    root = tmp_path / "signoff"
    bench = root / "alyto" / "spec" / "core" / "tt"
    bench.mkdir(parents=True)
    record = tmp_path / "cpu.json"
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    busy = "import time\nwhile time.process_time() < 1.0: pass\nprint('done', flush=True)\ntime.sleep(60)\n"
    idle = "import time\nprint('done', flush=True)\ntime.sleep(60)\n"
    started = []
    try:
        watcher = subprocess.Popen([sys.executable, str(TOOL), "watch", str(record), "--root", str(root)])
        started.append(watcher)
        deadline = time.monotonic() + 10
        while not blocks_sigterm(watcher.pid):
            assert watcher.poll() is None and time.monotonic() < deadline, "watcher did not start"
            time.sleep(0.02)

        # SIGNOFF_DIR takes precedence over the working folder
        fault = root / "alyto" / "faults" / "tail_open" / "run" / "spec" / "core" / "tt"
        for code, extra in ((busy, {}), (idle, {"SIGNOFF_DIR": str(fault)})):
            child = subprocess.Popen([sys.executable, "-c", code], cwd=bench, env=environment | extra,
                                     stdout=subprocess.PIPE, text=True)
            started.append(child)
        for child in started[1:]:
            assert child.stdout.readline() == "done\n"

        watcher.send_signal(signal.SIGTERM)
        assert watcher.wait(timeout=10) == 0
    finally:
        for process in started:
            process.kill()
            process.wait()
            if process.stdout:
                process.stdout.close()

    records = json.loads(record.read_text())
    by_pid = {entry["pid"]: entry for entry in records}
    busy_pid, idle_pid = started[1].pid, started[2].pid
    assert (by_pid[busy_pid]["config"], by_pid[busy_pid]["group"]) == ("alyto", "core")
    assert by_pid[busy_pid]["cpu_s"] >= 0.5
    assert by_pid[busy_pid]["command"].startswith("python")
    assert (by_pid[idle_pid]["config"], by_pid[idle_pid]["group"]) == ("alyto", "fault tail_open")
    assert watcher.pid not in by_pid
