"""Runs of the core bench at one code inside a command bench, through signoff's header and netlist."""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import figures
from .model import BITS

ROOT = Path(__file__).resolve().parents[1]
RELEASE, SETTLED = 10e-9, 100e-9
# The bias nodes behind high impedance, which the model bench's driven runs start from: VBN, the tail,
# the legs' gates, the half-supply reference, the on-state level and each bit's bias line, switch gate
# and switch channels. The core runs at the compared codes save them (PROBED).
BIAS_NODES = ("vbn", "xcore.tail", "xcore.mid", "xcore.upper", "xcore.lower", "xcore.low", "xcore.plow")
BIT_NODES = ("xcore.leg{bit}", "xcore.bias{bit}", "xcore.gate{bit}", "xcore.xbank.x{bit}", "xcore.xbank.y{bit}")
# Runs of the core bench shared by the benches of one signoff run, in the run's own folder.
STORE = "core_runs"
# Saving the bias nodes costs a core run about 13% more CPU time, so only the codes that the model
# bench compares save them, unless a bench asks.
PROBED = (0, 16, 31)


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
    # A run made in the signoff run's shared folder is still charged to the bench that made it
    # (tools/bench_times.py), so SIGNOFF_DIR goes to ngspice as an absolute path.
    environment = dict(os.environ)
    if environment.get("SIGNOFF_DIR"):
        environment["SIGNOFF_DIR"] = str(Path(environment["SIGNOFF_DIR"]).resolve())
    with core_slot(), open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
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


def bias_nodes():
    return [*BIAS_NODES, *(node.format(bit=bit) for bit in range(BITS) for node in BIT_NODES)]


def node_names(netlist_text):
    """Each bias node as the netlist names it: a flat extraction joins xbank.x0 into xbank_x0."""
    deck = f"XCORE tp tn vbn code0 code1 code2 code3 code4 vdd 0 alyto_core\n{' '.join(bias_nodes())}\n"
    renamed = flat_probes(deck, netlist_text).split("\n")[1].split()
    return dict(zip(bias_nodes(), renamed))


def run_root(folder):
    """The folder of the signoff run that holds this bench's folder, or the folder itself outside one."""
    folder = Path(folder).resolve()
    for parent in (folder, *folder.parents):
        if (parent / ".signoff").is_file():
            return parent
    return folder


def content(path):
    """A header's or netlist's text without its comment lines, which name the bench that asked for it."""
    return "\n".join(line for line in Path(path).read_text(errors="replace").split("\n") if not line.lstrip().startswith("*"))


def shared(name, text, folder, header, netlist, outputs, own=()):
    """Run a deck once for every bench of a signoff run that asks for it.

    The run is named by the deck's text with the header and netlist that it includes read in full, so
    two benches share it only where the circuit, corner, sample and code are the same. Header lines in
    own are set by the deck itself (the core bench's header carries its code) and are left out. The first bench
    to ask runs it in the signoff run's folder while the others wait; each bench then gets the deck,
    the log and the outputs as hard links in its own folder, and a line in shared_runs.txt says where
    the run was made. A run that failed fails every bench that asks for it."""
    folder = Path(folder)
    settings = "\n".join(line for line in content(header).split("\n") if line.strip() not in own)
    key = hashlib.sha256("\0".join((text.replace(str(header), "HEADER").replace(str(netlist), "NETLIST"),
                                      settings, content(netlist))).encode()).hexdigest()[:24]
    store = run_root(folder) / STORE / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        status = store / "status"
        if not status.exists():
            try:
                simulate(name, text, store)
                status.write_text(f"made for {folder}\n")
            except RuntimeError as error:
                status.write_text(f"failed for {folder}: {error}\n")
        made = status.read_text().strip()
    for file in (f"{name}.sp", f"{name}.log", *outputs):
        if (store / file).exists():
            target = folder / file
            target.unlink(missing_ok=True)
            try:
                os.link(store / file, target)
            except OSError:
                shutil.copyfile(store / file, target)
    with open(folder / "shared_runs.txt", "a") as stream:
        stream.write(f"{name}: {store}, {made}\n")
    if made.startswith("failed"):
        raise RuntimeError(f"ngspice failed in the shared run {name}; see {store / (name + '.log')}")
    return (folder / f"{name}.log").read_text(errors="replace")


def printed(output, names):
    """Figures that a deck prints as 'name = number', the last of each."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if not values:
            raise ValueError(f"the run printed no {name}")
        found[name] = float(values[-1])
    return found


def core_deck(code, header, netlist, tmax=None, probed=True):
    """The core bench at a code, with the bias nodes saved beside its own probes where probed; tmax
    replaces its step for a recorded check of the step."""
    netlist_text = Path(netlist).read_text(errors="replace")
    written = f"wrdata core_{code}.txt v(tp) v(tn)"
    if probed:
        names = node_names(netlist_text)
        probes = " ".join(f"v({names[node]})" for node in bias_nodes())
        written += f"\nwrdata core_{code}_bias.txt {probes}"
    text = flat_probes(body(ROOT / "benches/core.sp").replace("wrdata core.txt v(tp) v(tn)", written), netlist_text)
    if probed:
        text = text.replace("\n.tran ", f"\n.save {probes}\n.tran ", 1)
    if tmax is not None:
        if "\n.tran 1p {tstop} 0 4p\n" not in text:
            raise ValueError("the core bench's .tran line is not the one whose step a check replaces")
        text = text.replace("\n.tran 1p {tstop} 0 4p\n", f"\n.tran 1p {{tstop}} 0 {tmax:g}\n")
    return f"* core at code {code}\n.include {header}\n.include {netlist}\n{text}\n.param code={code}\n.end\n"


def core(code, folder, header, netlist, extra=(), tmax=None, probed=None):
    """Frequency, amplitude and start-up of the core bench at a code, and any figures in extra that its
    deck prints. One run serves every bench of a signoff run (shared). The bias nodes are saved at the
    codes in PROBED, or where probed says so."""
    folder = Path(folder)
    probed = code in PROBED if probed is None else probed
    output = shared(f"core_{code}", core_deck(code, header, netlist, tmax, probed), folder, header, netlist,
                    (f"core_{code}.txt", f"core_{code}_bias.txt"), own=(f".param code={code}",))
    return figures.core(folder, RELEASE, SETTLED, f"core_{code}.txt") | printed(output, extra)
