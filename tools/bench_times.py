"""Simulation minutes of each bench in a signoff run folder, from the times its files were written.

A deck bench's run starts when signoff writes run.log.cmd and ends with run.log's last write. A
command bench's simulations each start when its deck is written and end with their log's last write.
Every ngspice run is one thread, so the sum over a bench's runs is close to its CPU time when the
machine is not oversubscribed, and above it when it is.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def spans(folder):
    """Seconds of each simulation under a bench's folder."""
    found = []
    for start in folder.rglob("run.log.cmd"):
        end = start.with_name("run.log")
        if end.exists():
            found.append(end.stat().st_mtime - start.stat().st_mtime)
    for deck in folder.rglob("*.sp"):
        log = deck.with_suffix(".log")
        if deck.name != "run.sp" and log.exists():
            found.append(log.stat().st_mtime - deck.stat().st_mtime)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="signoff's output folder, such as build/signoff/alyto")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    if not spec.is_dir():
        print(f"error: {spec} is not a folder", file=sys.stderr)
        return 2
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found = spans(bench)
        minutes[bench.name], runs[bench.name] = sum(found) / 60, len(found)
    total = sum(minutes.values())
    if not total > 0:
        print(f"error: no simulation found under {spec}", file=sys.stderr)
        return 2
    print(f"{'bench':12} {'runs':>5} {'minutes':>8} {'share':>6}")
    for name in sorted(minutes, key=minutes.get, reverse=True):
        print(f"{name:12} {runs[name]:5d} {minutes[name]:8.1f} {minutes[name] / total:6.1%}")
    print(f"{'all':12} {sum(runs.values()):5d} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
