"""Icarus runs of benches/model_tb.sv (the block models round mdll_ctrl) with the corner's fitted parameters."""
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = ["line_model", "div_model", "sel_model", "bbpd_model", "dqs_model", "duty_model"]
BENCH = os.path.join(ROOT, "benches", "model_tb.sv")
REF_PS = 10000.0


class ModelError(Exception):
    """A model run that cannot give figures (compile error, a run that ends early, an unread report)."""


def rtl_sources():
    """mdll_ctrl's sources in the order mk/rtl.mk compiles them."""
    with open(os.path.join(ROOT, "mk", "rtl.mk")) as f:
        m = re.search(r"^RTL_CTRL_SRC\s*:=.*?,([^)]*)\)", f.read(), re.M)
    if not m:
        raise ModelError("mk/rtl.mk: RTL_CTRL_SRC not found")
    return [os.path.join(ROOT, "rtl", n) for n in m.group(1).split()]


def params_text(values):
    return "".join(f"localparam int {k} = {v};\n" if isinstance(v, int) else f"localparam real {k} = {v:.6f};\n"
                   for k, v in values.items())


def build(wd, values, models=None):
    """Write fit_params.svh into wd and compile the loop; returns the image's path. models maps a block model's
    name to another source file (a patched copy)."""
    with open(os.path.join(wd, "fit_params.svh"), "w") as f:
        f.write(params_text(values))
    image = os.path.join(wd, "model_tb.vvp")
    models = models or {}
    src = rtl_sources() + [models.get(m, os.path.join(ROOT, "model", m + ".sv")) for m in MODELS] + [BENCH]
    r = subprocess.run(["iverilog", "-g2012", "-I", wd, "-s", "model_tb", "-o", image] + src,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("iverilog failed: " + (r.stderr or r.stdout)[:2000])
    return image


class Report:
    """A run's report: per REF cycle (t_ps, band, a, frac, lock, nsel, range_err, trim, INB - INA at the
    detector in ps), events, glitches, P0's rising edges (ps, where the run logs them)."""

    def __init__(self, text):
        rows, self.events, self.glitches, self.errors, p0 = [], [], [], [], []
        for line in text.splitlines():
            w = line.split()
            if not w:
                continue
            if w[0] == "R" and len(w) == 10:
                rows.append([float(x) for x in w[1:]])
            elif w[0] == "S":
                self.events.append(w[1:])
            elif w[0] == "P" and len(w) == 2:
                p0.append(float(w[1]))
            elif w[0] == "G":
                self.glitches.append((float(w[1]), int(w[2]), float(w[3])))
            elif line.startswith(("ERROR", "FATAL", "Error")):
                self.errors.append(line)
        self.cycles = np.array(rows) if rows else np.zeros((0, 9))
        self.p0 = np.array(p0)
        if not any(e[0] == "end" for e in self.events):
            raise ModelError("model run ended without its end line")

    def event(self, name):
        for e in self.events:
            if e[0] == name:
                return e[1:]
        return None

    @property
    def t_ps(self):
        return self.cycles[:, 0]

    @property
    def acc(self):
        """Accumulator with its fraction bits, in LSB."""
        return self.cycles[:, 2] + self.cycles[:, 3] / 16.0


def run(image, wd, name, **plusargs):
    """Run the image once with +key=value plusargs; the report is kept as NAME.log in wd."""
    args = [f"+{k}={v}" for k, v in plusargs.items()]
    r = subprocess.run(["vvp", "-n", image] + args, cwd=wd, capture_output=True, text=True)
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise ModelError(f"vvp failed on {name} (exit {r.returncode})")
    rep = Report(r.stdout)
    if rep.errors:
        raise ModelError(f"{name}: model assertion: {rep.errors[0]}")
    return rep
