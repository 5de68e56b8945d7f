"""The buffer bench's loop arithmetic against the closed form of an ideal loop."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).with_name("cases") / "ideal_loop.sp"


def bench_arithmetic():
    """The lines of benches/buffer.sp that open the loop and combine the two injections."""
    text = (ROOT / "benches/buffer.sp").read_text()
    start = text.index("* LOOP OPENED AT THE RESISTOR")
    end = text.index("let loop_mag")
    return text[start:end]


def test_bench_arithmetic_gives_the_ideal_loop_gain(tmp_path):
    deck = CASE.read_text().replace("* BENCH ARITHMETIC\n", bench_arithmetic())
    (tmp_path / "loop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^err_max\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    assert float(found.group(1)) < 1e-9
