"""Low-frequency phase noise at 1 MHz, from the tail's and the supply's noise through the frequency pushing."""

import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

from . import corerun, figures
from .modelbench import blocks, kicked, rows

ROOT = corerun.ROOT
CODE = 12
OFFSET = 1e6
WHITE = 100e6
# With VBN held, the tail's own noise at 100 MHz is within 10% of its floor (6.2e-22 A^2/Hz against
# 5.7e-22 at 300 to 400 MHz, tt, code 12, extracted core); above 500 MHz the tank and the 1 ohm hold
# raise it. The 100 MHz point must stay within 15% of the 300 MHz one.
FLAT_ABOVE, FLAT = 300e6, 1.15
STEP_CURRENT = 20e-6
STEP_SUPPLY = 20e-3
# The bench's reference mirror has its diode on VREF and its output on VDD, so VDD alone would move
# IBIAS by about 10% for 20 mV (1170 MHz/V at tt, code 12, extracted core). An on-chip reference
# mirror sits on the macro's own supply, so VREF moves with VDD and the taps (13 MHz/V). The loads'
# supply stays put.
MACRO_SUPPLIES = ("VDD vdd", "VREF vref", "VTAP tap")
# Supply noise on VDD at the offset, the datasheet's condition for the supply line.
SUPPLY_NOISE = 50e-9  # V/rtHz
ROUNDING = 1e-5  # .noise figures are echoed to six digits
SETTLED, STOP = 40e-9, 80e-9
MODES = ("bench", "ideal_reference", "ideal_vbn")
DRIVE = f".include {ROOT / 'benches/drive.sp'}"


def swap(text, old, new):
    """Replace a line or phrase that must occur exactly once."""
    if text.count(old) != 1:
        raise ValueError(f"expected one '{old}' in the deck, found {text.count(old)}")
    return text.replace(old, new)


def moved_supply(text, supply):
    """The macro's supplies at vdd plus supply, with drive.sp inlined."""
    text = swap(text, DRIVE, (ROOT / "benches/drive.sp").read_text())
    for source in MACRO_SUPPLIES:
        text = swap(text, f"{source} 0 {{vdd}}", f"{source} 0 {{vdd+{supply:g}}}")
    return text


# PUSHING
def core_deck(header, netlist, code, current=0.0, supply=0.0):
    """The core bench's blocks with a dc current pushed into the tail node and the supply moved."""
    text = blocks(header, netlist, code, 0).replace("{title}", f"core at code {code}")
    return moved_supply(text, supply) + f".param inject={current:g}\nITAIL 0 xcore.tail dc {{inject}}\n"


def tail_shift(folder, header, netlist, code, current):
    """Pair current (VTAP's) with current pushed into the tail node and taken from it, operating point."""
    control = "".join(f"""alterparam inject={sign * current:g}
reset
op
let pair = -i(vtap)
echo oprow {sign} $&pair
destroy
""" for sign in (1, -1))
    deck = core_deck(header, netlist, code) + f".control\nset num_threads=1\n{control}.endc\n.end\n"
    found = rows(corerun.simulate("tail_shift", deck, folder), "oprow", 1)
    if sorted(found) != [-1, 1]:
        raise ValueError(f"tail-shift run printed {sorted(found)}")
    pushed, taken = found[1][0], found[-1][0]

    # Current pushed into the tail node must come out of the pair, or the node is not the tail.
    if not 0.8 < (taken - pushed) / (2 * current) < 1.05:
        raise ValueError(f"xcore.tail does not reach the tail: the pair moves {(taken - pushed) * 1e6:.3g} uA "
                         f"for {2 * current * 1e6:.3g} uA injected")
    return pushed, taken


def pushing(folder, header, netlist, code, current=STEP_CURRENT, supply=STEP_SUPPLY):
    """Frequency pushing by the pair's current (Hz/A) and by the macro's supply (Hz/V), from core runs."""
    runs = {"pushed": (current, 0.0), "taken": (-current, 0.0), "high": (0.0, supply), "low": (0.0, -supply)}
    with concurrent.futures.ThreadPoolExecutor(corerun.parallel_runs()) as pool:
        jobs = {name: pool.submit(kicked, folder, f"push_{name}", core_deck(header, netlist, code, *run), SETTLED, STOP)
                for name, run in runs.items()}
        shift = pool.submit(tail_shift, folder, header, netlist, code, current)
        found = {name: job.result() for name, job in jobs.items()}
        pushed, taken = shift.result()
    return slopes({name: found[name][0] for name in runs}, pushed, taken, supply) | {
        "itail": (pushed + taken) / 2, "drift_pct": max(abs(run[2]) for run in found.values())}


def slopes(frequency, pushed, taken, supply):
    """Pushing from the four runs' frequencies: df/dI of the pair's current and df/dVDD, signed."""
    return {"current": (frequency["taken"] - frequency["pushed"]) / (taken - pushed),
            "supply": (frequency["high"] - frequency["low"]) / (2 * supply),
            "fosc": sum(frequency.values()) / len(frequency)}


# TAIL NOISE
def tail_deck(header, netlist, code, title):
    """The tail bench at a code, its reference mirror's output through an ammeter, with no analysis."""
    text = corerun.body(ROOT / "benches/tail.sp")
    text = text[:text.index(".save")]
    text, count = re.subn(r"(?m)^\.param code=\d+", f".param code={code}", text)
    if count != 1:
        raise ValueError("the tail bench sets no single code")
    drive = swap((ROOT / "benches/drive.sp").read_text(), "XPREFO ibias ", "XPREFO ibiasm ")
    text = swap(text, DRIVE, drive + "VIREF ibiasm ibias 0\n")
    return f"* {title}\n.include {header}\n.include {netlist}\n{text}\n"


def operating_point(folder, header, netlist, code):
    """VBN, the reference current into IBIAS and the tail current of the tail bench as it is."""
    deck = tail_deck(header, netlist, code, "tail operating point") + """.control
set num_threads=1
op
let vb = v(vbn)
let reference = i(viref)
let pair = -i(vtap)
echo oprow 0 $&vb $&reference $&pair
.endc
.end
"""
    vbn, reference, pair = rows(corerun.simulate("tail_point", deck, folder), "oprow", 3)[0]
    if not (0 < vbn < 1.5 and 10e-6 < reference < 30e-6 and pair > 0):
        raise ValueError(f"tail bench operating point off: VBN {vbn:g} V, IBIAS {reference:g} A, tail {pair:g} A")
    return {"vbn": vbn, "reference": reference, "itail": pair}


def tail_noise(folder, header, netlist, code, frequencies, mode, point=None):
    """Tail current noise (A^2/Hz, VTAP's current) at the balanced operating point, at each frequency.

    The bench mode runs the tail bench as it is. In ideal_reference a noiseless source carries the
    bench mirror's current into IBIAS, and in ideal_vbn VBN is held at its operating-point value."""
    if mode not in MODES:
        raise ValueError(f"unknown tail-noise mode {mode}")
    text = tail_deck(header, netlist, code, f"tail noise, {mode}")
    if mode != "bench":
        point = point or operating_point(folder, header, netlist, code)
    if mode == "ideal_reference":
        text, count = re.subn(r"(?m)^XPREFO .*$", f"IREFI vdd ibiasm dc {point['reference']:.9g}", text)
        if count != 1:
            raise ValueError("the tail bench has no single reference mirror output XPREFO")
    if mode == "ideal_vbn":
        text += f"VHOLD vbn 0 dc {point['vbn']:.9g}\n"

    # .noise needs an input with an AC value; this one drives nothing.
    deck = text + f"""HTAIL itail 0 VTAP 1
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
.control
set num_threads=1
foreach f {' '.join(f'{frequency:.9g}' for frequency in frequencies)}
  noise v(itail) vnin lin 1 $f $f
  let density = onoise_spectrum * onoise_spectrum
  echo noiserow $f $&density
end
.endc
.end
"""
    return densities(corerun.simulate(f"tail_noise_{mode}", deck, folder), frequencies, mode)


def all_modes(folder, header, netlist, code):
    """The tail bench's operating point and its tail noise in every mode at the offset, the white
    point and the flatness point."""
    point = operating_point(folder, header, netlist, code)
    return point, {mode: tail_noise(folder, header, netlist, code, (OFFSET, WHITE, FLAT_ABOVE), mode, point) for mode in MODES}


def densities(output, frequencies, mode):
    """The noise rows of a tail-noise log, one positive density at each frequency."""
    found = {}
    for words in (line.split() for line in output.split("\n")):
        if words and words[0] == "noiserow":
            try:
                frequency, density = float(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise ValueError(f"garbled noise line: {' '.join(words)}") from None
            if len(words) != 3:
                raise ValueError(f"garbled noise line: {' '.join(words)}")
            found[frequency] = density
    result = {}
    for frequency in frequencies:
        near = [value for key, value in found.items() if math.isclose(key, frequency, rel_tol=1e-6)]
        if len(near) != 1 or not near[0] > 0:
            raise ValueError(f"tail noise ({mode}) printed no density at {frequency:g} Hz")
        result[frequency] = near[0]
    return result


def difference(larger, smaller, name):
    """A line as the difference of two runs; negative beyond rounding fails."""
    value = larger - smaller
    if value < -ROUNDING * max(abs(larger), abs(smaller)):
        raise ValueError(f"{name}: negative ({larger:g} less {smaller:g})")
    return max(value, 0.0)


def split(bench, ideal_reference, ideal_vbn):
    """Tail noise lines at the offset, A^2/Hz, from the three runs."""
    if ideal_vbn[WHITE] > FLAT * ideal_vbn[FLAT_ABOVE]:
        raise ValueError(f"tail noise not flat at {WHITE:g} Hz: {ideal_vbn[WHITE]:g} against {ideal_vbn[FLAT_ABOVE]:g} A^2/Hz")
    white = ideal_vbn[WHITE]
    return {"tail_white": white,
            "tail_flicker": difference(ideal_vbn[OFFSET], white, "tail flicker"),
            "vbn": difference(ideal_reference[OFFSET], ideal_vbn[OFFSET], "VBN path"),
            "reference": difference(bench[OFFSET], ideal_reference[OFFSET], "bench reference")}


def sideband(slope, density, offset=OFFSET):
    """Phase noise (dBc/Hz) of a low-frequency source: pushing in Hz per unit, density in unit^2/Hz."""
    power = slope ** 2 * density / (2 * offset ** 2)

    # Every line has a real source, so one that rounds to nothing means a source went noiseless.
    if not power > 0:
        raise ValueError(f"a line has no power ({slope:g}, {density:g})")
    return 10 * math.log10(power)


def total(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        point, noise = all_modes(folder, header, netlist, CODE)
        lines = split(*(noise[mode] for mode in MODES))
        push = pushing(folder, header, netlist, CODE)

        # The frequency falls as the pair's current rises, because the pair's capacitance grows with
        # the swing. A rise means the injection or the pairing of runs is wrong.
        if not push["current"] < 0:
            raise ValueError(f"the frequency rises with the tail current ({push['current'] * 1e-9:g} MHz/mA)")

        # LINES AT THE OFFSET
        # A filter on VBN adds its resistor's line here.
        levels = {name: sideband(push["current"], density) for name, density in lines.items()}
        levels["supply"] = sideband(push["supply"], SUPPLY_NOISE ** 2)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: lfnoise: {error}", file=sys.stderr)
        return 2

    found = {"push_i_mhz_ma": abs(push["current"]) * 1e-9, "push_v_mhz_v": abs(push["supply"]) * 1e-6,
             "fosc_ghz": push["fosc"] / 1e9, "itail_ma": push["itail"] * 1e3, "drift_pct": push["drift_pct"],
             "vbn_v": point["vbn"], "ibias_ua": point["reference"] * 1e6}
    found.update({f"{name}_a2hz": density for name, density in lines.items()})
    found["tail_total_a2hz"] = noise["bench"][OFFSET]
    found.update({f"lf_{name}_dbc": level for name, level in levels.items()})
    found["lf_total_dbc"] = total(levels.values())
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
