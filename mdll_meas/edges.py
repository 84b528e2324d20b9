"""Edge measures on sampled waveforms: crossings, period, duty cycle and phase spacing.

Times are in seconds, voltages in volts, duty cycles in percent. A measure that has too few
edges or cycles raises MeasError rather than return a figure.
"""

import re
from dataclasses import dataclass

import numpy as np

from .table import MeasError


def crossings(t, v, vdd, edge="rise", start=None, window=None, level=None, hysteresis=None, min_gap=None):
    """Times (s) where v crosses `level` (default vdd/2), rising or falling, interpolated linearly.

    An edge is one edge. A crossing counts only once the waveform has gone from below level - h/2 to above
    level + h/2 (or back), h the hysteresis (default vdd/10), and its time is the last passage through the
    level before the far threshold is reached, so ringing through the level within the band gives one
    crossing. A runt (through the level and back without reaching the far threshold) is a MeasError, as are
    two crossings closer than min_gap (s), a glitch. Rising and falling crossings alternate. Only crossings
    in [start, start + window] are kept; start defaults to the first sample, window to the rest.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasError(f"time and waveform must be 1-D of equal length >= 2 (got {t.shape}, {v.shape})")
    if edge not in ("rise", "fall"):
        raise MeasError(f"edge must be 'rise' or 'fall', not '{edge}'")
    level = vdd / 2 if level is None else level
    h = vdd / 10 if hysteresis is None else hysteresis
    if h < 0:
        raise MeasError(f"hysteresis must not be negative, not {h}")
    rises, falls = _edges(t, v, level, level - h / 2, level + h / 2)
    if min_gap:
        both = np.sort(np.concatenate([rises, falls]))
        close = np.flatnonzero(np.diff(both) < min_gap)
        if close.size:
            i = close[0]
            raise MeasError(f"glitch: crossings at {both[i]:.6e} s and {both[i + 1]:.6e} s are closer than "
                            f"{min_gap:.3e} s")
    x = rises if edge == "rise" else falls
    start = t[0] if start is None else start
    stop = np.inf if window is None else start + window
    return x[(x >= start) & (x <= stop)]


def _edges(t, v, level, lo, hi):
    """Rising and falling crossings of `level`, each confirmed by reaching the far threshold (lo, hi)."""
    above = v >= level
    step = np.flatnonzero(above[:-1] != above[1:])
    x = t[step] + (level - v[step]) / (v[step + 1] - v[step]) * (t[step + 1] - t[step])
    up = above[step + 1]

    # samples beyond a threshold, and the pairs of them that enclose an excursion
    marks = np.flatnonzero((v < lo) | (v > hi))
    if marks.size < 2:
        return np.empty(0), np.empty(0)
    high = v[marks] > hi
    a, b = marks[:-1], marks[1:]
    moved = high[:-1] != high[1:]
    first = np.searchsorted(step, a, side="left")  # level crossings between samples a and b
    last = np.searchsorted(step, b, side="left")

    # runts: back to the same threshold after crossing the level
    for i in np.flatnonzero(~moved & (b > a + 1) & (last > first)):
        k = first[i] + np.flatnonzero(up[first[i]:last[i]] != high[i])
        if k.size:
            raise MeasError(f"runt: the wave crosses the level at {x[k[0]]:.6e} s and returns without "
                            "reaching the far threshold")

    # edges: the last passage through the level in the crossing's own direction
    rises, falls = [], []
    for i in np.flatnonzero(moved):
        k = first[i] + np.flatnonzero(up[first[i]:last[i]] == high[i + 1])
        (rises if high[i + 1] else falls).append(x[k[-1]])
    return np.array(rises), np.array(falls)


@dataclass(frozen=True)
class Period:
    """Cycle periods (s) from rising edge to rising edge, their mean, min and max."""

    mean_s: float
    min_s: float
    max_s: float
    cycles: int
    periods_s: np.ndarray

    @property
    def pp_s(self):
        """Largest minus smallest cycle period (s)."""
        return self.max_s - self.min_s


def period_from_edges(edges, k):
    """Period (s) from a sorted array of same-direction edge times; at least k cycles or MeasError."""
    _check_k(k)
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    if periods.size < k:
        raise MeasError(f"period needs {k} cycles, found {periods.size} ({edges.size} edges)")
    return Period(float(periods.mean()), float(periods.min()), float(periods.max()), int(periods.size), periods)


def period(t, v, vdd, k, start=None, window=None, level=None):
    """Period (s) of v over at least k cycles, rising edge to rising edge. Returns a Period."""
    return period_from_edges(crossings(t, v, vdd, "rise", start, window, level), k)


@dataclass(frozen=True)
class Duty:
    """Duty cycle (%): high time / period per cycle, its mean, min and max."""

    mean_pct: float
    min_pct: float
    max_pct: float
    cycles: int


def duty_from_edges(rise, fall, k):
    """Duty cycle (%) from rising and falling edge times (s), mean over at least k cycles.

    Each cycle runs from one rising edge to the next; its high time ends at the first falling edge
    after its rising edge. Swapping rise and fall gives the low time, so 100 minus the duty.
    """
    _check_k(k)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size - 1 < k:
        raise MeasError(f"duty needs {k} cycles, found {max(rise.size - 1, 0)} ({rise.size} rising edges)")
    j = np.searchsorted(fall, rise[:-1], side="right")
    if np.any(j >= fall.size) or np.any(fall[np.minimum(j, fall.size - 1)] >= rise[1:]):
        raise MeasError("duty: a cycle has no falling edge between its rising edges")
    duty = (fall[j] - rise[:-1]) / np.diff(rise) * 100
    return Duty(float(duty.mean()), float(duty.min()), float(duty.max()), int(duty.size))


def duty(t, v, vdd, k, start=None, window=None, level=None):
    """Duty cycle (%) of v, high time / period, mean over at least k cycles. Returns a Duty."""
    rise = crossings(t, v, vdd, "rise", start, window, level)
    fall = crossings(t, v, vdd, "fall", start, window, level)
    return duty_from_edges(rise, fall, k)


def mean_delay(ref, tap, period_s, k, name="tap"):
    """Mean delay (s) of tap edges after reference edges, and the number of pairs.

    Each reference edge is paired with the next tap edge at or after it, which must come within one
    period (else MeasError). At least k pairs or MeasError.
    """
    _check_k(k)
    ref = np.asarray(ref, dtype=float)
    tap = np.asarray(tap, dtype=float)
    j = np.searchsorted(tap, ref, side="left")
    delay = np.append(tap, np.inf)[j] - ref
    late = np.flatnonzero(delay >= period_s)
    if late.size:
        raise MeasError(f"{name}: no edge within one period after the reference edge at {ref[late[0]]:.6e} s")
    if delay.size < k:
        raise MeasError(f"{name}: delay needs {k} edge pairs, found {delay.size}")
    return float(delay.mean()), int(delay.size)


@dataclass(frozen=True)
class Spacing:
    """One tap's mean delay (s) after the reference tap, rising and falling edges apart, and its
    error against the ideal spacing (s), wrapped into [-T/2, T/2)."""

    rise_s: float
    fall_s: float
    rise_err_s: float
    fall_err_s: float
    pairs: int

    @property
    def err_s(self):
        """The larger magnitude (s) of the rising and falling errors."""
        return max(abs(self.rise_err_s), abs(self.fall_err_s))


def phases(t, waves, ref, vdd, k, degrees=None, start=None, window=None, level=None):
    """Phase spacing of taps after a reference tap. Returns (Period of the reference, {name: Spacing}).

    `waves` maps tap names to waveforms (the reference among them). The ideal delay of a tap is
    (its degrees - the reference's degrees) / 360 * T, T the reference's mean period over at least
    k cycles; degrees come from `degrees` or else from the digits that end the name (P45 -> 45).
    Reference edges are taken in [start, start + window] and at least one period before the end of
    the data, tap edges from start to the end.
    """
    if ref not in waves:
        raise MeasError(f"reference tap '{ref}' is not among the taps")
    deg = {name: _degrees(name, degrees) for name in waves}
    ref_rise = crossings(t, waves[ref], vdd, "rise", start, window, level)
    ref_fall = crossings(t, waves[ref], vdd, "fall", start, window, level)
    per = period_from_edges(ref_rise, k)
    T = per.mean_s
    t_end = np.asarray(t)[-1]
    ref_rise = ref_rise[ref_rise + T <= t_end]
    ref_fall = ref_fall[ref_fall + T <= t_end]
    out = {}
    for name, v in waves.items():
        if name == ref:
            continue
        ideal = (deg[name] - deg[ref]) % 360 / 360 * T
        rise, n_rise = mean_delay(ref_rise, crossings(t, v, vdd, "rise", start, None, level), T, k, f"{name} rising")
        fall, n_fall = mean_delay(ref_fall, crossings(t, v, vdd, "fall", start, None, level), T, k, f"{name} falling")
        out[name] = Spacing(rise, fall, _wrap(rise - ideal, T), _wrap(fall - ideal, T), min(n_rise, n_fall))
    return per, out


def tap90_error(t, p0, p90, vdd, k, start=None, window=None, level=None):
    """Error (s) of the 90-degree tap: mean(t(P90) - t(P0)) - T/4, over at least k cycles.

    Returns (rising error, falling error, the larger magnitude).
    """
    _, out = phases(t, {"p0": p0, "p90": p90}, "p0", vdd, k, {"p0": 0, "p90": 90}, start, window, level)
    s = out["p90"]
    return s.rise_err_s, s.fall_err_s, s.err_s


def _degrees(name, degrees):
    if degrees is not None and name in degrees:
        return float(degrees[name])
    m = re.search(r"(\d+)\D*$", name)
    if m is None:
        raise MeasError(f"tap '{name}': name ends in no degrees; give its ideal phase in degrees")
    return float(m.group(1))


def _wrap(x, T):
    return (x + T / 2) % T - T / 2


def _check_k(k):
    if int(k) != k or k < 1:
        raise MeasError(f"cycle count must be a whole number >= 1, not {k}")
