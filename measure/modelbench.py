"""The model bench: the Verilog-A model's parameters from block runs at one corner, and its frequency
against the extracted core at codes 0, 16 and 31."""

import concurrent.futures
import functools
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import corerun, figures, model, trim, wave
from .model import BITS, CODES, PAIRS, capacitance, conductance, tanh_conductance

ROOT = corerun.ROOT
COMPARED = (0, 16, 31)
# Driven once more, at one amplitude, in the last round: the pair's terms do not follow the tail
# current alone, and the trim works among the middle codes. CI drives the nominal code alone; make
# model-typical, whose parameter set the trim uses, drives all seven.
EXTRA = tuple(int(code) for code in os.environ.get("ALYTO_MODEL_EXTRA", "12").split())
# make model-checks compares the model with the core at these codes too.
CHECKED = tuple(int(code) for code in os.environ.get("ALYTO_MODEL_CHECK", "").split())
F_AC = 2.44e9
# The core bench's own step, T/100 at 2.5 GHz, in the core and the model runs alike; make model-checks
# halves it in both.
TMAX = float(os.environ.get("ALYTO_MODEL_TMAX", "4e-12"))
CORE_TMAX = TMAX if "ALYTO_MODEL_TMAX" in os.environ else None
# The recorded checks of make model-checks leave the buffer and divider out of the block runs (not the
# core's), to show what the model would miss without them.
WITH_BUFFER = os.environ.get("ALYTO_MODEL_BUFFER", "1") == "1"
SWING_RATIO = 0.85  # the second drive amplitude, for the amplitude term
ROUNDS = 5
CONVERGED_F, CONVERGED_A = 1e-3, 0.01
KICK = 0.5e-3  # differential current pulse that starts the model near full swing
SETTLED, STOP = 100e-9, 150e-9  # the core bench's window
MODEL_STOP = 45e-9
# A drive started from the operating point shifts the tail node, and Cgd carries the step onto the
# tail legs' gates, which their pass gates pull back to VBN on a 30 ns time constant at slow_cold:
# 60 ns after the onset the conductance was still 1.2% off its value at 140 ns. So every driven run
# starts its bias nodes where the core run at the same code left them, averaged over the core's
# window, and then settles for 5 ns only. At slow_cold, code 31, its first 16 cycles read the
# admittance of the 140 ns run within that run's own scatter from window to window (0.1% in
# capacitance, 1% in loss). The window holds whole periods of ACT (8 cycles), whose current reaches
# the tank through the buffer.
DRIVE_SETTLE, DRIVE_CYCLES = 5e-9, 16
BIAS_NODES, BIT_NODES, bias_nodes = corerun.BIAS_NODES, corerun.BIT_NODES, corerun.bias_nodes


# BLOCK DECKS
def blocks(header, netlist, code, power_down, buffer=True):
    """Bias, core, buffer and divider as in the core bench, the tank nodes reached through ammeters."""
    text = f"""* {{title}}
.include {header}
.include {netlist}
.include {ROOT / 'ip/spiral.sp'}
.include {ROOT / 'benches/drive.sp'}
.param code={code} iref=20u
VPD pdsrc 0 {{{power_down}*vdd}}
RPD pdsrc pd 50

* TANK
* The centre taps have their own supply, whose current is the tail's.
VTAP tap 0 {{vdd}}
XLP tp tap 0 spiral
XLN tn tap 0 spiral
VIP tp tpc 0
VIN tn tnc 0

* MACRO BLOCKS
XBIAS ibias pd vbn pdb vdd 0 alyto_bias
XCORE tpc tnc vbn code0 code1 code2 code3 code4 vdd 0 alyto_core
XBUF tpc tnc pd pdb ckp ckn vdd 0 alyto_buffer
XDIV ckp ckn pd divi divq act vdd 0 alyto_div2

* OUTPUT LOADS
XLDI divi 0 0 vload vload ldi sky130_fd_sc_hd__inv_1
XLDQ divq 0 0 vload vload ldq sky130_fd_sc_hd__inv_1
XLDA act 0 0 vload vload lda sky130_fd_sc_hd__inv_1
CLDI divi 0 10f
CLDQ divq 0 10f
CLDA act 0 10f
"""
    if buffer:
        return text
    return "\n".join(line for line in text.split("\n") if not line.startswith(("XBUF", "XDIV", "XLD", "CLD"))) + "\n"


def rows(output, tag, width):
    found = {}
    for words in (line.split() for line in output.split("\n")):
        if words and words[0] == tag:
            if len(words) != width + 2:
                raise ValueError(f"garbled {tag} line: {' '.join(words)}")
            found[int(words[1])] = [float(word) for word in words[2:]]
    return found


def tail_off_deck(header, netlist, codes, power_down):
    return blocks(header, netlist, 0, power_down, WITH_BUFFER).replace("{title}", "small signal") + f"""VDRV tp tn dc 0 ac 1
.control
set num_threads=1
foreach c {' '.join(str(code) for code in codes)}
  alterparam code=$c
  reset
  ac lin 1 {F_AC:g} {F_AC:g}
  let y = i(vip) / (v(tp) - v(tn))
  let yr = real(y)
  let yi = imag(y)
  echo acrow $c $&yr $&yi
  destroy
end
.endc
.end
"""


def tail_off(folder, header, netlist, codes):
    """Differential admittance of the blocks at F_AC with the tail off, at each code."""
    found = rows(corerun.simulate("tail_off", tail_off_deck(header, netlist, codes, 1), folder), "acrow", 2)
    if sorted(found) != sorted(codes):
        raise ValueError(f"tail-off run printed codes {sorted(found)}")
    return {code: complex(*found[code]) for code in codes}


def tail_currents(folder, header, netlist):
    """Tail current at every code, at the balanced operating point of the tail bench's circuit."""
    text = corerun.body(ROOT / "benches/tail.sp")
    text = text[:text.index(".save")] + f""".control
set num_threads=1
foreach c {' '.join(str(code) for code in CODES)}
  alterparam code=$c
  reset
  op
  let itail = -i(vtap)
  echo oprow $c $&itail
  destroy
end
.endc
"""
    deck = f"* tail currents\n.include {header}\n.include {netlist}\n{text}\n.end\n"
    found = rows(corerun.simulate("tail_currents", deck, folder), "oprow", 1)
    if sorted(found) != list(CODES):
        raise ValueError(f"tail-current run printed codes {sorted(found)}")
    currents = [found[code][0] for code in CODES]
    if not all(current > 0 for current in currents):
        raise ValueError("a tail current is not positive")
    return currents


def bank_ratio(folder, header):
    """Off to on capacitance of the bank alone (schematic units), all bits alike."""
    text = corerun.body(ROOT / "benches/bank.sp")
    text = text[:text.index(".ac")] + f""".control
set num_threads=1
foreach c 0 31
  alterparam code=$c
  reset
  ac lin 1 {F_AC:g} {F_AC:g}
  let y = -i(vp) / v(tp)
  let yi = imag(y)
  echo bankrow $c $&yi
  destroy
end
.endc
"""
    found = rows(corerun.simulate("bank_alone", f"* bank alone\n.include {header}\n{text}\n.end\n", folder), "bankrow", 1)
    if sorted(found) != [0, 31] or not 0 < found[0][0] < found[31][0]:
        raise ValueError(f"bank-alone run printed {found}")
    return found[0][0] / found[31][0]


def fundamental(t, v, frequency, start, stop):
    """Complex amplitude of v at the frequency over whole cycles in [start, stop]."""
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < 4:
        raise ValueError("fewer than four whole cycles to analyse")
    end = start + cycles / frequency
    inside = (t >= start) & (t <= end)
    if inside.sum() < 50 * cycles:
        raise ValueError("too few samples per cycle")
    phasor = np.exp(-2j * np.pi * frequency * t[inside])
    return 2 * np.trapezoid(v[inside] * phasor, t[inside]) / (end - start)


@functools.cache
def node_names(netlist):
    """Each bias node as the netlist names it, the netlist read once."""
    return corerun.node_names(Path(netlist).read_text(errors="replace"))


def bias_state(folder, name, start, stop, names):
    """Mean of every bias node over a window of a run that saved them."""
    columns = wave.load(folder / f"{name}.txt", [f"v({names[node]})" for node in bias_nodes()])
    return {node: wave.average(columns["time"], columns[f"v({names[node]})"], start, stop) for node in bias_nodes()}


def state_at(states, currents, code):
    """Bias state for a code without a core run: each bit's nodes from a run where that bit is in the
    same state, the shared nodes from the run nearest in tail current."""
    nearest = min(states, key=lambda run: abs(currents[run] - currents[code]))
    found = {node: states[nearest][node] for node in BIAS_NODES}
    for bit in range(BITS):
        alike = [run for run in states if run >> bit & 1 == code >> bit & 1]
        if not alike:
            raise ValueError(f"no core run has bit {bit} as code {code} has it")
        source = min(alike, key=lambda run: abs(currents[run] - currents[code]))
        found |= {node.format(bit=bit): states[source][node.format(bit=bit)] for node in BIT_NODES}
    return found


def driven(folder, header, netlist, code, amplitude, frequency, tag, state):
    """Fundamental admittance of the blocks driven at this amplitude and frequency with the tail on,
    their bias nodes started at state."""
    stop = DRIVE_SETTLE + DRIVE_CYCLES / frequency
    names = node_names(netlist)
    start = "".join(f".ic v({names[node]})={value:.6f}\n" for node, value in state.items())
    deck = blocks(header, netlist, code, 0, WITH_BUFFER).replace("{title}", f"driven {tag}") + f"""VDRV tp tn dc 0 sin(0 {amplitude:.6g} {frequency:.8g})
{start}.save v(tp) v(tn) i(vip) i(vin)
.options klu
.tran 1p {stop:.6g} 0 {TMAX:g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {tag}.txt v(tp) v(tn) i(vip) i(vin)
.endc
.end
"""
    corerun.simulate(tag, deck, folder)
    columns = wave.load(folder / f"{tag}.txt", ["v(tp)", "v(tn)", "i(vip)", "i(vin)"])
    t = columns["time"]
    voltage = fundamental(t, columns["v(tp)"] - columns["v(tn)"], frequency, DRIVE_SETTLE, stop)
    current = fundamental(t, (columns["i(vip)"] - columns["i(vin)"]) / 2, frequency, DRIVE_SETTLE, stop)
    return current / voltage


def tail_on(folder, header, netlist, codes):
    """Small-signal differential admittance of the blocks at F_AC with the tail on."""
    deck = tail_off_deck(header, netlist, codes, 0).replace("acrow", "onrow")
    found = rows(corerun.simulate("tail_on", deck, folder), "onrow", 2)
    if sorted(found) != sorted(codes):
        raise ValueError(f"tail-on run printed codes {sorted(found)}")
    return {code: complex(*found[code]) for code in codes}


# PARAMETERS
def bank_terms(code):
    """The bank's basis at a code: a constant, each bit on, and each pair of bits in different states."""
    bits = [code >> bit & 1 for bit in range(BITS)]
    return [1.0, *bits, *(float(bits[low] != bits[high]) for low, high in PAIRS)]


def fit_bank(off, ratio):
    """Fixed part, per-bit on and off capacitance and loss, and the coupling between bits, from every code."""
    omega = 2 * np.pi * F_AC
    basis = np.array([bank_terms(code) for code in CODES])
    capacitance_ = np.array([off[code].imag / omega for code in CODES])
    loss = np.array([off[code].real for code in CODES])
    c_terms, *_ = np.linalg.lstsq(basis, capacitance_, rcond=None)
    g_terms, *_ = np.linalg.lstsq(basis[:, :1 + BITS], loss, rcond=None)
    params = {"c_fit_residual": float(np.max(np.abs(basis @ c_terms - capacitance_)))}
    for bit in range(BITS):
        step = c_terms[1 + bit]
        if not step > 0:
            raise ValueError(f"bit {bit} adds no capacitance")
        params[f"coff{bit}"] = step * ratio / (1 - ratio)
        params[f"con{bit}"] = params[f"coff{bit}"] + step
        params[f"goff{bit}"] = 0.0
        params[f"gon{bit}"] = g_terms[1 + bit]
    for (low, high), value in zip(PAIRS, c_terms[1 + BITS:]):
        params[f"cx{low}{high}"] = value
    params["cfix"] = c_terms[0] - sum(params[f"coff{bit}"] for bit in range(BITS))
    params["gfix"] = g_terms[0]
    return params


def pair_terms(params, code, itail, small_signal, runs):
    """cpair, camp, gpair, ktail and vk at a compared code.

    The driven runs give the capacitance at two amplitudes (cpair and camp) and the conductance at two
    amplitudes; with the small-signal conductance of the tail-on operating point they give gpair, ktail
    and vk."""
    (a1, f1, y1), (a2, f2, y2) = runs
    base = capacitance(params | {"cpair": [0.0] * 32, "camp": [0.0] * 32}, code, 0.0)
    c1, c2 = y1.imag / (2 * np.pi * f1), y2.imag / (2 * np.pi * f2)
    camp = (c1 - c2) / (a1 ** 2 - a2 ** 2)
    cpair = c1 - base - camp * a1 ** 2
    loss = conductance(params | {"gpair": [0.0] * 32}, code)

    def linear(vk):
        matrix = np.array([[1.0, -tanh_conductance(a1, itail, vk)], [1.0, -tanh_conductance(a2, itail, vk)]])
        return np.linalg.solve(matrix, np.array([y1.real - loss, y2.real - loss]))

    def small(vk):
        gpair, ktail = linear(vk)
        return loss + gpair - ktail * itail / (2 * vk) - small_signal.real

    vk = brentq(small, 1e-3, 2.0, xtol=1e-7)
    gpair, ktail = linear(vk)
    if not ktail > 0:
        raise ValueError(f"code {code}: the driven runs give a pair current of the wrong sign")
    return {"cpair": cpair, "camp": camp, "gpair": gpair, "ktail": ktail, "vk": vk}


def single_terms(params, code, itail, run):
    """cpair and gpair at a code driven at one amplitude, its camp, ktail and vk taken from its neighbours."""
    amplitude, frequency, admittance = run
    base = capacitance(params | {"cpair": [0.0] * 32}, code, amplitude)
    loss = conductance(params | {"gpair": [0.0] * 32}, code)
    drawn = params["ktail"][code] * tanh_conductance(amplitude, itail, params["vk"][code])
    return {"cpair": admittance.imag / (2 * np.pi * frequency) - base, "gpair": admittance.real + drawn - loss}


def parameters(bank, currents, small_signal, runs, singles=None):
    """The whole parameter set: the bank's, the tail current per code and the pair's terms, which are taken
    at the driven codes and follow the tail current in between."""
    params = dict(bank, itail=list(currents))
    driven_ = {code: pair_terms(params, code, currents[code], small_signal[code], runs[code]) for code in runs}

    def spread(names):
        order = sorted(driven_, key=lambda code: currents[code])
        for name in names:
            params[name] = [float(np.interp(currents[code], [currents[c] for c in order], [driven_[c][name] for c in order]))
                            for code in CODES]

    spread(("cpair", "camp", "gpair", "ktail", "vk"))
    for code, run in (singles or {}).items():
        driven_[code] = dict(single_terms(params, code, currents[code], run))
    spread(("cpair", "gpair"))
    return params


def describe(pool, folder, header, netlist, core_jobs):
    """Block runs at this corner, iterated until each compared code is driven at the model's own point.
    The driven runs start from the bias state of the core run at the same code."""
    off_job = pool.submit(tail_off, folder, header, netlist, list(CODES))
    on_job = pool.submit(tail_on, folder, header, netlist, list(COMPARED))
    current_job = pool.submit(tail_currents, folder, header, netlist)
    ratio_job = pool.submit(bank_ratio, folder, header)
    off, small_signal, currents, ratio = off_job.result(), on_job.result(), current_job.result(), ratio_job.result()
    bank = fit_bank(off, ratio)
    bank["ratio_off_on"] = ratio
    states = {code: core_jobs[code].result()[1] for code in COMPARED}

    def drive(points, name):
        jobs = {(code, index): pool.submit(driven, folder, header, netlist, code, points[code][0] * level,
                                           points[code][1], f"{name}_{code}_{index}", states[code])
                for code in COMPARED for index, level in enumerate((1.0, SWING_RATIO))}
        return {code: [(points[code][0] * level, points[code][1], jobs[(code, index)].result())
                       for index, level in enumerate((1.0, SWING_RATIO))] for code in COMPARED}

    # FIRST GUESS
    # The committed typical set's balance lands within a few percent at any corner, so the rounds
    # start near the answer. Only the operating points come from it, never a parameter.
    typical = trim.load_typical()
    points = {code: model.balance(typical, code) for code in COMPARED}
    history = []
    for round_ in range(ROUNDS):
        runs = drive(points, f"driven_{round_}")
        params = parameters(bank, currents, small_signal, runs)
        new = {code: model.balance(params, code) for code in COMPARED}
        history.append({code: (round(new[code][0], 4), round(new[code][1] / 1e9, 5)) for code in COMPARED})
        settled = all(abs(new[c][1] / points[c][1] - 1) < CONVERGED_F and abs(new[c][0] / points[c][0] - 1) < CONVERGED_A
                      for c in COMPARED)
        if settled:
            break
        points = new
    else:
        raise ValueError(f"the describing-function points did not settle in {ROUNDS} rounds: {history}")

    # EXTRA CODES
    # The last round's runs set the parameters; the extra codes are driven once at its balance.
    extra = {code: model.balance(params, code) for code in EXTRA}
    singles = {code: pool.submit(driven, folder, header, netlist, code, *extra[code], f"driven_extra_{code}",
                                 state_at(states, currents, code)) for code in EXTRA}
    params = parameters(bank, currents, small_signal, runs, {code: (*extra[code], singles[code].result()) for code in EXTRA})
    final = {code: model.balance(params, code) for code in COMPARED}
    params["rounds"] = round_ + 1
    params["final_shift_pct"] = max(abs(final[c][1] / points[c][1] - 1) * 100 for c in COMPARED)
    return params, final


# TRANSIENTS: CORE AND MODEL
def kicked(folder, name, text, start, stop, probes=""):
    """Run a deck whose tank starts from a current kick; frequency and amplitude of the settled swing.
    The probes are saved beside the tank nodes."""
    deck = text + f"""IKICK tp tn pwl(0 0 0.1n {KICK:g} 0.3n {KICK:g} 0.4n 0)
.save v(tp) v(tn) {probes}
.options klu
.tran 1p {stop:g} 0 {TMAX:g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(tp) v(tn) {probes}
.endc
.end
"""
    corerun.simulate(name, deck, folder)
    columns = wave.load(folder / f"{name}.txt", ["v(tp)", "v(tn)"])
    return settled_swing(columns["time"], columns["v(tp)"] - columns["v(tn)"], start, stop)


def settled_swing(t, v, start, stop):
    """Frequency and amplitude from start to the end of the run, and the frequency's drift in percent
    from the first half of that window to the second."""
    middle = (start + stop) / 2
    drift = (wave.frequency(t, v, middle, stop, cycles=10) / wave.frequency(t, v, start, middle, cycles=10) - 1) * 100
    return wave.frequency(t, v, start), wave.amplitude(t, v, start), drift


def core_run(folder, header, netlist, code):
    """The core bench's run at a code, shared with the core and trim benches: settled frequency,
    amplitude and drift over the core bench's window, and the bias state over the same window."""
    corerun.core(code, folder, header, netlist, tmax=CORE_TMAX, probed=True)
    columns = wave.load(folder / f"core_{code}.txt", ["v(tp)", "v(tn)"])
    found = settled_swing(columns["time"], columns["v(tp)"] - columns["v(tn)"], SETTLED, STOP)
    return found, bias_state(folder, f"core_{code}_bias", SETTLED, STOP, node_names(netlist))


def model_run(folder, header, params, code):
    """The Verilog-A model across the two spirals at one code."""
    text = f"""* model at code {code}
.include {header}
.include {ROOT / 'ip/spiral.sp'}
{model.card(params, code)}VTAP tap 0 {{vdd}}
XLP tp tap 0 spiral
XLN tn tap 0 spiral
NOSC tp tn osc
"""
    return kicked(folder, f"model_{code}", text, MODEL_STOP - 20e-9, MODEL_STOP)


def steps(curve):
    """Largest step near 2.44 GHz (codes whose ends lie within 2.30 to 2.60 GHz) and smallest step, MHz."""
    differences = [curve[code] - curve[code + 1] for code in range(len(curve) - 1)]
    near = [difference for code, difference in enumerate(differences) if min(curve[code], curve[code + 1]) >= 2.30e9
            and max(curve[code], curve[code + 1]) <= 2.60e9]
    if not near:
        raise ValueError("no step of the curve lies within 2.30 to 2.60 GHz")
    return max(near) / 1e6, min(differences) / 1e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        with concurrent.futures.ThreadPoolExecutor(corerun.parallel_runs()) as pool:
            core_jobs = {code: pool.submit(core_run, folder, header, netlist, code) for code in COMPARED + CHECKED}
            params, points = describe(pool, folder, header, netlist, core_jobs)
            model_jobs = {code: pool.submit(model_run, folder, header, params, code) for code in CODES}
            transients = {code: model_jobs[code].result() for code in CODES}
            curve = [transients[code][0] for code in CODES]
            core = {code: core_jobs[code].result()[0] for code in COMPARED + CHECKED}
        largest, smallest = steps(curve)
    except (RuntimeError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 2

    errors = {code: (curve[code] / core[code][0] - 1) * 100 for code in COMPARED + CHECKED}
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    (folder / "model_curve.csv").write_text("code,model_ghz\n" + "".join(f"{code},{curve[code] / 1e9:.6f}\n" for code in CODES))
    found = {"err_pct": max(abs(errors[code]) for code in COMPARED)}
    if CHECKED:
        found["checked_err_pct"] = max(abs(errors[code]) for code in CHECKED)
    found["core_drift_pct"] = max(abs(core[code][2]) for code in core)
    for code in COMPARED + CHECKED:
        found.update({f"core_ghz_{code}": core[code][0] / 1e9, f"model_ghz_{code}": curve[code] / 1e9,
                      f"err_pct_{code}": errors[code], f"balance_ghz_{code}": model.balance(params, code)[1] / 1e9,
                      f"amp_core_v_{code}": core[code][1], f"amp_model_v_{code}": transients[code][1]})
    for code in EXTRA:
        found[f"balance_ghz_{code}"] = model.balance(params, code)[1] / 1e9
    found.update({"step_max_mhz": largest, "step_min_mhz": smallest, "rounds": params["rounds"],
                  "final_shift_pct": params["final_shift_pct"],
                  "cfix_ff": params["cfix"] * 1e15, "gfix_us": params["gfix"] * 1e6,
                  "bank_residual_ff": params["c_fit_residual"] * 1e15, "ratio_off_on": params["ratio_off_on"]})
    for bit in range(BITS):
        found.update({f"con{bit}_ff": params[f"con{bit}"] * 1e15, f"coff{bit}_ff": params[f"coff{bit}"] * 1e15,
                      f"gon{bit}_us": params[f"gon{bit}"] * 1e6})
    found.update({f"curve_ghz_{code}": curve[code] / 1e9 for code in CODES})
    for code in COMPARED:
        found.update({f"itail_ma_{code}": params["itail"][code] * 1e3, f"ktail_{code}": params["ktail"][code],
                      f"vk_v_{code}": params["vk"][code], f"cpair_ff_{code}": params["cpair"][code] * 1e15,
                      f"camp_ff_v2_{code}": params["camp"][code] * 1e15, f"gpair_us_{code}": params["gpair"][code] * 1e6})
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
