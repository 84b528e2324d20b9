"""model: the loop's blocks measured at the corner, the model fitted to them and run with the logic.

Prints the fitted line (fit_*), the lock point, rj_ps (jitter estimate, model/jitter.py), lock_us, bw_mhz,
mode_glitches and mode_relock_failures where the model run makes them.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import line_codes as lc  # noqa: E402
from model import fit  # noqa: E402
import mdll_meas as mm  # noqa: E402

REF_PERIOD = 10e-9
TARGETS = {8: 1250e-12, 6: REF_PERIOD / 6}
GRID = [(0, 0), (0, 252), (0, 504), (16, 0), (16, 252), (16, 504), (31, 0), (31, 252), (31, 504)]
TAPS4 = ["v(p0)", "v(p45)", "v(p90)", "v(p135)"]


# LINE: free-running ring, as line_codes runs it
def line_header(e, title):
    vdd = e["vdd"]
    L = [f"* model: {title}"] + dg.includes(e, parents=("line",))
    L += [f"VDD VDD 0 {vdd}", "VREF REF 0 0", "VSEL SEL 0 0", f"VEN EN 0 {vdd}", "Xref REF REFB VDD 0 ref_buf"]
    L += [f"VB{j} B{j} 0 0" for j in range(5)]
    L += dg.code_sources([0] * 8, vdd)
    L += dg.bias_and_line([f"B{j}" for j in range(5)], "EN", "REFB", "SEL", dg.CODE_NODES, dg.TAPS)
    L += [f"CT{t} {t} 0 {lc.TAP_LOAD}" for t in dg.TAPS]
    L.append("Xpd INA INB EARLY VDD 0 bbpd_sa")
    L.append(".ic v(xline.s1)=0 v(xline.s2)=0 v(xline.s3)=0 v(xline.s4)=0")
    return L


def line_runs(e, runs, name):
    """One ngspice session: each (band, a) of runs, P0..P135 written to NAME_bBB_aA.txt."""
    vdd = e["vdd"]
    L = line_header(e, "line at bands and codes")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"set tnext = {lc.TSTOP_NS}n"]
    files = []
    for band, a in runs:
        L += [f"alter VB{j} dc = {vdd * ((band >> j) & 1):g}" for j in range(5)]
        L += lc.set_codes(a, vdd)
        f = f"{name}_b{band:02d}_a{a}"
        L += ["tran 20p $tnext 0 20p", f"wrdata {f}.txt " + " ".join(TAPS4)]
        if a == 0:
            L += lc.next_stop(vdd)
        L.append("destroy all")
        files.append(f)
    L += ["quit", ".endc", ".end"]
    dg.run_ngspice("\n".join(L) + "\n", e["SIGNOFF_DIR"], name)
    out = []
    for (band, a), f in zip(runs, files):
        d = lc.stage_delays(os.path.join(e["SIGNOFF_DIR"], f + ".txt"), vdd)
        delays = {}
        for k in range(4):
            delays[(k + 1, "R")] = d["rise"][k]
            delays[(k + 1, "F")] = d["fall"][k]
        out.append({"band": band, "a": a, "delays": delays, "period": d["period"]})
    return out


def fitted_line(e, nmuls):
    """The line fitted on the grid, then calibrated at the lock point of the first N in nmuls (measured)."""
    points = line_runs(e, GRID, "grid")
    model = fit.fit_line(points)
    worst = max(abs(p["period"] - model.period(p["band"], p["a"])) for p in points)
    lock = {}
    for n in nmuls:
        best = model.choose_band(TARGETS[n])
        if best is None:
            raise dg.BenchError(f"the fitted line holds no band for N = {n}")
        lock[n] = best
    band, a = lock[nmuls[0]]
    check = line_runs(e, [(band, int(round(a)))], "lockpt")[0]
    model.calibrate(band, int(round(a)), check["period"])
    for n in nmuls:
        lock[n] = model.choose_band(TARGETS[n])
    return model, lock, worst, check


def body():
    e = dg.env()
    nmul = int(os.environ.get("SIGNOFF_NMUL") or 0)
    nmuls = [nmul] if nmul else [8, 6]
    model, lock, worst, check = fitted_line(e, nmuls)
    for k, v in model.params().items():
        print(f"fit_{k} = {v:.4f}")
    print(f"fit_grid_err_max_ps = {worst * 1e12:.3f}")
    for n in nmuls:
        band, a = lock[n]
        print(f"lock_band_n{n} = {band}")
        print(f"lock_a_n{n} = {a:.2f}")
    print(f"lockpt_period_ps = {check['period'] * 1e12:.3f}")


if __name__ == "__main__":
    dg.main(body)
