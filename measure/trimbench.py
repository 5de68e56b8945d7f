"""Production trim on the core: codes 0 and 31 simulated, the tank law fitted, the nearest code picked and verified."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import figures, trim

ROOT = Path(__file__).resolve().parents[1]
RELEASE, SETTLED = 10e-9, 170e-9

# Committed typical parameters: the same at every corner and sample, as a tester has them.
INDUCTANCE = 6.84e-9


def simulate(code, folder, header, netlist):
    """One run of the core bench at a code, in the run folder; returns the frequency in Hz."""
    lines = (ROOT / "benches/core.sp").read_text().split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body = re.sub(r"(?m)^\.include (?!/)(\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", body)
    body = body.replace("wrdata core.txt", f"wrdata core_{code}.txt")
    deck = folder / f"trim_{code}.sp"
    deck.write_text(f"* trim run at code {code}\n.include {header}\n.include {netlist}\n{body}\n.param code={code}\n.end\n")
    log = folder / f"trim_{code}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", text):
        raise RuntimeError(f"ngspice failed at code {code}; see {log}")
    return figures.core(folder, RELEASE, SETTLED, f"core_{code}.txt")["fosc_ghz"] * 1e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        top, bottom = simulate(0, folder, header, netlist), simulate(trim.CODES, folder, header, netlist)
        fixed, step = trim.fit(top, bottom, INDUCTANCE)
        code = trim.pick(fixed, step, INDUCTANCE)
        picked = simulate(code, folder, header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 2
    print(f"f_code0_ghz = {top / 1e9:.6g}")
    print(f"f_code31_ghz = {bottom / 1e9:.6g}")
    print(f"code = {code}")
    print(f"f_trimmed_ghz = {picked / 1e9:.6g}")
    print(f"predicted_ghz = {trim.predict(code, fixed, step, INDUCTANCE) / 1e9:.6g}")
    print(f"err_mhz = {abs(picked - trim.TARGET) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
