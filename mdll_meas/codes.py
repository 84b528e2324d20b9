"""Code measures on tables of period versus code: monotonicity, step size, band cover and overlap.

Periods are in seconds, margins and overlaps in percent. More code is more current and must give
a shorter period.
"""

from dataclasses import dataclass

import numpy as np

from .table import MeasError


@dataclass(frozen=True)
class CodeSteps:
    """Steps of one band's period-versus-code table T(A), A = 0..n."""

    nonmonotonic: int  # number of A with T(A+1) > T(A)
    step_max_s: float  # largest |T(A+1) - T(A)| (s)
    range_s: float  # T(0) - T(n) (s)


def code_steps(periods):
    """Monotonicity of periods T(A) (s) for A = 0..n: non-monotonic steps, largest step, range."""
    T = np.asarray(periods, dtype=float)
    if T.ndim != 1 or T.size < 2:
        raise MeasError(f"a code table needs at least 2 periods, got {T.size}")
    if not np.all(np.isfinite(T)):
        raise MeasError("a code table holds a non-finite period")
    step = np.diff(T)
    return CodeSteps(int(np.sum(step > 0)), float(np.abs(step).max()), float(T[0] - T[-1]))


def cover_margin_pct(ends, target_s):
    """Cover margin (%) of target period T* (s) by bands with ends [(T(b,0), T(b,n)), ...].

    The best band's min(T* - T(b,n), T(b,0) - T*) / (T(b,0) - T(b,n)) * 100; negative when no
    band holds T*.
    """
    lo_hi = _ranges(ends)
    margin = [min(target_s - lo, hi - target_s) / (hi - lo) * 100 for lo, hi in lo_hi]
    return max(margin)


def overlap_min_pct(ends):
    """Least overlap (%) of adjacent bands with ends [(T(b,0), T(b,n)), ...].

    For each adjacent pair, the length their period ranges share / the smaller range * 100.
    """
    lo_hi = _ranges(ends)
    if len(lo_hi) < 2:
        raise MeasError("band overlap needs at least 2 bands")
    overlap = []
    for (lo_a, hi_a), (lo_b, hi_b) in zip(lo_hi, lo_hi[1:]):
        shared = max(0.0, min(hi_a, hi_b) - max(lo_a, lo_b))
        overlap.append(shared / min(hi_a - lo_a, hi_b - lo_b) * 100)
    return min(overlap)


def bands_from_table(table):
    """Per-band period arrays (s), band by band, from a Table with columns [band,] code, period.

    Codes of each band must run 0..n without gaps, bands must be consecutive numbers; with no
    band column the table is one band.
    """
    code = table["code"]
    per = table["period"]
    band = table["band"] if "band" in [n.lower() for n in table.names] else np.zeros_like(code)
    if np.any(band != np.round(band)) or np.any(code != np.round(code)):
        raise MeasError(f"{table.path}: band and code must be whole numbers")
    numbers = np.unique(band)
    if not np.array_equal(numbers, np.arange(numbers[0], numbers[0] + numbers.size)):
        raise MeasError(f"{table.path}: bands are not consecutive numbers: {numbers.astype(int).tolist()}")
    out = []
    for b in numbers:
        rows = band == b
        order = np.argsort(code[rows])
        if not np.array_equal(code[rows][order], np.arange(rows.sum())):
            raise MeasError(f"{table.path}: band {int(b)}: codes do not run 0..n once each")
        out.append(per[rows][order])
    return out


def _ranges(ends):
    lo_hi = []
    for b, (t0, tn) in enumerate(ends):
        if not tn < t0:
            raise MeasError(f"band {b}: T(b,0) = {t0:.6e} s is not above T(b,n) = {tn:.6e} s")
        lo_hi.append((float(tn), float(t0)))
    if not lo_hi:
        raise MeasError("no bands given")
    return lo_hi


def trailing_ones(code):
    """Number of low bits of `code` that are 1: the code step code -> code + 1 turns them off and the next on."""
    m = 0
    while code >> m & 1:
        m += 1
    return m


def steps_from_currents(currents, measured):
    """Period step (s) of one edge at every code c -> c + 1, from its edge current I(c) (A, c = 0..n) and the
    steps measured in transient at some codes ({c: step}).

    An edge's delay falls as 1/I, so its step at c is s(r) * dI(c) / dI(r) * I(r) I(r+1) / (I(c) I(c+1)),
    r the measured code with the same trailing ones as c (the same legs switch), else the lowest measured code.
    Measured codes keep their measured step. Returns (steps, bound), bound[c] True where the step rests on
    this scaling rather than a measurement.
    """
    current = np.asarray(currents, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise MeasError(f"an edge current table needs at least 2 codes, got {current.size}")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasError("an edge current table holds a current that is not positive and finite")
    if not measured:
        raise MeasError("no measured step to scale from")
    n = current.size - 1
    for c in measured:
        if not 0 <= c < n:
            raise MeasError(f"measured step at code {c} is outside 0..{n - 1}")
    d_current = np.diff(current)
    by_ones = {trailing_ones(c): c for c in sorted(measured)}
    lowest = min(measured)
    steps = np.empty(n)
    bound = np.ones(n, dtype=bool)
    for c in range(n):
        if c in measured:
            steps[c] = measured[c]
            bound[c] = False
            continue
        r = by_ones.get(trailing_ones(c), lowest)
        if d_current[r] == 0:
            raise MeasError(f"measured code {r} has no current step to scale from")
        steps[c] = measured[r] * d_current[c] / d_current[r] * \
            current[r] * current[r + 1] / (current[c] * current[c + 1])
    return steps, bound
