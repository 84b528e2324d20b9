"""tap_phases: the eight tap phases of the free line at its two lock points, one corner, in about a CPU-minute.

The deck, the loads and the figures are line_codes' own (its lock-point run and lock_figures): the line as a free
ring with a 10 fF load on every tap and the phase detector on INA / INB, 2 cycles skipped and 9 measured. The lock
points are given (N:BAND:A) or taken from the table below; with --search the bench moves A (and the band when A
leaves 0 to 504) until the ring's period lies within 2 ps of 1250 / 1666.7 ps. The tap buffers change nothing in
the ring (their input inverter is the landed one), so the points of a stage-1 setting hold for every tap variant.

Prints for each point the period, tap_phase_err (largest of rising and falling errors against k T / 8), INB's
delays, stage 1 against a plain stage, each stage's t_R - t_F, and each tap's rising, falling and mean error.

Usage: python3 benches/blocks/tap_phases.py CORNER RUN_DIR [--kf KF] [--shift LW1,LW2,LW3,LW4]
                                                    [--starve MS1,MS2,MS3,MS4] [--point N:B:A ...] [--search]
  --kf      stage 1's KF (the line has 3)
  --shift   the candidate tap (tap_comp/tap_buf.sp) on stages 1 to 4 with these shift loads in um; without it, the
            landed tap_buf
  --starve  with --shift: the starved candidate (tap_comp/tap_buf_starved.sp), INV1 starved by MS units of the
            band current on stages 1 to 4 (the REFB tap at MS = 1)
Exit 1 on any ngspice error or a measurement that cannot be made.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from benches import deckgen as dg  # noqa: E402
from benches import line_codes as lc  # noqa: E402
import mdll_meas as mm  # noqa: E402
import ring  # noqa: E402

CELLS = ["dcell", "mux_front", "tap_buf", "bias_beta", "ref_buf", "bbpd_sa"]
CANDIDATE_TAP = os.path.join(HERE, "tap_comp", "tap_buf.sp")
STARVED_TAP = os.path.join(HERE, "tap_comp", "tap_buf_starved.sp")
LINE = os.path.join(ROOT, "build", "netlist", "line.spice")
# lock points (N, band, A): KF = 3 from line_codes in the landing's CI, KF = 1 from this bench's --search
POINTS = {3: {"tt": [(8, 13, 223), (6, 2, 309)], "ss": [(8, 27, 255), (6, 5, 279)],
              "ff": [(8, 8, 235), (6, 1, 198)], "fs": [(8, 29, 368), (6, 9, 185)],
              "sf": [(8, 29, 247), (6, 10, 282)]},
          1: {"tt": [(8, 14, 406), (6, 4, 351)], "ss": [(8, 27, 404), (6, 7, 360)],
              "ff": [(8, 10, 353), (6, 3, 265)], "fs": [(8, 31, 504), (6, 12, 497)],
              "sf": [(8, 30, 385), (6, 13, 321)]}}
SEARCH_STEPS = 6
SEARCH_TOL = 2e-12
FIRST_SLOPE = 0.27e-12   # ps a step of A, tt, mid band
STOP_MARGIN = 1.15       # runs stop after 11.5 cycles of 1.15 times the target period


def line_netlist(kf, shift, starve):
    text = open(LINE).read()
    if "dcell KF=3.0" not in text:
        raise dg.BenchError(f"{LINE}: stage 1's 'dcell KF=3.0' not found")
    text = text.replace("dcell KF=3.0", f"dcell KF={kf:g}")
    if shift:
        for k, lw in enumerate(shift, 1):
            old = f"P{45 * (k - 1)} P{45 * (k + 3)} VDD VSS tap_buf\n"
            if old not in text:
                raise dg.BenchError(f"{LINE}: tap of stage {k} not found")
            new = old[:-1] + f" LW={lw:g}\n"
            if starve:
                new = new.replace("VSS tap_buf", "VSS VBN tap_buf")[:-1] + f" MS={starve[k - 1]:g}\n"
            text = text.replace(old, new)
    if starve:
        old = "REFB_T REFB_C VDD VSS tap_buf\n"
        if old not in text:
            raise dg.BenchError(f"{LINE}: REFB's tap not found")
        text = text.replace(old, "REFB_T REFB_C VDD VSS VBN tap_buf\n")
    return text


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(ring.CORNERS))
    ap.add_argument("run_dir")
    ap.add_argument("--kf", type=float, default=3.0)
    ap.add_argument("--shift", type=lambda s: [float(x) for x in s.split(",")])
    ap.add_argument("--starve", type=lambda s: [float(x) for x in s.split(",")])
    ap.add_argument("--point", action="append", type=lambda s: tuple(int(x) for x in s.split(":")))
    ap.add_argument("--search", action="store_true")
    a = ap.parse_args()
    if a.shift is not None and len(a.shift) != 4:
        raise dg.BenchError("--shift takes four loads, one a stage")
    if a.starve is not None and (a.shift is None or len(a.starve) != 4):
        raise dg.BenchError("--starve takes four multiplicities, one a stage, and needs --shift")
    run = os.path.abspath(a.run_dir)
    os.makedirs(run, exist_ok=True)
    points = a.point or POINTS.get(int(a.kf) if a.kf == int(a.kf) else None, {}).get(a.corner)
    if not points:
        raise dg.BenchError(f"no lock points known for KF = {a.kf:g} at {a.corner}: give --point N:BAND:A")

    # SETUP
    lines, vdd = ring.header(a.corner)
    header = os.path.join(run, "header.spice")
    with open(header, "w") as f:
        f.write("\n".join(lines + [f".param vdd={vdd}"]) + "\n")
    cells = os.path.join(run, "cells.spice")
    with open(cells, "w") as f:
        for c in CELLS:
            path = os.path.join(ROOT, "blocks", c + ".sp")
            if c == "tap_buf" and a.shift:
                path = STARVED_TAP if a.starve else CANDIDATE_TAP
            f.write(open(path).read() + "\n")
    line = os.path.join(run, "line.spice")
    with open(line, "w") as f:
        f.write(line_netlist(a.kf, a.shift, a.starve))
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=cells, SIGNOFF_DIR=run, SIGNOFF_VDD=str(vdd),
                      SIGNOFF_CORNER=a.corner)
    e = dg.env()
    taps = [f"v({t.lower()})" for t in dg.TAPS] + [f"v({lc.INB})"]

    def lock_run(pts, name):
        runs = [(b, [(f"n{n}", dg.spread(code), lc.LOCK, STOP_MARGIN * lc.TARGETS[n], "period")])
                for n, b, code in pts]
        text, _ = lc.tran_deck(e, runs, taps)
        text = text.replace(f".include {LINE}\n", f".include {line}\n")
        dg.run_ngspice(text, run, name)
        return [mm.window_mean(lc.read_ring(run, f"b{b:02d}_n{n}", vdd)[1], *lc.LOCK)[0] for n, b, code in pts]

    # LOCK POINTS
    history = [[] for _ in points]
    for step in range(SEARCH_STEPS if a.search else 1):
        periods = lock_run(points, f"taps{step}")
        if not a.search or all(abs(t - lc.TARGETS[n]) < SEARCH_TOL for (n, _, _), t in zip(points, periods)):
            break
        if step == SEARCH_STEPS - 1:
            raise mm.MeasError("no lock point within 2 ps after the search's last step")
        moved = []
        for past, (n, b, code), t in zip(history, points, periods):
            past.append((b, code, t))
            same = [(c, tt) for bb, c, tt in past if bb == b]
            slope = FIRST_SLOPE
            if len(same) > 1 and same[-1][0] != same[-2][0]:
                slope = max(abs((same[-1][1] - same[-2][1]) / (same[-1][0] - same[-2][0])), 0.05e-12)
            code = int(round(code + (t - lc.TARGETS[n]) / slope))
            if code > 504:
                b, code = (b + 1, 252) if b < 31 else (b, 504)
            elif code < 0:
                b, code = (b - 1, 252) if b > 0 else (b, 0)
            moved.append((n, b, code))
        points = moved

    # FIGURES
    for n, b, code in points:
        tab, cycles = lc.read_ring(run, f"b{b:02d}_n{n}", vdd)
        err, fig = lc.lock_figures(tab, cycles, vdd)
        t = tab["time"]
        start = float(t[0]) + lc.LOCK[0] * fig["period"]
        waves = {x.lower(): tab[f"v({x.lower()})"] for x in dg.TAPS}
        _, spacing = mm.phases(t, waves, "p0", vdd, lc.MIN_CYCLES, start=start)
        tag = f"n{n}"
        print(f"{tag}_band = {b}")
        print(f"{tag}_code = {code}")
        print(f"{tag}_period_ps = {fig['period'] * 1e12:.2f}")
        print(f"{tag}_tap_phase_err_ps = {err * 1e12:.2f}")
        for key in ("delta_rise", "delta_fall", "stage1_minus_plain"):
            print(f"{tag}_{key}_ps = {fig[key] * 1e12:.2f}")
        print(f"{tag}_skews_ps = " + " ".join(f"{fig[f'stage{k}_skew'] * 1e12:.1f}" for k in range(1, 5)))
        for kind in ("rise", "fall", "mean"):
            errs = {name: ((s.rise_err_s + s.fall_err_s) / 2 if kind == "mean" else getattr(s, f"{kind}_err_s"))
                    for name, s in spacing.items()}
            print(f"{tag}_{kind}_err_ps = " + " ".join(f"{name}:{v * 1e12:+.1f}" for name, v in errs.items()))


if __name__ == "__main__":
    try:
        main()
    except (dg.BenchError, mm.MeasError) as err:
        print(f"bench error: {err}", file=sys.stderr)
        sys.exit(1)
