"""Fit of the line's edge delays to the model's equation, and the lock point it gives."""
import numpy as np

EDGES = ("R", "F")
CODE_MAX = 63
A_MAX = 504
A_MID = 252
C0_GRID = np.linspace(0.0, 12.0, 49)
G_GRID = np.linspace(0.05, 3.0, 119)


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


def starved_x(band, code, g, c0):
    """1 / (band units + fine units): the starved part of an edge delay per unit of K."""
    return 1.0 / (12.0 + band + g * (c0 + band) * code / CODE_MAX)


class LineModel:
    """Edge delay d(k, e, b, c) = D_e + K_e / (12 + b + G (c0 + b) c / 63) + S_ke (seconds).

    S_ke is zero for the plain stages 2 to 4; stage 1 carries the input inverter and the multiplexer
    branch, so its offset is fitted apart as S_e + Q_e x, x the plain edge's 1 / (12 + b + G (c0 + b) c / 63). The period is the sum of the eight edge delays plus T_cal,
    a correction fitted at one measured lock point (zero until then)."""

    def __init__(self, d, k, g, c0, s1, q1, rms_s=0.0):
        self.d, self.k, self.g, self.c0 = dict(d), dict(k), dict(g), float(c0)
        self.s1, self.q1 = dict(s1), dict(q1)
        self.rms_s = rms_s
        self.t_cal = 0.0

    def edge(self, stage, e, band, code):
        x = starved_x(band, code, self.g[e], self.c0)
        return self.d[e] + self.k[e] * x + ((self.s1[e] + self.q1[e] * x) if stage == 1 else 0.0)

    def period(self, band, a):
        return sum(self.edge(s, e, band, c) for (s, e), c in stage_codes(a).items()) + self.t_cal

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

    def choose_band(self, target_s):
        """(band, lock code): of the bands holding target_s, the one whose lock code lies nearest mid."""
        best = None
        for b in range(32):
            a = self.lock_code(b, target_s)
            if a is not None and (best is None or abs(a - A_MID) < abs(best[1] - A_MID)):
                best = (b, a)
        return best

    def calibrate(self, band, a, measured_s):
        """Shift the period so that it matches a measured one at (band, a)."""
        self.t_cal = 0.0
        self.t_cal = measured_s - self.period(band, a)

    def params(self):
        out = {"c0": self.c0, "t_cal_ps": self.t_cal * 1e12, "fit_rms_ps": self.rms_s * 1e12}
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


def fit_line(points):
    """LineModel from measured points: each a dict with 'band', 'a' and 'delays' {(stage, edge): seconds}
    (stages 1..4). Stages 2 to 4 fit D and K of each edge and the shared G and c0 (linear least squares inside a
    grid over G and c0); stage 1's offset is a straight line in x through its edges' residuals."""
    plain = {e: [] for e in EDGES}
    for p in points:
        codes = stage_codes(p["a"])
        for (s, e), d in p["delays"].items():
            if d <= 0:
                raise FitError(f"non-positive delay {d} at band {p['band']}, A = {p['a']}, stage {s} {e}")
            if s > 1:
                plain[e].append((p["band"], codes[(s, e)], d))
    for e in EDGES:
        if len({(b, c) for b, c, _ in plain[e]}) < 4:
            raise FitError(f"edge {e}: fewer than four distinct (band, code) points")
    data = {e: [np.array(v, dtype=float) for v in zip(*plain[e])] for e in EDGES}
    best = None
    for c0 in C0_GRID:
        for g in G_GRID:
            total, coefs = 0.0, {}
            for e in EDGES:
                b, c, y = data[e]
                coefs[e], sse = _linear(starved_x(b, c, g, c0), y)
                total += sse
            if best is None or total < best[0]:
                best = (total, c0, g, coefs)
    total, c0, g, coefs = best
    per_edge = {e: (g, coefs[e]) for e in EDGES}
    n = sum(len(plain[e]) for e in EDGES)
    model = LineModel({e: per_edge[e][1][0] for e in EDGES}, {e: per_edge[e][1][1] for e in EDGES},
                      {e: per_edge[e][0] for e in EDGES}, c0, {e: 0.0 for e in EDGES}, {e: 0.0 for e in EDGES},
                      np.sqrt(total / n))
    for e in EDGES:
        xs, res = [], []
        for p in points:
            c = stage_codes(p["a"])[(1, e)]
            xs.append(starved_x(p["band"], c, model.g[e], c0))
            res.append(p["delays"][(1, e)] - model.edge(1, e, p["band"], c))
        if len(set(xs)) < 2:
            raise FitError(f"stage 1 {e}: fewer than two distinct points")
        (model.s1[e], model.q1[e]), _ = _linear(np.array(xs), np.array(res))
    return model
