"""CPU time (user plus sys) of each bench while signoff runs, sampled from /proc.

`watch` reads every process's times every 0.25 s and charges each one to the configuration and
group named by its SIGNOFF_DIR or its working folder under the signoff root. `report` prints the
record as a table for each configuration. A process is not seen in its last 0.25 s, and a shorter one
not at all, so every figure is a lower bound.
"""

import argparse
import json
import os
import signal
import sys
from collections import defaultdict
from pathlib import Path

PERIOD = 0.25
TICK = os.sysconf("SC_CLK_TCK")


# ATTRIBUTION
def group_of(path, root):
    """(configuration, group, point) of a folder under root, or None. The point is the run's folder
    under a bench (tt_code_0, slow_hot, tt_sample_2) and empty elsewhere."""
    prefix = os.path.join(root, "")
    if not path.startswith(prefix) or path == prefix:
        return None
    config, *rest = path[len(prefix):].split("/")
    if not rest:
        return config, "(top)", ""
    if rest[0] == "spec" and len(rest) > 1:
        return config, rest[1], rest[2] if len(rest) > 2 else ""
    if rest[0] == "faults" and len(rest) > 1:
        return config, f"fault {rest[1]}", ""
    return config, rest[0], ""


def typical(point):
    """A run at the tt corner without mismatch."""
    return (point == "tt" or point.startswith("tt_")) and "sample" not in point


def read(path):
    handle = os.open(path, os.O_RDONLY)
    try:
        chunks = []
        while chunk := os.read(handle, 65536):
            chunks.append(chunk)
    finally:
        os.close(handle)
    return b"".join(chunks)


def folders(pid):
    """SIGNOFF_DIR and working folder of a process, those that can be read, in that order."""
    found = []
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd").removesuffix(" (deleted)")
    except OSError:
        cwd = ""
    try:
        environ = b"\0" + read(f"/proc/{pid}/environ")
    except OSError:
        environ = b""
    _, marker, tail = environ.partition(b"\0SIGNOFF_DIR=")
    if marker:
        value = os.fsdecode(tail.split(b"\0", 1)[0])

        # A relative SIGNOFF_DIR is taken from the process's own working folder.
        if value and (cwd or os.path.isabs(value)):
            found.append(os.path.normpath(os.path.join(cwd, value)))
    if cwd:
        found.append(cwd)
    return found


def owner(pid, roots):
    """(configuration, group) of a process, or None when none of its folders is under a root."""
    for path in folders(pid):
        for root in roots:
            if found := group_of(path, root):
                return found
    return None


def times(pid):
    """Start time in ticks and CPU seconds of a process, or None once it is gone."""
    try:
        text = read(f"/proc/{pid}/stat")
    except OSError:
        return None

    # The command name in field 2 can hold spaces and parentheses.
    fields = text[text.rindex(b")") + 2:].split()
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return start, (utime + stime) / TICK


# SAMPLING
def sample(roots, seen):
    own = os.getpid()
    for name in os.listdir("/proc"):
        if not name.isdigit() or int(name) == own:
            continue
        pid = int(name)
        if (found := times(pid)) is None:
            continue
        start, cpu = found
        key = (pid, start)
        attributed = owner(pid, roots)

        # A process that has just exited still shows its times but no folder.
        if attributed is None and key not in seen:
            continue
        record = seen.setdefault(key, {"pid": pid, "start": start, "cpu_s": 0.0, "command": "?"})
        if attributed is not None:
            record["config"], record["group"], record["point"] = attributed
        record["cpu_s"] = max(record["cpu_s"], cpu)
        try:
            record["command"] = read(f"/proc/{pid}/comm").decode(errors="replace").strip()
        except OSError:
            pass


def watch(record_path, root):
    roots = {os.path.abspath(root), os.path.realpath(root)}
    stops = {signal.SIGTERM, signal.SIGINT}

    # The stop signals are blocked and waited for, so a sample is never cut short.
    signal.pthread_sigmask(signal.SIG_BLOCK, stops)
    seen = {}
    while True:
        sample(roots, seen)
        if signal.sigtimedwait(stops, PERIOD) is not None:
            break
    sample(roots, seen)

    records = [{key: record[key] for key in ("config", "group", "point", "pid", "start", "cpu_s", "command")}
               for record in seen.values()]
    record_path.parent.mkdir(parents=True, exist_ok=True)
    partial = record_path.with_name(record_path.name + ".part")
    partial.write_text(json.dumps(records, indent=1) + "\n")
    partial.replace(record_path)
    return 0


# REPORT
def report(record_path):
    try:
        records = json.loads(record_path.read_text())
        totals = defaultdict(lambda: defaultdict(float))
        at_tt = defaultdict(lambda: defaultdict(float))
        counts = defaultdict(lambda: defaultdict(int))
        for record in records:
            totals[record["config"]][record["group"]] += float(record["cpu_s"]) / 60
            at_tt[record["config"]][record["group"]] += float(record["cpu_s"]) / 60 * typical(record["point"])
            counts[record["config"]][record["group"]] += 1
    except (OSError, ValueError, TypeError, KeyError) as error:
        print(f"error: can't read {record_path}: {error}", file=sys.stderr)
        return 2
    if not records:
        print(f"error: {record_path} holds no process", file=sys.stderr)
        return 2

    for config in sorted(totals):
        minutes, processes = totals[config], counts[config]
        total = sum(minutes.values())
        width = max(12, *(len(group) for group in minutes))
        typical_minutes = at_tt[config]
        print(config)
        print(f"{'group':{width}} {'processes':>9} {'CPU min':>8} {'share':>6} {'at tt':>6}")
        for group in sorted(minutes, key=lambda name: (-minutes[name], name)):
            share = minutes[group] / total if total > 0 else 0.0
            print(f"{group:{width}} {processes[group]:9d} {minutes[group]:8.1f} {share:6.1%} {typical_minutes[group]:6.1f}")
        print(f"{'all':{width}} {sum(processes.values()):9d} {total:8.1f} {1.0 if total > 0 else 0.0:6.1%} "
              f"{sum(typical_minutes.values()):6.1f}")
        print()
    print(f"Processes were sampled every {PERIOD} s. The last {PERIOD} s of each process is not seen and a "
          f"shorter process is missed, so these are lower bounds by about {PERIOD} s a process. The column "
          f"'at tt' holds the runs at tt without mismatch.")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample /proc until SIGTERM or SIGINT, then write the record")
    watching.add_argument("record", type=Path, help="JSON record to write, such as build/bench_cpu.json")
    watching.add_argument("--root", type=Path, default=Path("build/signoff"), help="signoff's output folder")
    reporting = commands.add_parser("report", help="print the CPU minutes of each group in a record")
    reporting.add_argument("record", type=Path)
    args = parser.parse_args(argv)
    if args.command == "watch":
        return watch(args.record, args.root)
    return report(args.record)


if __name__ == "__main__":
    sys.exit(main())
