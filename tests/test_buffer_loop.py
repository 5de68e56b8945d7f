"""The buffer bench's loop measurement and arithmetic against the closed form of an ideal loop."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).with_name("cases") / "ideal_loop.sp"


def bench_loop():
    """The .control lines of benches/buffer.sp from the two AC runs to the combined loop gain,
    with the buffer's nodes named as the ideal case names them."""
    text = (ROOT / "benches/buffer.sp").read_text()
    start = text.index(".control\n") + len(".control\n")
    end = text.index("let loop_mag")
    return text[start:end].replace("xbuf.midp", "o").replace("xbuf.inp", "i")


def test_bench_loop_gives_the_ideal_loop_gain(tmp_path):
    deck = CASE.read_text().replace("* BENCH MEASUREMENT AND ARITHMETIC\n", bench_loop())
    (tmp_path / "loop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^err_max\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    assert float(found.group(1)) < 1e-9
