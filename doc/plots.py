import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import mdll_meas as mm  # noqa: E402
from doc import datasheet as ds  # noqa: E402

USAGE = """usage: python3 doc/plots.py SPEC_DIR [RUN_NAME] [OUT_DIR]

SPEC_DIR is a sign-off run's build/signoff/mdll/spec folder. Writes tuning.png, lock_tt.png and phase_noise.png
into OUT_DIR (default doc/); a plot whose run is missing is skipped and said so. Needs matplotlib."""
HERE = os.path.dirname(os.path.abspath(__file__))
COLOURS = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
DPI = 90


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def tuning(spec, run_name, out=HERE):
    """Period at A = 0 and A = 504 against band, every corner, from line_codes' printed band figures."""
    runs = ds.read_bench(spec, "line_codes")
    if not runs:
        return None, "no run of bench line_codes in this folder"
    fig, ax = plt.subplots(figsize=(6, 3.6))
    drawn = []
    for corner in ds.CORNERS:
        run = runs.get((corner, None))
        if run is None:
            continue
        t0 = [run.figures.get(f"band{b:02d}_t0_ps", np.nan) for b in range(32)]
        t5 = [run.figures.get(f"band{b:02d}_t504_ps", np.nan) for b in range(32)]
        if np.isnan(t0).all():
            continue
        colour = COLOURS[corner]
        ax.fill_between(range(32), t5, t0, color=colour, alpha=0.25, lw=0)
        ax.plot(range(32), t0, color=colour, lw=1, label=corner)
        ax.plot(range(32), t5, color=colour, lw=1, ls="--")
        drawn.append(run.point)
    if not drawn:
        plt.close(fig)
        return None, "the line_codes runs printed no band periods"
    for target in ds.TARGET_PS.values():
        ax.axhline(target, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("band")
    ax.set_ylabel("ring period (ps)")
    ax.legend(fontsize=8, ncol=5)
    ax.set_title(f"line_codes ({run_name}): solid A = 0, dashed A = 504", fontsize=9)
    fig.tight_layout()
    return save(fig, out, "tuning.png"), (
        f"Tuning range by band and corner: bench line_codes, runs {', '.join(drawn)} of {run_name}; the dotted "
        "lines are the periods of 800 and 600 MHz.")


def lock(spec, run_name, out=HERE):
    """P0's cycle periods and the accumulator from the deck's start to lock, loop tt, N = 8."""
    runs = ds.read_bench(spec, "loop")
    run = runs.get(("tt", 8)) if runs else None
    if run is None:
        return None, "no run of bench loop at tt, N = 8 in this folder"
    wave = os.path.join(spec, "loop", run.point, "loop.txt")
    if not os.path.isfile(wave):
        return None, f"{run.label()} left no loop.txt"
    tab = mm.read_wrdata(wave)
    t = tab["time"]
    vdd = 1.8
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise")
    a = sum((tab[f"v(a{j})"] > vdd / 2).astype(int) << j for j in range(9))
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax1.plot(rises[1:] * 1e9, np.diff(rises) * 1e12, ".", ms=1.5, color="k")
    ax1.set_ylim(1100, 1400)
    ax1.set_ylabel("P0 cycle (ps)")
    ax1.set_title(f"{run.label()} ({run_name}): from the deck's start", fontsize=9)
    ax2.plot(t * 1e9, a, color="tab:blue", lw=1)
    locked = tab["v(lock)"] > vdd / 2
    ax2.fill_between(t * 1e9, a.min(), a.max(), where=locked, color="tab:green", alpha=0.15, lw=0, label="lock")
    ax2.set_ylabel("accumulator A")
    ax2.set_xlabel("time (ns)")
    ax2.legend(fontsize=8)
    fig.tight_layout()
    return save(fig, out, "lock_tt.png"), (
        f"The transistor loop from its warm start to lock and through the 50 ps step, bench loop, run {run.point} "
        f"of {run_name}.")


PSD_SOURCES = [("own_flicker", "cells' own, flicker", "tab:blue", "-"),
               ("own_white", "cells' own, white", "tab:blue", "--"),
               ("bias_flicker", "bias, flicker", "tab:red", "-"),
               ("bias_white", "bias, white", "tab:red", "--"),
               ("total", "total", "k", "-")]


def read_psd(path):
    """{column: array} of a model run's jitter_psd.csv (f_hz and one timing PSD in s^2/Hz a source)."""
    with open(path) as f:
        head = f.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or "f_hz" not in head or "total" not in head:
        raise ValueError(f"{path}: not a jitter_psd.csv")
    return {h: data[:, k] for k, h in enumerate(head)}


def ssb_dbc(psd_s2, f_out):
    """Single-sideband phase noise (dBc/Hz) at a carrier f_out of a one-sided timing PSD (s^2/Hz)."""
    return 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * psd_s2 / 2, 1e-30))


def phase_noise(spec, run_name, out=HERE):
    """The model's phase noise by source at tt, both N (the first corner with a run where tt has none)."""
    runs = ds.read_bench(spec, "model")
    if not runs:
        return None, "no run of bench model in this folder"
    found = []
    for nmul in ds.NMULS:
        for corner in ds.CORNERS:
            run = runs.get((corner, nmul))
            path = os.path.join(spec, "model", run.point, "jitter_psd.csv") if run else None
            if path and os.path.isfile(path):
                found.append((nmul, run, read_psd(path)))
                break
    if not found:
        return None, "the model runs left no jitter_psd.csv"
    fig, axes = plt.subplots(1, len(found), figsize=(3.4 * len(found) + 0.6, 3.4), squeeze=False, sharey=True)
    for ax, (nmul, run, psd) in zip(axes[0], found):
        f = psd["f_hz"]
        for key, label, colour, style in PSD_SOURCES:
            if key in psd and psd[key].max() > 0:
                ax.semilogx(f, ssb_dbc(psd[key], nmul * 100e6), color=colour, ls=style, lw=1, label=label)
        ax.set_title(f"{run.label()}, {nmul * 100} MHz", fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.grid(True, which="both", lw=0.3, alpha=0.5)
    axes[0][0].set_ylabel("L(f) at P0 (dBc/Hz, estimate)")
    axes[0][0].set_ylim(bottom=-180)
    axes[0][-1].legend(fontsize=7)
    fig.tight_layout()
    names = ", ".join(r.point for _, r, _ in found)
    return save(fig, out, "phase_noise.png"), (
        f"Phase noise at P0 by source, an estimate from .noise and the impulse sensitivity function, after the "
        f"loop's high-pass and the reset at every REF edge (bench model, runs {names} of {run_name}); REF's own "
        "jitter enters the total as a figure, not a spectrum.")


if __name__ == "__main__":
    args = sys.argv[1:]
    if not 1 <= len(args) <= 3 or not os.path.isdir(args[0]):
        sys.exit(USAGE)
    spec = args[0]
    name = args[1] if len(args) > 1 else "the run"
    out = args[2] if len(args) > 2 else HERE
    os.makedirs(out, exist_ok=True)
    for plot in (tuning, lock, phase_noise):
        path, text = plot(spec, name, out)
        print(path or f"skipped: {text}")
