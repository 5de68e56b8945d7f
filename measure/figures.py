"""Figures of the core and wake benches, from the waveforms that their decks write."""

import argparse
import os
import sys
from pathlib import Path

from . import wave


def core(folder, release, settled, name="core.txt"):
    columns = wave.load(folder / name, ["v(tp)", "v(tn)"])
    t, v = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    final = wave.final_amplitude(t, v, settled)
    return {
        "fosc_ghz": wave.frequency(t, v, settled) / 1e9,
        "amp_diff_v": wave.amplitude(t, v, settled),
        "t90_ns": (wave.settle_time(t, v, final, 0.9, release) - release) * 1e9,
    }


def wake(folder, releases, settle, vdd):
    """READY time and margin at each release, the worst of each; frequencies and power after the last READY."""
    columns = wave.load(folder / "wake.txt", ["v(tp)", "v(tn)", "v(ready)", "v(divi)", "v(ckp)", "i(vdd)"])
    t, v = columns["time"], columns["v(tp)"] - columns["v(tn)"]
    ready, margin, t90 = [], [], []
    for release in releases:
        final = wave.final_amplitude(t, v, release + settle[0], release + settle[1])
        settled = wave.settle_time(t, v, final, 0.9, release)
        rise = wave.first_rise(t, columns["v(ready)"], vdd / 2, release)
        ready.append(rise - release)
        margin.append(rise - settled)
        t90.append(settled - release)
    window = (releases[-1] + settle[0], releases[-1] + settle[1])
    f_ckp = wave.frequency(t, columns["v(ckp)"], window[0], window[1], vdd / 2)
    f_div = wave.frequency(t, columns["v(divi)"], window[0], window[1], vdd / 2, cycles=10)
    supply = -wave.average(t, columns["i(vdd)"], *window)
    return {
        "ready_ns": max(ready) * 1e9,
        "ready_margin_ns": min(margin) * 1e9,
        "t90_ns": max(t90) * 1e9,
        "fdiv_mhz": f_div / 1e6,
        "div_ratio": f_ckp / f_div,
        "power_mw": supply * vdd * 1e3,
    }


def report(found):
    """Print figures as signoff reads them: one 'name = number' a line."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["core", "wake"])
    parser.add_argument("--release", type=float, nargs="+", required=True, help="power-down release times, s")
    parser.add_argument("--settled", type=float, nargs=2, required=True, help="settled window, s (wake: after each release)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.bench == "core":
            found = core(folder, args.release[0], args.settled[0])
        else:
            found = wake(folder, args.release, args.settled, args.vdd)
    except (OSError, ValueError) as error:
        print(f"error: {args.bench} figures: {error}", file=sys.stderr)
        return 2
    report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
