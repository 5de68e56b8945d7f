"""Phase noise at 1 MHz, an estimate from .noise in Leeson's form.

ngspice has no periodic noise analysis, so the noise factor comes from a linear .noise run at the
balanced operating point, and the loaded Q and tank resistance from an AC run with the tail off.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import corerun, figures

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
CODE = 16


def macro(header, netlist, spiral, power_down):
    """The core bench's blocks around one operating point, without a transient or seed."""
    return f"""* {spiral} operating point
.include {header}
.include {netlist}
.include {corerun.ROOT / 'benches/drive.sp'}
{spiral_text(spiral)}
.param code={CODE} iref=20u
VPD pd 0 {{{power_down}*vdd}}
XLP tp vdd 0 {spiral}
XLN tn vdd 0 {spiral}
XBIAS ibias pd vbn pdb vdd 0 alyto_bias
XCORE tp tn vbn code0 code1 code2 code3 code4 vdd 0 alyto_core
XBUF tp tn pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f
"""


def spiral_text(name):
    """The spiral model as committed, or a copy whose resistors make no noise."""
    text = (corerun.ROOT / "ip/spiral.sp").read_text()
    if name == "spiral":
        return text
    text = re.sub(r"(?m)^(\.subckt|\.ends) spiral\b", rf"\1 {name}", text)
    return re.sub(r"(?m)^(R\w+ .*)$", r"\1 noisy=0", text)


def loaded_tank(folder, header, netlist):
    """Differential parallel resistance and loaded Q of the tank, tail off."""
    deck = macro(header, netlist, "spiral", 1) + """IAC tp tn dc 0 ac 1
.ac lin 801 1.6e9 3.6e9
.control
run
wrdata tank_ac.txt mag(v(tp,tn))
.endc
.end
"""
    corerun.simulate("tank_ac", deck, folder)
    table = np.loadtxt(folder / "tank_ac.txt")
    frequency, magnitude = table[:, 0], table[:, 1]
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise ValueError("the tank resonance lies outside the AC sweep")
    above = np.flatnonzero(magnitude >= magnitude[peak] / math.sqrt(2))
    bandwidth = frequency[above[-1]] - frequency[above[0]]
    return magnitude[peak], frequency[peak] / bandwidth


def output_noise(folder, header, netlist, spiral, frequency):
    # .noise needs an input source with an AC value; this one is connected to nothing else.
    deck = macro(header, netlist, spiral, 0) + f"""VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
.control
noise v(tp,tn) vnin lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let spectrum = onoise_spectrum
print spectrum
.endc
.end
"""
    found = re.findall(r"(?m)^spectrum\s*=\s*(\S+)", corerun.simulate(f"noise_{spiral}", deck, folder))
    if not found:
        raise ValueError(f"the .noise run with {spiral} printed no spectrum")
    return float(found[-1]) ** 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        oscillation = corerun.core(CODE, folder, header, netlist)
        f0, amplitude = oscillation["fosc_ghz"] * 1e9, oscillation["amp_diff_v"]
        resistance, q_loaded = loaded_tank(folder, header, netlist)
        total = output_noise(folder, header, netlist, "spiral", f0)
        without_tank = output_noise(folder, header, netlist, "spiral_quiet", f0)
        if not total > without_tank >= 0:
            raise ValueError(f"the tank adds no noise ({total:g} against {without_tank:g} V2/Hz)")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: pnoise: {error}", file=sys.stderr)
        return 2
    factor = total / (total - without_tank)
    power = (amplitude / math.sqrt(2)) ** 2 / resistance
    leeson = 2 * factor * BOLTZMANN * kelvin / power * (1 + (f0 / (2 * q_loaded * OFFSET)) ** 2)
    figures.report({"fosc_ghz": f0 / 1e9, "amp_diff_v": amplitude, "rp_diff_ohm": resistance, "q_loaded": q_loaded,
                    "noise_factor": factor, "pn_1mhz_dbc": 10 * math.log10(leeson)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
