"""dcell_op: the cell's fine legs at their operating point (review R14), one dcell on bias_beta.

For each corner given, bands 0, 16 and 31 and codes 0 and 63 on both edges (R and F alike): the fine current of
each edge, R = I(diode vnr) - I(band unit from VBP) and F = I(diode vnf), against its design value code / 24 of
bias_beta's VBPF diode (24 units of the leg unit), and the least source-drain voltage of an R and an F leg unit.
The band currents of both edges are printed too (rising from VBP, falling from VBN: review R15).

Prints one line a point: corner band code fine_r_ua fine_f_ua design_ua err_r_pct err_f_pct vsd_min_r vsd_min_f
band_r_ua band_f_ua; then worst_fine_err_pct and worst_vsd_v over the points with code 63.

Usage: python3 benches/blocks/dcell_op.py RUN_DIR [--blocks DIR] CORNER...   (at -40 C for sf and fs, as in the
limits; tt, ss, ff at their own temperature)
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ring  # noqa: E402

BANDS = (0, 16, 31)
CODES = (0, 63)
N = "msky130_fd_pr__nfet_01v8"
P = "msky130_fd_pr__pfet_01v8"
VBPF_UNITS = 24     # leg units in bias_beta's VBPF diode


def deck(corner, blocks):
    head, vdd = ring.header(corner)
    L = ["* dcell_op"] + head
    for b in ("dcell", "bias_beta"):
        path = os.path.join(blocks, b + ".sp")
        if not os.path.isfile(path):
            path = os.path.join(ring.ROOT, "blocks", b + ".sp")
        L.append(f".include {path}")
    L += [f"VDD VDD 0 {vdd}", f"VEN EN 0 {vdd}"]
    L += [f"VB{j} B{j} 0 0" for j in range(5)] + [f"VC{j} C{j} 0 0" for j in range(6)]
    codes = " ".join(f"C{j}" for j in range(6))
    L += ["Xbias B0 B1 B2 B3 B4 EN VBN VBP VBPF VDD 0 bias_beta",
          f"Xd 0 0 0 VDD OUT {codes} {codes} VBN VBP VBPF VDD 0 dcell"]
    L += [".control", "set num_threads=1"]
    for b in BANDS:
        for c in CODES:
            L += [f"alter VB{j} dc = {vdd * ((b >> j) & 1):g}" for j in range(5)]
            L += [f"alter VC{j} dc = {vdd * ((c >> j) & 1):g}" for j in range(6)]
            L += ["op",
                  f"let idr = @m.xd.xdr.{N}[id]", f"let ipb = @m.xd.xpbr.{P}[id]",
                  f"let idn = @m.xd.xdnf.{N}[id]", f"let inb = @m.xd.xnbf.{N}[id]",
                  f"let idp = @m.xbias.xdbp.{P}[id]",
                  "let vr = v(xd.qr5) - v(xd.vnr)", "let vf = v(xd.qf5) - v(xd.vnf)",
                  f"echo OP {corner} {b} {c} $&idr $&ipb $&idn $&inb $&idp $&vr $&vf"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rundir")
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--blocks", default=ring.CANDIDATE)
    a = ap.parse_args()
    os.makedirs(a.rundir, exist_ok=True)
    worst_err, worst_vsd, n = 0.0, 9.0, 0
    for corner in a.corners:
        path = os.path.join(a.rundir, f"op_{corner}.sp")
        open(path, "w").write(deck(corner, a.blocks))
        r = subprocess.run(["ngspice", "-b", path], cwd=a.rundir, capture_output=True, text=True)
        out = r.stdout + r.stderr
        open(path[:-3] + ".log", "w").write(out)
        rows = [l.split()[1:] for l in out.splitlines() if l.startswith("OP ")]
        if r.returncode or len(rows) != len(BANDS) * len(CODES):
            print(f"ngspice failed at {corner}", file=sys.stderr)
            sys.exit(1)
        for row in rows:
            cor, b, c = row[0], int(row[1]), int(row[2])
            idr, ipb, idn, inb, idp, vr, vf = (abs(float(x)) for x in row[3:])
            design = c / VBPF_UNITS * idp
            fr, ff = idr - ipb, idn
            er = 100 * (fr - design) / design if c else 0.0
            ef = 100 * (ff - design) / design if c else 0.0
            print(f"{cor} band {b:2d} code {c:2d}: fine_r_ua {fr * 1e6:7.3f} fine_f_ua {ff * 1e6:7.3f} "
                  f"design_ua {design * 1e6:7.3f} err_r_pct {er:6.2f} err_f_pct {ef:6.2f} "
                  f"vsd_r {vr:.3f} vsd_f {vf:.3f} band_r_ua {ipb * 1e6:7.2f} band_f_ua {inb * 1e6:7.2f}")
            if c:
                worst_err = max(worst_err, abs(er), abs(ef))
                worst_vsd = min(worst_vsd, vr, vf)
                n += 1
    print(f"worst_fine_err_pct = {worst_err:.2f}")
    print(f"worst_vsd_v = {worst_vsd:.3f}")


if __name__ == "__main__":
    main()
