"""Fit of the line's edge delays to the model's equation, and the lock point it gives."""
import numpy as np

EDGES = ("R", "F")
CODE_MAX = 63
A_MAX = 504
A_MID = 252
C0_GRID = np.linspace(0.0, 80.0, 81)
G_GRID = np.linspace(0.05, 3.0, 119)
# the fine current's bend: the legs of the high code bits deliver less than their share (dcell_fine_current)
P_GRID = np.linspace(0.3, 1.0, 15)


class FitError(Exception):
    """The points cannot give a fit (too few, or a delay that is not positive)."""


def spread(a):
    """Edge codes R1, F1, R2, F2, R3, F3, R4, F4 for accumulator value a (round robin)."""
    base, extra = divmod(int(a), 8)
    return [base + (1 if k < extra else 0) for k in range(8)]


def stage_codes(a):
    """{(stage, edge): code} for accumulator value a; stages 1..4."""
    c = spread(a)
    return {(k + 1, e): c[2 * k + i] for k in range(4) for i, e in enumerate(EDGES)}


def exponent(band, p, p31):
    """The fine current's exponent at a band: p at band 0, p31 at band 31, linear between."""
    return p + (p31 - p) * np.asarray(band, dtype=float) / 31.0


def starved_x(band, code, g, c0, p=1.0, p31=None):
    """1 / (band units + fine units): the starved part of an edge delay per unit of K."""
    q = exponent(band, p, p if p31 is None else p31)
    return 1.0 / (12.0 + band + g * (c0 + band) * (np.asarray(code, dtype=float) / CODE_MAX) ** q)


class LineModel:
    """Edge delay d(k, e, b, c) = D_e + K_e / (12 + b + G (c0 + b) (c / 63)^q) + S_ke (seconds), q going from p at
    band 0 to p31 at band 31.

    S_ke is zero for the plain stages 2 to 4; stage 1 carries the input inverter and the multiplexer
    branch, so its offset is fitted apart as S_e + Q_e x, x the plain edge's 1 / (12 + b + G (c0 + b) (c / 63)^q).
    The period is the sum of the eight edge delays plus T_cal, a correction fitted at one measured point (zero
    until then)."""

    def __init__(self, d, k, g, c0, s1, q1, rms_s=0.0, p=1.0, p31=None):
        self.d, self.k, self.g, self.c0 = dict(d), dict(k), dict(g), float(c0)
        self.s1, self.q1 = dict(s1), dict(q1)
        self.p = float(p)
        self.p31 = self.p if p31 is None else float(p31)
        self.rms_s = rms_s
        self.t_cal = 0.0

    def x(self, e, band, code):
        return float(starved_x(band, code, self.g[e], self.c0, self.p, self.p31))

    def edge(self, stage, e, band, code):
        x = self.x(e, band, code)
        return self.d[e] + self.k[e] * x + ((self.s1[e] + self.q1[e] * x) if stage == 1 else 0.0)

    def period(self, band, a):
        return sum(self.edge(s, e, band, c) for (s, e), c in stage_codes(a).items()) + self.t_cal

    def period_at(self, band, a):
        """The period at a real A, between its two integer neighbours."""
        a0 = min(int(np.floor(a)), A_MAX - 1)
        t0, t1 = self.period(band, a0), self.period(band, a0 + 1)
        return t0 + (a - a0) * (t1 - t0)

    def gain(self, band, a, half=16):
        """Period change (s) a unit of A, taken over A +- half (within the band's codes)."""
        lo, hi = max(0, int(round(a)) - half), min(A_MAX, int(round(a)) + half)
        return (self.period(band, lo) - self.period(band, hi)) / (hi - lo)

    def lock_code(self, band, target_s):
        """Real A in [0, 504] where the period equals target_s, or None outside the band's range."""
        lo, hi = 0, A_MAX
        if not self.period(band, hi) <= target_s <= self.period(band, lo):
            return None
        for _ in range(30):
            mid = (lo + hi) / 2
            if self.period(band, int(round(mid))) > target_s:
                lo = mid
            else:
                hi = mid
        # interpolate between the two integer codes around the target
        a0 = int(np.floor(lo))
        t0, t1 = self.period(band, a0), self.period(band, min(a0 + 1, A_MAX))
        return a0 + (t0 - target_s) / (t0 - t1) if t0 != t1 else float(a0)

    def margin(self, band, target_s):
        """The smaller distance (s) of target_s from the ends of the band's period range, negative outside."""
        return min(self.period(band, 0) - target_s, target_s - self.period(band, A_MAX))

    def choose_band(self, target_s):
        """(band, lock code): the band whose period range puts target_s farthest from either end."""
        best = max(range(32), key=lambda b: self.margin(b, target_s))
        if self.margin(best, target_s) < 0:
            return None
        return best, self.lock_code(best, target_s)

    def calibrate(self, band, a, measured_s):
        """Shift the period so that it matches a measured one at (band, a)."""
        self.t_cal = 0.0
        self.t_cal = measured_s - self.period(band, a)

    def params(self):
        out = {"c0": self.c0, "p": self.p, "p31": self.p31, "t_cal_ps": self.t_cal * 1e12,
               "fit_rms_ps": self.rms_s * 1e12}
        for e in EDGES:
            out[f"d_{e}_ps"] = self.d[e] * 1e12
            out[f"k_{e}_ps"] = self.k[e] * 1e12
            out[f"g_{e}"] = self.g[e]
            out[f"s1_{e}_ps"] = self.s1[e] * 1e12
            out[f"q1_{e}_ps"] = self.q1[e] * 1e12
        return out


def _linear(xs, ys):
    a = np.column_stack([np.ones_like(xs), xs])
    coef, *_ = np.linalg.lstsq(a, ys, rcond=None)
    res = ys - a @ coef
    return coef, float(res @ res)


def _sse_grid(b, c, y, p, p31):
    """Residual sum of squares of y = D + K x over the grid of (c0, G) at exponents p and p31, shape (c0, G),
    by the closed form of a straight-line fit."""
    q = exponent(b, p, p31)
    u = (C0_GRID[:, None, None] + b[None, None, :]) * G_GRID[None, :, None] * ((c / CODE_MAX) ** q)[None, None, :]
    x = 1.0 / (12.0 + b[None, None, :] + u)
    xm = x.mean(axis=2, keepdims=True)
    ym = y.mean()
    sxx = ((x - xm) ** 2).sum(axis=2)
    sxy = ((x - xm) * (y - ym)[None, None, :]).sum(axis=2)
    return np.maximum(((y - ym) ** 2).sum() - sxy ** 2 / sxx, 0.0)


def fit_line(points):
    """LineModel from measured points: each a dict with 'band', 'a' and 'delays' {(stage, edge): seconds}
    (stages 1..4). Stages 2 to 4 fit D and K of each edge and the shared G, c0 and p (linear least squares inside
    a grid over G, c0 and p); stage 1's offset is a straight line in x through its edges' residuals."""
    plain = {e: [] for e in EDGES}
    for pt in points:
        codes = stage_codes(pt["a"])
        for (s, e), d in pt["delays"].items():
            if d <= 0:
                raise FitError(f"non-positive delay {d} at band {pt['band']}, A = {pt['a']}, stage {s} {e}")
            if s > 1:
                plain[e].append((pt["band"], codes[(s, e)], d))
    for e in EDGES:
        if len({(b, c) for b, c, _ in plain[e]}) < 4:
            raise FitError(f"edge {e}: fewer than four distinct (band, code) points")
    data = {e: [np.array(v, dtype=float) for v in zip(*plain[e])] for e in EDGES}
    best = None
    for p in P_GRID:
        for p31 in P_GRID:
            total = sum(_sse_grid(*data[e], p, p31) for e in EDGES)
            i, j = np.unravel_index(np.argmin(total), total.shape)
            if best is None or total[i, j] < best[0]:
                best = (float(total[i, j]), C0_GRID[i], G_GRID[j], p, p31)
    total, c0, g, p, p31 = best
    coefs = {e: _linear(starved_x(data[e][0], data[e][1], g, c0, p, p31), data[e][2])[0] for e in EDGES}
    n = sum(len(plain[e]) for e in EDGES)
    model = LineModel({e: coefs[e][0] for e in EDGES}, {e: coefs[e][1] for e in EDGES}, {e: g for e in EDGES}, c0,
                      {e: 0.0 for e in EDGES}, {e: 0.0 for e in EDGES}, np.sqrt(total / n), p, p31)
    for e in EDGES:
        xs, res = [], []
        for pt in points:
            c = stage_codes(pt["a"])[(1, e)]
            xs.append(model.x(e, pt["band"], c))
            res.append(pt["delays"][(1, e)] - model.edge(1, e, pt["band"], c))
        if len(set(xs)) < 2:
            raise FitError(f"stage 1 {e}: fewer than two distinct points")
        (model.s1[e], model.q1[e]), _ = _linear(np.array(xs), np.array(res))
    return model
