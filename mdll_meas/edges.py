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


@dataclass(frozen=True)
class TapSplit:
    """The 90-degree tap's error on one edge (s) and its parts, which add up to it exactly.

    stage1_s: stage 1's mean delay against the plain stages' mean, o = m1 - (m2 + m3 + m4) / 3, as -o / 2.
    skew_s: stages 2 and 3's t_R - t_F, as +(s2 + s3) / 2 on the rising edge and -(s2 + s3) / 2 on the falling.
    spread_s: the plain stages' spread about their mean, (m2 + m3 - 2 m4) / 3.
    taps_s: P90's tap buffer delay against P0's, plus a quarter of the ring's mean cycle over the pairs less T
    (P0's buffer drift and the other edge's cycles, which the period reading does not see).
    delays_s holds the eight mean edge delays of the ring over the pairs' cycles.
    """

    error_s: float
    stage1_s: float
    skew_s: float
    spread_s: float
    taps_s: float
    delays_s: dict
    pairs: int

    @property
    def rest_s(self):
        """What is neither stage 1's offset nor skew: the plain stages' spread and the tap buffers."""
        return self.spread_s + self.taps_s


# chain of a ring cycle from stage 1's edge of one direction: (stage index, same direction), delay name
_CHAIN_FROM = {
    "rise": [(1, True, "R2"), (2, True, "R3"), (3, True, "R4"), (0, False, "F1"),
             (1, False, "F2"), (2, False, "F3"), (3, False, "F4"), (0, True, "R1")],
    "fall": [(1, True, "F2"), (2, True, "F3"), (3, True, "F4"), (0, False, "R1"),
             (1, False, "R2"), (2, False, "R3"), (3, False, "R4"), (0, True, "F1")],
}


def tap90_split_from_edges(stages, p0, p90, k, t_end, start=None, window=None):
    """The 90-degree tap's error split into stage 1's offset, skew, the plain stages' spread and the tap buffers.

    stages holds four (rise, fall) pairs of sorted edge times (s), the ring's stage outputs in order; p0 and p90
    are (rise, fall) of the taps of stages 1 and 3, in phase with them. The error is tap90_error's: T the mean
    P0 period over its rising edges in [start, start + window], each P0 edge at least T before t_end paired with
    the next P90 edge. Each pair is traced back to the stage 1 edge before its P0 edge, whose ring cycle gives
    the eight edge delays, and to stage 3's edge of that cycle, which must be the last before its P90 edge.
    Returns {"rise": TapSplit, "fall": TapSplit}; a missing or out-of-order edge is a MeasError.
    """
    _check_k(k)
    if len(stages) != 4:
        raise MeasError(f"a ring of four stages is needed, got {len(stages)}")
    lo = -np.inf if start is None else start
    hi = np.inf if window is None else lo + window

    def kept(x, upper):
        x = np.asarray(x, dtype=float)
        return x[(x >= lo) & (x <= upper)]

    ref_rise = kept(p0[0], hi)
    T = period_from_edges(ref_rise, k).mean_s
    out = {}
    for i, edge in enumerate(("rise", "fall")):
        ref = ref_rise if i == 0 else kept(p0[1], hi)
        ref = ref[ref + T <= t_end]
        tap = kept(p90[i], np.inf)
        j = np.searchsorted(tap, ref, side="left")
        q = np.append(tap, np.inf)[j]
        late = np.flatnonzero(q - ref >= T)
        if late.size:
            raise MeasError(f"p90 {edge}: no edge within one period after the reference edge at {ref[late[0]]:.6e} s")
        if ref.size < k:
            raise MeasError(f"p90 {edge}: delay needs {k} edge pairs, found {ref.size}")
        own = [np.asarray(s[i], dtype=float) for s in stages]
        other = [np.asarray(s[1 - i], dtype=float) for s in stages]
        delays = {name: [] for _, _, name in _CHAIN_FROM[edge]}
        u_all, w_all = [], []
        for r, qj in zip(ref, q):
            a = np.searchsorted(own[0], r, side="right") - 1
            if a < 0:
                raise MeasError(f"split: no stage 1 {edge} before P0's edge at {r:.6e} s")
            times = [own[0][a]]
            for stage, same, name in _CHAIN_FROM[edge]:
                x = own[stage] if same else other[stage]
                b = np.searchsorted(x, times[-1], side="right")
                if b >= x.size:
                    raise MeasError(f"split: edge {name} missing in the cycle from {times[0]:.6e} s")
                times.append(x[b])
                delays[name].append(x[b] - times[-2])
            if a + 1 >= own[0].size or times[-1] != own[0][a + 1]:
                raise MeasError(f"split: the ring's edges are out of order in the cycle from {times[0]:.6e} s")
            w = times[2]
            last3 = np.searchsorted(own[2], qj, side="right") - 1
            if last3 < 0 or own[2][last3] != w:
                raise MeasError(f"split: P90's {edge} at {qj:.6e} s does not follow stage 3's edge of its cycle")
            u_all.append(times[0])
            w_all.append(w)
        u, w = np.array(u_all), np.array(w_all)
        d = {name: float(np.mean(v)) for name, v in delays.items()}
        m = [(d[f"R{s}"] + d[f"F{s}"]) / 2 for s in range(1, 5)]
        s = [d[f"R{s}"] - d[f"F{s}"] for s in range(1, 5)]
        sign = 1 if edge == "rise" else -1
        cycle = sum(d.values())
        out[edge] = TapSplit(
            error_s=float(np.mean(q - ref)) - T / 4,
            stage1_s=-(m[0] - (m[1] + m[2] + m[3]) / 3) / 2,
            skew_s=sign * (s[1] + s[2]) / 2,
            spread_s=(m[1] + m[2] - 2 * m[3]) / 3,
            taps_s=float(np.mean((q - w) - (ref - u))) + (cycle - T) / 4,
            delays_s=d,
            pairs=int(ref.size))
    return out


def tap90_split(t, stages, p0, p90, vdd, k, start=None, window=None, level=None, min_gap=None):
    """tap90_split_from_edges on waveforms: the four stage outputs in ring order, P0 and P90."""
    def both(v):
        return tuple(crossings(t, v, vdd, edge, None, None, level, None, min_gap) for edge in ("rise", "fall"))

    return tap90_split_from_edges([both(v) for v in stages], both(p0), both(p90), k, float(np.asarray(t)[-1]),
                                  start, window)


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
