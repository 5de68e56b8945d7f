import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import bench_times  # noqa: E402


def touch(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (moment, moment))


def test_deck_and_command_runs_are_summed(tmp_path, capsys):
    spec = tmp_path / "spec"
    touch(spec / "core/tt_code_0/run.sp", 0)
    touch(spec / "core/tt_code_0/run.log.cmd", 100)
    touch(spec / "core/tt_code_0/run.log", 220)
    touch(spec / "model/tt/core_0.sp", 1000)
    touch(spec / "model/tt/core_0.log", 1600)
    touch(spec / "model/tt/driven_0.sp", 1000)
    touch(spec / "model/tt/driven_0.log", 1060)
    assert bench_times.main([str(tmp_path)]) == 0
    lines = {line.split()[0]: line.split() for line in capsys.readouterr().out.split("\n") if line}
    assert lines["core"][1:3] == ["1", "2.0"]
    assert lines["model"][1:3] == ["2", "11.0"]
    assert lines["all"][1:3] == ["3", "13.0"]


def test_missing_or_empty_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "nothing")]) == 2
    (tmp_path / "spec" / "core").mkdir(parents=True)
    assert bench_times.main([str(tmp_path)]) == 2
