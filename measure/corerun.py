"""Runs of the core bench at one code inside a command bench, through signoff's header and netlist."""

import re
import subprocess
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parents[1]
RELEASE, SETTLED = 10e-9, 100e-9


def body(path):
    """A deck without its title and .end, its relative includes made absolute."""
    lines = Path(path).read_text().split("\n")[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include {(Path(path).parent / match[1]).resolve()}", text)


def simulate(name, text, folder):
    """Run a deck in the folder; raise RuntimeError on any ngspice failure. Returns the log's text."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", output):
        raise RuntimeError(f"ngspice failed in {name}; see {log}")
    return output


def core(code, folder, header, netlist):
    """Frequency, amplitude and start-up of the core bench at a code."""
    text = body(ROOT / "benches/core.sp").replace("wrdata core.txt", f"wrdata core_{code}.txt")
    simulate(f"core_{code}", f"* core at code {code}\n.include {header}\n.include {netlist}\n{text}\n.param code={code}\n.end\n", folder)
    return figures.core(folder, RELEASE, SETTLED, f"core_{code}.txt")
