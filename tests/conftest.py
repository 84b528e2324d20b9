"""Shared helpers for the tests: the project root on sys.path, synthetic waveforms, wrdata writing."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def trapezoid(t, period, duty, delay, ramp, vdd):
    """Trapezoid wave: rising edge crosses vdd/2 at delay + n*period, falling edge duty*period later;
    both edges are linear ramps of `ramp` seconds from 0 to vdd."""
    high = duty * period
    x = np.mod(np.asarray(t) - delay, period)
    xp = [0, ramp / 2, high - ramp / 2, high + ramp / 2, period - ramp / 2, period]
    fp = np.array([0.5, 1, 1, 0, 0, 0.5]) * vdd
    return np.interp(x, xp, fp)


def held_waves(t, points):
    """One wave a list of (time, level) corners, linear between them and held from the last to t's end."""
    out = []
    for p in points:
        p.append((t[-1], p[-1][1]))
        x, y = zip(*p)
        out.append(np.interp(t, x, y))
    return out


def write_wrdata(path, t, columns):
    """Write a file as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[n] for n in columns])
    with open(path, "w") as f:
        f.write("".join(f" {n:<15}" for n in names) + "\n")
        for row in rows:
            f.write("".join(f"{x: .8e} " for x in row) + "\n")
    return path


@pytest.fixture
def wave():
    return trapezoid


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases" / "meas"


@pytest.fixture
def root():
    return ROOT


def edges_wave(t, rises, falls, vdd, ramp):
    """Piecewise-linear wave with ramp-long edges crossing vdd/2 at the given times, at the first edge's starting
    level before it."""
    pts = sorted([(r, 0.0, vdd) for r in rises] + [(f, vdd, 0.0) for f in falls])
    xp, fp = [t[0]], [pts[0][1]]
    for x, a, b in pts:
        xp += [x - ramp / 2, x + ramp / 2]
        fp += [a, b]
    xp.append(t[-1])
    fp.append(fp[-1])
    return np.interp(t, xp, fp)
