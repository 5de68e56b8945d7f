"""Runs of the core bench at one code inside a command bench, through signoff's header and netlist."""

import contextlib
import os
import re
import subprocess
import threading
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parents[1]
RELEASE, SETTLED = 10e-9, 100e-9


def parallel_runs():
    """Most ngspice runs that a command bench keeps going at once: ALYTO_JOBS where a recorded make
    target sets it, else the machine's cores (each run past the first waits for a free core)."""
    cores = len(os.sched_getaffinity(0))
    wanted = os.environ.get("ALYTO_JOBS") or str(cores)
    if not wanted.isdigit() or int(wanted) < 1:
        raise ValueError(f"cannot read a count of parallel runs from {wanted!r}")
    return min(cores, int(wanted))


def machine_runs():
    """ngspice processes running on the machine, from /proc."""
    count = 0
    for name in os.listdir("/proc"):
        if name.isdigit():
            try:
                with open(f"/proc/{name}/comm") as stream:
                    count += stream.read().strip() == "ngspice"
            except OSError:
                pass
    return count


_slots = threading.Condition()
_running = 0


@contextlib.contextmanager
def core_slot():
    """A core for one ngspice run of this bench.

    signoff gives a command bench one core and keeps a run going on every other core while it has
    runs left, so the bench's first run starts at once and each further one waits until fewer ngspice
    runs than cores are going on the machine. Near the end of CI, when signoff's queue is empty, a
    long bench then spreads over the idle cores."""
    global _running
    cores = len(os.sched_getaffinity(0))
    with _slots:
        while _running > 0 and machine_runs() >= cores:
            _slots.wait(timeout=1.0)
        _running += 1
    try:
        yield
    finally:
        with _slots:
            _running -= 1
            _slots.notify_all()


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
    with core_slot(), open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", output):
        raise RuntimeError(f"ngspice failed in {name}; see {log}")
    return output


def instances(text):
    """Each subcircuit of a netlist with the names of the subcircuit instances inside it, lowercase."""
    found, current = {}, None
    for line in text.lower().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1], set())
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0].startswith("x"):
            current.add(words[0])
    return found


def flat_probes(deck, netlist):
    """The deck's probes of nets two levels down (xcore.xbank.x0) named as a flat extraction names them.

    A cell simulated from its layout is one flat subcircuit whose inner nets are named from their
    schematic paths (xbank/x0 becomes xbank_x0). Command benches are not renamed by signoff, so the
    names are rewritten here wherever the netlist's cell has no instance of that name."""
    inside = instances(netlist)
    cells = {words[0].lower(): words[-1].lower() for words in (line.split() for line in deck.split("\n"))
             if len(words) > 2 and words[0].lower().startswith("x")}

    def rename(match):
        parent, child, net = (part.lower() for part in match.groups())
        cell = cells.get(parent)
        if cell not in inside or child in inside[cell]:
            return match[0]
        return f"{match[1]}.{match[2]}_{match[3]}"

    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)\b", rename, deck, flags=re.I)


def core(code, folder, header, netlist):
    """Frequency, amplitude and start-up of the core bench at a code."""
    text = body(ROOT / "benches/core.sp").replace("wrdata core.txt", f"wrdata core_{code}.txt")
    text = flat_probes(text, Path(netlist).read_text(errors="replace"))
    simulate(f"core_{code}", f"* core at code {code}\n.include {header}\n.include {netlist}\n{text}\n.param code={code}\n.end\n", folder)
    return figures.core(folder, RELEASE, SETTLED, f"core_{code}.txt")
