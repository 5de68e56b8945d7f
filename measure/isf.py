"""Phase noise at 1 MHz from the impulse sensitivity function of the tank, the tail node and the pair."""

import concurrent.futures
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import corerun, figures, lfnoise, resonance, spice, wave
from .modelbench import KICK, TMAX, blocks, kicked, rows, tail_off
from .pnoise import BOLTZMANN

CODE = 12
OFFSET = lfnoise.OFFSET
PHASES = 16
FIRST = 50e-9  # first injection, once the cycle is steady to 0.01% at tt
STEADY = 0.1  # percent, frequency and amplitude over the two windows before the first injection
SLOT = 32  # cycles from one injection to the next
READ = (20, 30)  # reading window, cycles after an injection
CHARGE = 4e-15  # about 1% of the tank's charge swing
LEVELS = (0.5, 2.0)
RAMP, FLAT = 2e-12, 6e-12  # injected pulse, 10 ps in all
BIAS_POINTS = 64

# Each node's source runs from the first net to the second, so its charge goes into the second. The
# tank's is differential; the pair's is the channel of the device whose drain is TP (M1).
NODES = {"tank": ("tn", "tp"), "tail": ("0", "xcore.tail"), "pair": ("tp", "xcore.tail")}
# Every phase in turn, and every other phase for the charge levels. Each deck holds the sources of
# every schedule, at zero where unused, so that all runs share one set of time-step breakpoints.
SCHEDULES = {"full": list(range(PHASES)), "even": list(range(0, PHASES, 2))}
SOURCES = (("tank", "full"), ("tail", "full"), ("pair", "full"), ("tank", "even"), ("tail", "even"))
RUNS = {"reference": None, "tank": ("tank", "full", 1.0), "tail": ("tail", "full", 1.0), "pair": ("pair", "full", 1.0),
        **{f"{node}_{level:g}": (node, "even", level) for node in ("tank", "tail") for level in LEVELS}}


# SCHEDULE
def centres(schedule, period):
    """Centre time of each injection of a schedule."""
    return [FIRST + (slot * SLOT + SCHEDULES[schedule][slot] / PHASES) * period for slot in range(len(SCHEDULES[schedule]))]


def stop_time(schedule, period):
    return centres(schedule, period)[-1] + (READ[1] + 1) * period


def pulses(times, current):
    """PWL text of a train of trapezoidal pulses of this height, centred on the times."""
    half = RAMP + FLAT / 2
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - half:.6e} 0", f"{centre - FLAT / 2:.6e} {current:g}",
                   f"{centre + FLAT / 2:.6e} {current:g}", f"{centre + half:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulse_charge(current):
    return current * (FLAT + RAMP)


def injected_deck(header, netlist, name, run, period):
    """The core deck kicked as the model bench kicks it, with every schedule's sources and one live."""
    text = blocks(header, netlist, CODE, 0).replace("{title}", f"impulse sensitivity, {name}")
    lines = [f"IKICK tp tn pwl(0 0 0.1n {KICK:g} 0.3n {KICK:g} 0.4n 0)"]
    for node, schedule in SOURCES:
        live = run is not None and run[:2] == (node, schedule)
        current = CHARGE * run[2] / pulse_charge(1.0) if live else 0.0
        start, end = NODES[node]
        lines.append(f"IINJ_{node}_{schedule} {start} {end} {pulses(centres(schedule, period), current)}")
    stop = max(stop_time(schedule, period) for schedule in SCHEDULES) if run is None else stop_time(run[1], period)
    return text + "\n".join(lines) + f"""
.save v(tp) v(tn) v(xcore.tail)
.options klu
.tran 1p {stop:.6e} 0 {TMAX:g}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(tp) v(tn) v(xcore.tail)
.endc
.end
"""


def transient(folder, header, netlist, name, run, period):
    """Time, TP, TN and tail voltages of one run."""
    corerun.simulate(f"isf_{name}", injected_deck(header, netlist, f"isf_{name}", run, period), folder)
    columns = wave.load(folder / f"isf_{name}.txt", ["v(tp)", "v(tn)", "v(xcore.tail)"])
    return columns["time"], columns["v(tp)"], columns["v(tn)"], columns["v(xcore.tail)"]


# READING
def edges(t, v, start, stop):
    """Zero crossings of v either way inside the window, with their direction."""
    rising = wave.crossings(t, v, 0.0, True, start, stop)
    falling = wave.crossings(t, v, 0.0, False, start, stop)
    times = np.concatenate([rising, falling])
    order = np.argsort(times)
    return times[order], np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])[order]


def shift(reference, run, start, stop, period, least=8):
    """Phase of a run against the reference over a window, rad, from crossing times; and its drift
    from the first to the second half of the window."""
    times, ways = edges(*reference, start, stop)
    if len(times) < least:
        raise ValueError(f"{len(times)} crossings between {start:g} and {stop:g} s, {least} needed")
    found, found_ways = edges(*run, start - period / 4, stop + period / 4)
    delays = []
    for moment, way in zip(times, ways):
        near = np.flatnonzero((np.abs(found - moment) < period / 4) & (found_ways == way))
        if len(near) != 1:
            raise ValueError(f"the run has no single crossing near {moment:g} s")
        delays.append(found[near[0]] - moment)
    phases = -2 * np.pi * np.array(delays) / period
    half = len(phases) // 2
    return float(phases.mean()), float(phases[half:].mean() - phases[:half].mean())


def steps(reference, run, times, period):
    """Phase step of each injection (rad), read in its window against the reference, less the reading
    before it; and the largest drift within a reading window, rad."""
    before, _ = shift(reference, run, times[0] - (READ[1] - READ[0] + 2) * period, times[0] - 2 * period, period)
    readings, drifts = [before], []
    for moment in times:
        phase, drift = shift(reference, run, moment + READ[0] * period, moment + READ[1] * period, period)
        readings.append(phase)
        drifts.append(abs(drift))
    return np.diff(readings), max(drifts)


def phases_of(reference, times):
    """Phase of each time in the reference's cycle, rad, from the last rising crossing before it."""
    rising = wave.crossings(*reference, 0.0, True)
    found = []
    for moment in times:
        index = np.searchsorted(rising, moment) - 1
        if index < 0 or index + 1 >= len(rising):
            raise ValueError(f"no whole reference cycle around {moment:g} s")
        found.append(2 * np.pi * (moment - rising[index]) / (rising[index + 1] - rising[index]))
    return np.array(found)


def steady(reference, end, span=10e-9):
    """Frequency and amplitude change (percent) between the two windows of this span before end."""
    t, v = reference
    early = wave.frequency(t, v, end - 2 * span, end - span), wave.final_amplitude(t, v, end - 2 * span, end - span)
    late = wave.frequency(t, v, end - span, end), wave.final_amplitude(t, v, end - span, end)
    return {"frequency": abs(late[0] / early[0] - 1) * 100, "amplitude": abs(late[1] / early[1] - 1) * 100,
            "fosc": late[0], "amp": late[1]}


# ISF ARITHMETIC
def periodic(phases, values):
    """Samples sorted by phase in [0, 2 pi), checked for a usable spread."""
    phases, values = np.asarray(phases, float) % (2 * np.pi), np.asarray(values, float)
    if phases.shape != values.shape or len(phases) < 8 or not np.all(np.isfinite(values)):
        raise ValueError("an ISF needs eight or more finite samples, one a phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.max(np.diff(np.append(phases, phases[0] + 2 * np.pi))) > 4 * np.pi / len(phases):
        raise ValueError("the samples leave a gap of more than two spacings in the cycle")
    return phases, values


def series(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.stack(columns, axis=-1)


def interpolate(phases, values, at):
    """A periodic function between its samples, from the Fourier series that fits them."""
    phases, values = periodic(phases, values)
    harmonics = (len(phases) - 1) // 2
    terms, *_ = np.linalg.lstsq(series(phases, harmonics), values, rcond=None)
    return series(np.asarray(at, float), harmonics) @ terms


def harmonic(phases, values, k):
    """Complex Fourier coefficient k of a periodic function from its samples (trapezoid over the cycle)."""
    phases, values = periodic(phases, values)
    closed = np.append(phases, phases[0] + 2 * np.pi)
    product = np.append(values, values[0]) * np.exp(-1j * k * closed)
    return complex(np.trapezoid(product, closed) / (2 * np.pi))


def mean_square(phases, values):
    phases, values = periodic(phases, values)
    closed = np.append(phases, phases[0] + 2 * np.pi)
    return float(np.trapezoid(np.append(values, values[0]) ** 2, closed) / (2 * np.pi))


def sideband(weighted, charge, offset=OFFSET):
    """Phase noise (dBc/Hz) of a noise density already weighted by the ISF's square (A^2/Hz)."""
    power = weighted / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)
    if not power > 0:
        raise ValueError(f"a noise term has no power ({weighted:g} A^2/Hz)")
    return 10 * math.log10(power)


def linearity(phases, gamma, other_phases, other_gamma):
    """Worst difference of a second ISF from the first at its own phases, as a share of the first's peak."""
    return float(np.max(np.abs(np.asarray(other_gamma) - interpolate(phases, gamma, other_phases))) / np.max(np.abs(gamma)))


# PAIR NOISE
def fingers(netlist):
    """Device lines of the pair device whose drain is TP (gate TN, source the tail), its nets renamed
    d, g, s and 0; as the extraction gives them or as the schematic's one device."""
    inside, found = False, []
    for line in spice.lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "alyto_core"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "xXmM" and "nfet_01v8" in words[5].lower():
            nets = [word.lower() for word in words[1:5]]
            if nets[1] == "tn" and {nets[0], nets[2]} == {"tp", "tail"}:
                names = {"tp": "d", "tn": "g", "tail": "s"}
                found.append(" ".join([f"XF{len(found)}", names[nets[0]], "g", names[nets[2]], "0", *words[5:]]))
    if not found:
        raise ValueError("the netlist's alyto_core has no pair device with its gate on TN")
    return found


def pair_noise(folder, header, netlist, biases, frequency):
    """Drain current noise (A^2/Hz) of the TP-side pair device held at each (drain, gate, source) bias."""
    control = "".join(f"""alterparam vd={drain:.6f}
alterparam vg={gate:.6f}
alterparam vs={source:.6f}
reset
noise v(idrain) vnin lin 1 {frequency:.9g} {frequency:.9g}
let density = onoise_spectrum * onoise_spectrum
echo noiserow {index} $&density
destroy all
""" for index, (drain, gate, source) in enumerate(biases))

    # .noise needs an input with an AC value; this one drives nothing.
    deck = f"""* pair device noise over the cycle
.include {header}
.param vd=0 vg=0 vs=0
VD d 0 dc {{vd}}
VG g 0 dc {{vg}}
VS s 0 dc {{vs}}
{chr(10).join(fingers(Path(netlist).read_text(errors="replace")))}
HDRAIN idrain 0 VD 1
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
.control
set num_threads=1
{control}.endc
.end
"""
    found = rows(corerun.simulate("isf_pair_noise", deck, folder), "noiserow", 1)
    if sorted(found) != list(range(len(biases))) or not all(found[index][0] >= 0 for index in found):
        raise ValueError(f"the pair-noise run printed {len(found)} of {len(biases)} densities")
    return np.array([found[index][0] for index in range(len(biases))])


def cycle_biases(columns, end):
    """(TP, TN, tail) voltages at evenly spaced phases of the last whole cycle before end."""
    t, tp, tn, tail = columns
    rising = wave.crossings(t, tp - tn, 0.0, True, None, end)
    if len(rising) < 2:
        raise ValueError("no whole cycle before the first injection")
    moments = rising[-2] + np.arange(BIAS_POINTS) / BIAS_POINTS * (rising[-1] - rising[-2])
    return [tuple(np.interp(moment, t, column) for column in (tp, tn, tail)) for moment in moments]


# RUN
def simulations(folder, header, netlist):
    """Every simulation, side by side on the free cores: the start run that times the schedule, the
    transients, the tank's loss with the tail off, and the tail's noise and current share from lfnoise."""
    with concurrent.futures.ThreadPoolExecutor(corerun.parallel_runs()) as pool:
        text = blocks(header, netlist, CODE, 0).replace("{title}", f"core at code {CODE}")
        start = pool.submit(kicked, folder, "isf_start", text, FIRST - 25e-9, FIRST - 10e-9)
        off = pool.submit(tail_off, folder, header, netlist, [CODE])

        def low_frequency():
            _, noise = lfnoise.all_modes(folder, header, netlist, CODE)
            return noise, lfnoise.tail_shift(folder, header, netlist, CODE, lfnoise.STEP_CURRENT)

        low = pool.submit(low_frequency)
        planned = 1 / start.result()[0]
        jobs = {name: pool.submit(transient, folder, header, netlist, name, run, planned) for name, run in RUNS.items()}
        waves = {name: job.result() for name, job in jobs.items()}
        noise, (pushed, taken) = low.result()
        return planned, waves, off.result()[CODE], noise, (pushed - taken) / (2 * lfnoise.STEP_CURRENT)


def measure(folder, header, netlist, kelvin):
    planned, waves, blocks_off, noise, share = simulations(folder, header, netlist)

    # STEADY CYCLE
    t, tp, tn, _ = waves["reference"]
    reference = (t, tp - tn)
    settled = steady(reference, FIRST - 2 * planned)
    if max(settled["frequency"], settled["amplitude"]) > STEADY:
        raise ValueError(f"the cycle is not steady before the first injection: frequency {settled['frequency']:.3g}%, "
                         f"amplitude {settled['amplitude']:.3g}%")
    f0, amplitude = settled["fosc"], settled["amp"]
    cdiff = resonance.capacitance(f0) / 2
    qmax = cdiff * amplitude

    # ISF OF EACH NODE
    gamma, phases, drift = {}, {}, 0.0
    for name, run in RUNS.items():
        if run is None:
            continue
        node, schedule, level = run
        times = centres(schedule, planned)
        t, tp, tn, _ = waves[name]
        found, wander = steps(reference, (t, tp - tn), times, 1 / f0)
        phases[name] = phases_of(reference, times)
        gamma[name] = found * qmax / (CHARGE * level)
        drift = max(drift, wander / np.max(np.abs(found)))
    worst = max(linearity(phases[node], gamma[node], phases[f"{node}_{level:g}"], gamma[f"{node}_{level:g}"])
                for node in ("tank", "tail") for level in LEVELS)

    # TANK LOSS
    conductance = blocks_off.real + resonance.differential_admittance(f0).real
    if not conductance > 0:
        raise ValueError(f"the tank has no loss ({conductance:g} S)")
    tank_rms = math.sqrt(mean_square(phases["tank"], gamma["tank"]))
    lines = {"tank": sideband(tank_rms ** 2 * 4 * BOLTZMANN * kelvin * conductance, qmax)}

    # PAIR CHANNEL NOISE OVER THE CYCLE
    # Each device's drain noise moves charge from its drain to the tail. The TN-side device sees the
    # TP side's bias and ISF half a cycle later.
    biases = cycle_biases(waves["reference"], FIRST - 2 * planned)
    both = [(drain, gate, source) for drain, gate, source in biases] + [(gate, drain, source) for drain, gate, source in biases]
    density = pair_noise(folder, header, netlist, both, f0)
    cycle = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    own, mirrored = interpolate(phases["pair"], gamma["pair"], cycle), interpolate(phases["pair"], gamma["pair"], cycle + np.pi)
    weighted = np.mean(own ** 2 * density[:BIAS_POINTS] + mirrored ** 2 * density[BIAS_POINTS:])
    lines["pair"] = sideband(weighted, qmax)
    peak = np.max(density[:BIAS_POINTS])
    tank_half = interpolate(phases["tank"], gamma["tank"], cycle) / 2
    through_tank = np.mean(tank_half ** 2 * (density[:BIAS_POINTS] + density[BIAS_POINTS:]))
    effective = math.sqrt(np.mean(own ** 2 * density[:BIAS_POINTS]) / peak)

    # TAIL NOISE
    # The tail's own white noise reaches the pair's current through the share that lfnoise measures;
    # the ISF wants the noise at the node, before it.
    low = lfnoise.split(*(noise[mode] for mode in lfnoise.MODES))
    dc = harmonic(phases["tail"], gamma["tail"], 0).real
    second = abs(harmonic(phases["tail"], gamma["tail"], 2))
    lines["tail_2f"] = sideband(2 * second ** 2 * low["tail_white"] / share ** 2, qmax)
    pushing = dc / (2 * np.pi * qmax) / share
    if not pushing < 0:
        raise ValueError(f"the tail ISF's dc term gives a frequency that rises with the tail current ({dc:g})")
    levels = {name: lfnoise.sideband(pushing, value) for name, value in low.items()}

    # FIGURES
    # signoff sim shows the first 30 figures of a command bench, which is all that make isf records,
    # so the results and their checks come first.
    white = lfnoise.total(lines.values())
    summary = {"isf_total_dbc": lfnoise.total([white, *levels.values()]), "isf_white_dbc": white}
    summary.update({f"isf_{name}_dbc": level for name, level in lines.items()})
    summary.update({f"isf_lf_{name}_dbc": level for name, level in levels.items()})
    summary.update({"isf_lf_tail_total_dbc": lfnoise.total(levels.values()), "isf_push_i_mhz_ma": abs(pushing) * 1e-9,
                    "isf_noise_factor": 10 ** ((white - lines["tank"]) / 10), "isf_fosc_ghz": f0 / 1e9,
                    "isf_amp_diff_v": amplitude, "isf_cdiff_ff": cdiff * 1e15, "isf_qmax_fc": qmax * 1e15,
                    "isf_tank_gamma_rms": tank_rms, "isf_tail_gamma_dc": dc, "isf_tail_gamma_2f": 2 * second,
                    "isf_pair_gamma_eff_rms": effective, "isf_linearity_pct": worst * 100,
                    "isf_window_drift_pct": drift * 100, "isf_steady_f_pct": settled["frequency"],
                    "isf_steady_amp_pct": settled["amplitude"], "isf_rp_diff_ohm": 1 / conductance,
                    "isf_pair_half_tank_dbc": sideband(through_tank, qmax)})
    detail = {"isf_tail_share": share, "isf_tank_gamma_peak": float(np.max(np.abs(gamma["tank"]))),
              "isf_tank_gamma_dc": harmonic(phases["tank"], gamma["tank"], 0).real,
              "isf_pair_gamma_rms": math.sqrt(mean_square(phases["pair"], gamma["pair"])), "isf_pair_noise_peak_a2hz": peak}
    detail.update({f"isf_phase_deg_{index}": value for index, value in enumerate(np.degrees(phases["tank"]))})
    for name in ("tank", "tail", "pair"):
        detail.update({f"isf_{name}_gamma_{index}": value for index, value in enumerate(gamma[name])})
    return summary, detail


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    began = time.monotonic()
    try:
        summary, detail = measure(folder, header, netlist, kelvin)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: isf: {error}", file=sys.stderr)
        return 2
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = {"isf_cpu_min": (used.ru_utime + used.ru_stime) / 60, "isf_wall_min": (time.monotonic() - began) / 60}
    figures.report(summary | cost | detail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
