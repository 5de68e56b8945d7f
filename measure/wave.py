"""Waveform figures: frequency, amplitude, settling time, edge times."""

from pathlib import Path

import numpy as np


def load(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name; time first."""
    path = Path(path)
    lines = path.read_text().split("\n") if path.exists() else None
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: missing or empty")
    header = [word.lower() for word in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} columns named, rows do not match")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("non-finite samples or time not increasing")
    return t, v


def crossings(t, v, level=0.0, rising=True, start=None, stop=None):
    """Interpolated times at which v passes level, in one direction."""
    t, v = _check(t, v)
    d = v - level
    if rising:
        index = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        index = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    times = t[index] - d[index] * (t[index + 1] - t[index]) / (d[index + 1] - d[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, start, stop=None, level=0.0, cycles=20):
    """Mean frequency over whole cycles between rising crossings in [start, stop]."""
    times = crossings(t, v, level, True, start, stop)
    if len(times) - 1 < cycles:
        raise ValueError(f"{max(len(times) - 1, 0)} whole cycles in the window, {cycles} needed")
    return (len(times) - 1) / (times[-1] - times[0])


def half_cycle_peaks(t, v, start=None, stop=None):
    """(time, |peak|) of each whole half cycle of v about zero."""
    t, v = _check(t, v)
    edges = np.sort(np.concatenate([crossings(t, v, 0.0, True), crossings(t, v, 0.0, False)]))
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    times, peaks = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (t > left) & (t < right)
        if not inside.any():
            continue
        place = np.argmax(np.abs(v[inside]))
        times.append(t[inside][place])
        peaks.append(abs(v[inside][place]))
    return np.array(times), np.array(peaks)


def amplitude(t, v, start, stop=None, cycles=20):
    """Smallest settled peak, positive or negative, over the window."""
    times, peaks = half_cycle_peaks(t, v, start, stop)
    if len(peaks) < 2 * cycles:
        raise ValueError(f"{len(peaks)} half cycles in the window, {2 * cycles} needed")
    return float(peaks.min())


def settle_time(t, v, final, fraction=0.9, after=0.0):
    """First time after `after` at which the half-cycle peak envelope reaches fraction of final."""
    if not final > 0:
        raise ValueError("the final amplitude must be positive")
    times, peaks = half_cycle_peaks(t, v, after)
    reached = np.flatnonzero(peaks >= fraction * final)
    if not len(reached):
        raise ValueError(f"the envelope never reaches {fraction:.0%} of {final:g}")
    return float(times[reached[0]])


def final_amplitude(t, v, start, stop=None):
    """Median half-cycle peak over a settled window."""
    times, peaks = half_cycle_peaks(t, v, start, stop)
    if len(peaks) < 10:
        raise ValueError(f"{len(peaks)} half cycles in the settled window, 10 needed")
    return float(np.median(peaks))


def average(t, v, start, stop):
    """Time average of v over [start, stop], by the trapezoid rule on the samples inside."""
    t, v = _check(t, v)
    inside = (t >= start) & (t <= stop)
    if not stop > start or inside.sum() < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g}")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def first_rise(t, v, level, after):
    """First rising crossing of level after a time; ValueError if there is none."""
    times = crossings(t, v, level, True, after)
    if not len(times):
        raise ValueError(f"no rising edge through {level:g} after {after:g}")
    return float(times[0])
