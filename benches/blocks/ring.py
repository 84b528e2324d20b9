"""ring: four stages of the delay cell as a free-running ring at one corner, with the line's loads and wires.

Stage k drives stage k+1's input branch, one tap_buf (each output into 10 fF) and its wire; S4 drives INB (in_inv)
into stage 1's branch B and the phase detector; INA (in_inv on a quiet REFB) drives branch A and the detector's
other input. bias_beta gives VBN, VBP and VBPF. Runs (one ngspice session): the given band at codes 0 and 63, and
bands 0 and 16 at code 0 for the fit T(b, 0) = T0 + K / (12 + b) over bands 0, 16, 31 (T0 / 8: the non-starved
delay an edge, architecture 'Speed at ss').

Prints: period_cCODE_ps for each run, nonstarved_edge_ps, per stage rise/fall delay and t_R - t_F at the band's
code 0 and 63, and delta_rise_ps / delta_fall_ps (INB's edges: S4 falling to INB rising, S4 rising to INB falling).

Usage: python3 benches/blocks/ring.py CORNER RUN_DIR [--blocks DIR] [--old] [--wire FF]
  --blocks DIR  take dcell.sp (and the other leaves) from DIR first, the project's blocks/ after; by default
                cell_mux_in_cell/, the candidate with the multiplexer in the cell (not adopted, delay-cell note)
  --old         the landed cell from blocks/ (ports IN OUT ... VBN VBPF), every stage plain, stage 1 behind INB
                (in_inv from the candidate's folder)
Exit 1 on any ngspice error or an edge count too small.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
import mdll_meas as mm  # noqa: E402

CANDIDATE = os.path.join(HERE, "cell_mux_in_cell")  # the candidate cell, not adopted (delay-cell note)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CORNERS = {"tt": (1.80, 27, "nom", "typical"), "ss": (1.71, 105, "high", "high"), "ff": (1.89, -40, "low", "low"),
           "sf": (1.71, -40, "nom", "typical"), "fs": (1.71, -40, "nom", "typical")}
# floorplan estimate: the four cells folded 2 x 2 (cell about 25 x 20 um), each stage output about 35 um of
# metal 2 to the next input plus its tap stub, at about 0.17 fF/um with fringe
C_WIRE = 6.0
C_WIRE_IN = 3.0     # INA / INB to stage 1 and the detector
C_TAP = "10f"
SETTLE_NS = 8.0
PERIODS = 10


def header(corner):
    vdd, temp, rc, rescap = CORNERS[corner]
    rescap_file = "res_typical__cap_typical" if rc == "nom" else f"res_{rescap}__cap_{rescap}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{corner}.spice",
             f".include {KIT}/continuous/parameters_res_{rc}.spice",
             f".include {KIT}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {KIT}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{corner}.spice", f".include {KIT}/corners/{corner}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap_file}.spice", f".include {KIT}/rescap/{rescap_file}__lin.spice",
              f".temp {temp}"]
    return lines, vdd


def deck(corner, blocks, old, wire, band, runs, dummy_a="0"):
    head, vdd = header(corner)
    L = ["* ring"] + head
    for b in ("dcell", "bias_beta", "tap_buf", "in_inv", "bbpd_sa"):
        path = os.path.join(blocks, b + ".sp")
        if old and b != "in_inv" or not os.path.isfile(path):
            path = os.path.join(ROOT, "blocks", b + ".sp")
        L.append(f".include {path}")
    L += [f"VDD VDD 0 {vdd}", f"VEN EN 0 {vdd}", f"VREFB REFB 0 {vdd}"]
    L += [f"VB{j} B{j} 0 0" for j in range(5)]
    L += [f"VC{j} C{j} 0 0" for j in range(6)]
    codes = " ".join(f"C{j}" for j in range(6))
    if old:
        L.append("Xbias B0 B1 B2 B3 B4 EN VBN VBPF VDD 0 bias_beta")
        for k in range(1, 5):
            src = "INB" if k == 1 else f"S{k - 1}"
            L.append(f"Xd{k} {src} S{k} {codes} {codes} VBN VBPF VDD 0 dcell")
    else:
        L.append("Xbias B0 B1 B2 B3 B4 EN VBN VBP VBPF VDD 0 bias_beta")
        L.append(f"Xd1 INA INB 0 VDD S1 {codes} {codes} VBN VBP VBPF VDD 0 dcell")
        for k in range(2, 5):
            L.append(f"Xd{k} {dummy_a} S{k - 1} 0 VDD S{k} {codes} {codes} VBN VBP VBPF VDD 0 dcell")
    L += ["XINA REFB INA VDD 0 in_inv", "XINB S4 INB VDD 0 in_inv", "Xpd INA INB EARLY VDD 0 bbpd_sa"]
    for k in range(1, 5):
        L += [f"Xt{k} S{k} T{k} TB{k} VDD 0 tap_buf", f"CT{k} T{k} 0 {C_TAP}", f"CTB{k} TB{k} 0 {C_TAP}",
              f"CW{k} S{k} 0 {wire}f"]
    L += [f"CWA INA 0 {C_WIRE_IN}f", f"CWB INB 0 {C_WIRE_IN}f", f"CWR REFB 0 {wire}f"]
    L.append(".ic v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for name, b, c, tstop in runs:
        L += [f"alter VB{j} dc = {vdd * ((b >> j) & 1):g}" for j in range(5)]
        L += [f"alter VC{j} dc = {vdd * ((c >> j) & 1):g}" for j in range(6)]
        L += [f"tran 2p {tstop:.3f}n 0 5p", f"wrdata {name}.txt v(s1) v(s2) v(s3) v(s4) v(inb)", "destroy all"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", vdd


def delays(tab, vdd, start):
    t = tab["time"]
    per = mm.period(t, tab["v(s1)"], vdd, PERIODS - 2, start=start)
    tend = t[-1] - per.mean_s
    names = ["v(inb)", "v(s1)", "v(s2)", "v(s3)", "v(s4)"]

    def d(a, ea, b, eb):
        ref = mm.crossings(t, tab[a], vdd, ea, start=start)
        ref = ref[ref < tend]
        return mm.mean_delay(ref, mm.crossings(t, tab[b], vdd, eb, start=start), per.mean_s, 4, b)[0]

    rise = [d(names[k - 1], "rise", names[k], "rise") for k in range(1, 5)]
    fall = [d(names[k - 1], "fall", names[k], "fall") for k in range(1, 5)]
    dr = d("v(s4)", "fall", "v(inb)", "rise")
    df = d("v(s4)", "rise", "v(inb)", "fall")
    return per.mean_s, rise, fall, dr, df


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("rundir")
    ap.add_argument("--blocks", default=CANDIDATE)
    ap.add_argument("--old", action="store_true")
    ap.add_argument("--wire", type=float, default=C_WIRE)
    ap.add_argument("--band", type=int, default=31)
    ap.add_argument("--dummy-a", default="0", help="node tying input A of stages 2-4 (0 or VDD)")
    a = ap.parse_args()
    os.makedirs(a.rundir, exist_ok=True)
    guess = {31: 2.5, 16: 3.2, 0: 5.5}
    runs = [(f"b{a.band}_c0", a.band, 0, SETTLE_NS + PERIODS * guess.get(a.band, 3.0)),
            (f"b{a.band}_c63", a.band, 63, SETTLE_NS + PERIODS * guess.get(a.band, 3.0))]
    runs += [(f"b{b}_c0", b, 0, SETTLE_NS + PERIODS * guess[b]) for b in (0, 16) if b != a.band]
    text, vdd = deck(a.corner, a.blocks, a.old, a.wire, a.band, runs, a.dummy_a)
    path = os.path.join(a.rundir, "ring.sp")
    open(path, "w").write(text)
    open(os.path.join(a.rundir, ".spiceinit"), "w").write("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=a.rundir, capture_output=True, text=True)
    open(os.path.join(a.rundir, "ring.log"), "w").write(r.stdout + r.stderr)
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower()]
    if r.returncode or bad:
        print("ngspice failed: " + "; ".join(bad[:3]), file=sys.stderr)
        sys.exit(1)
    start = SETTLE_NS * 1e-9
    t0 = {}
    for name, b, c, _ in runs:
        tab = mm.read_wrdata(os.path.join(a.rundir, name + ".txt"))
        per, rise, fall, dr, df = delays(tab, vdd, start)
        print(f"period_{name}_ps = {per * 1e12:.1f}")
        if c == 0:
            t0[b] = per
        if b == a.band:
            for k in range(4):
                print(f"{name}_stage{k + 1}_rise_ps = {rise[k] * 1e12:.1f}  fall_ps = {fall[k] * 1e12:.1f}  "
                      f"tr_minus_tf_ps = {(rise[k] - fall[k]) * 1e12:.1f}")
            print(f"{name}_delta_rise_ps = {dr * 1e12:.1f}  delta_fall_ps = {df * 1e12:.1f}")
    x = np.array([1.0 / (12 + b) for b in sorted(t0)])
    y = np.array([t0[b] for b in sorted(t0)])
    slope, c0 = np.polyfit(x, y, 1)
    print(f"nonstarved_edge_ps = {c0 / 8 * 1e12:.1f}  (fit over bands {sorted(t0)}, "
          f"error {np.abs(y - c0 - slope * x).max() * 1e12:.1f} ps)")


if __name__ == "__main__":
    try:
        main()
    except mm.MeasError as err:
        print(f"measurement error: {err}", file=sys.stderr)
        sys.exit(1)
