"""presets: the loop bench's preset band and A at each corner, from line_codes run folders.

Reads a line_codes run folder of each corner (the folders of one sign-off run: build/signoff/mdll/spec/line_codes/
CORNER, or those of 'signoff sim ... line_codes') and, for each N, prints a band and a start code A. The band is
the one whose lock code (the A at which the line's free-running period equals REF's period over N, 1250 ps at
N = 8 or 1666.7 ps at N = 6) is nearest mid-range (A = 252), as the band search is to choose. The start code puts
the free-running ring FAST_PCT faster than that, so that the ring reaches the divider's N-th edge before REF and
the first select windows open before REF's edge (at most MAX_OFFSET codes above the lock code, where the fine step
is small): a ring that starts slow finds REF already high at its window,
the window is skipped, and the detector cannot pull it in (review R1; in a scratch loop run at ss, N = 8, from the
lock code itself the ring ran free at 1256 ps). The loop's ring ran 0.5% slower than the line's at the same code
(loop ss and tt against this model), which the margin covers.

Within a band the period follows T(A) = Tns + K / (1 + g A): the fine legs add current to the band current. Tns, K
come from the band's A = 0 and A = 504 runs; the curvature x = 252 g from the three A = 252 runs (bands 0, 16, 31)
by (T0 - T252) / (T252 - T504) = 1 + 2x, interpolated over bands.

    python3 benches/presets.py DIR [CORNER ...]    DIR holds one folder a corner
"""
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import ring_runs as lc  # noqa: E402
import mdll_meas as mm  # noqa: E402

# the corners' supplies, from the locked limits file
with open(os.path.join(ROOT, "signoff", "mdll.limits.toml"), "rb") as _f:
    VDD = {c["name"]: c["vdd"] for c in tomllib.load(_f)["corner"]}
TARGETS = {8: 1250.0, 6: 10000.0 / 6}
FAST_PCT = 1.0
MAX_OFFSET = 40        # codes: the 1 LSB gear takes one REF cycle a code, so at most 400 ns of acquisition
MID_BANDS = lc.MID_BANDS


def period_ps(folder, name, vdd):
    """The ring's period in one run's file, measured as line_codes measures it."""
    tab = mm.read_wrdata(os.path.join(folder, name + ".txt"))
    return mm.period(tab["time"], tab["v(p0)"], vdd, lc.CYCLES, start=lc.SETTLE_NS * 1e-9).mean_s * 1e12


def presets(folder, vdd):
    """{N: (band, start code, lock code)} for one corner's folder; a missing or short file raises MeasError."""
    T = {(b, a): period_ps(folder, f"b{b:02d}_a{a}", vdd) for b in range(32) for a in (0, 504)}
    mid = {b: period_ps(folder, f"mid{b:02d}", vdd) for b in MID_BANDS}
    xs = [((T[(b, 0)] - mid[b]) / (mid[b] - T[(b, 504)]) - 1) / 2 for b in MID_BANDS]
    out = {}
    for n, target in TARGETS.items():
        start = target * (1 - FAST_PCT / 100)
        best = None
        for b in range(32):
            t0, t504 = T[(b, 0)], T[(b, 504)]
            if not t504 < target < t0:
                continue
            x = float(np.interp(b, MID_BANDS, xs))
            k = (t0 - t504) / (1 - 1 / (1 + 2 * x))

            def code(t):
                return (k / (t - (t0 - k)) - 1) / (x / 252)
            lock = code(target)
            first = lock + min(code(start) - lock, MAX_OFFSET) if start > t504 else lock + MAX_OFFSET
            if first > 504:
                continue
            if best is None or abs(lock - 252) < abs(best[1] - 252):
                best = (b, lock, first)
        if best is None:
            raise mm.MeasError(f"{folder}: no band holds {start:.1f} to {target:.1f} ps")
        out[n] = (best[0], int(round(best[2])), int(round(best[1])))
    return out


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    root, corners = argv[0], argv[1:] or list(VDD)
    for c in corners:
        p = presets(os.path.join(root, c), VDD[c])
        print(f'    "{c}": {{8: {p[8][:2]}, 6: {p[6][:2]}}},   # lock codes {p[8][2]} and {p[6][2]}')
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
