"""Crossings, period, duty cycle and phase spacing on synthetic waveforms with known answers."""

import numpy as np
import pytest
from conftest import edges_wave

from mdll_meas import (
    MeasError,
    crossings,
    duty,
    duty_from_edges,
    mean_delay,
    period,
    period_from_edges,
    phases,
    tap90_error,
)

PS = 1e-12
VDD = 1.8
T = 1250 * PS
RAMP = 100 * PS
TOL = 0.01 * PS  # the required interpolation accuracy


def coarse_grid(stop, step=50 * PS, offset=7.3 * PS):
    """Uniform grid whose points fall off the edges; step = RAMP/2 is the coarsest that keeps the
    two samples around a crossing on the same linear edge."""
    return np.arange(offset, stop, step)


def irregular_grid(stop, seed=1):
    """Grid with random steps of 3 to 50 ps, as a simulator's changing time step."""
    steps = np.random.default_rng(seed).uniform(3 * PS, 50 * PS, int(stop / (3 * PS)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t < stop]


@pytest.mark.parametrize("grid", [coarse_grid, irregular_grid])
def test_crossings_interpolated(wave, grid):
    t = grid(10 * T)
    delay = 123.456 * PS
    v = wave(t, T, 0.4, delay, RAMP, VDD)
    rise = crossings(t, v, VDD, "rise")
    fall = crossings(t, v, VDD, "fall")
    want_rise = delay + T * np.arange(10)
    want_fall = want_rise + 0.4 * T
    assert rise.size == 10 and fall.size == 10
    assert np.max(np.abs(rise - want_rise)) < TOL
    assert np.max(np.abs(fall - want_fall)) < TOL


def test_crossings_level_start_window(wave):
    t = coarse_grid(10 * T)
    v = wave(t, T, 0.5, 100 * PS, RAMP, VDD)
    # at level 0.45 V (a quarter up the edge) the rising edge crosses RAMP/4 earlier
    low = crossings(t, v, VDD, "rise", level=0.45)
    assert np.max(np.abs(low - (100 * PS - RAMP / 4 + T * np.arange(10)))) < TOL
    kept = crossings(t, v, VDD, "rise", start=3 * T, window=4 * T)
    assert np.max(np.abs(kept - (100 * PS + T * np.arange(3, 7)))) < TOL


def test_crossing_on_a_sample():
    t = np.array([0, 1, 2, 3, 4]) * PS
    v = np.array([0, VDD / 2, VDD, VDD / 2, 0])
    # a sample at the level counts as above it: the rise is at that sample, the fall leaves it
    assert crossings(t, v, VDD, "rise").tolist() == [1 * PS]
    assert crossings(t, v, VDD, "fall").tolist() == [3 * PS]


def test_period_mean_and_per_cycle():
    t = coarse_grid(12 * T)
    rises = 200 * PS + T * np.arange(11)
    rises[5:] += 20 * PS  # cycle 4 is 20 ps long, as a replaced cycle
    v = edges_wave(t, rises, rises + T / 2, VDD, RAMP)
    p = period(t, v, VDD, k=8)
    assert p.cycles == 10
    assert abs(p.mean_s - (T + 2 * PS)) < TOL
    assert abs(p.max_s - (T + 20 * PS)) < TOL
    assert abs(p.min_s - T) < TOL
    assert abs(p.pp_s - 20 * PS) < TOL
    assert np.argmax(p.periods_s) == 4


def test_period_after_settling(wave):
    t = coarse_grid(20 * T)
    v = np.where(t < 5 * T, wave(t, 1000 * PS, 0.5, 0, RAMP, VDD), wave(t, T, 0.5, 0, RAMP, VDD))
    p = period(t, v, VDD, k=8, start=6 * T)
    assert abs(p.mean_s - T) < TOL and p.pp_s < TOL


def test_period_too_few_cycles(wave):
    t = coarse_grid(8.5 * T)
    v = wave(t, T, 0.5, 100 * PS, RAMP, VDD)
    assert period(t, v, VDD, k=8).cycles == 8
    with pytest.raises(MeasError, match="period needs 9 cycles, found 8"):
        period(t, v, VDD, k=9)
    with pytest.raises(MeasError, match="found 0"):
        period(t, np.zeros_like(t), VDD, k=1)


@pytest.mark.parametrize("d", [0.3, 0.5, 0.525, 0.7])
def test_duty_known(wave, d):
    t = irregular_grid(40 * T, seed=2)
    v = wave(t, T, d, 77 * PS, RAMP, VDD)
    got = duty(t, v, VDD, k=32)
    assert got.cycles >= 32
    assert abs(got.mean_pct - d * 100) < TOL / T * 100
    assert got.max_pct - got.min_pct < TOL / T * 100


def test_duty_swapped_edges_complement(wave):
    t = coarse_grid(40 * T)
    v = wave(t, T, 0.46, 0, RAMP, VDD)
    rise = crossings(t, v, VDD, "rise")
    fall = crossings(t, v, VDD, "fall")
    assert duty_from_edges(rise, fall, 32).mean_pct == pytest.approx(46, abs=1e-6)
    assert duty_from_edges(fall, rise, 32).mean_pct == pytest.approx(54, abs=1e-6)
    assert duty(t, VDD - v, VDD, 32).mean_pct == pytest.approx(54, abs=1e-6)


def test_duty_too_few_cycles(wave):
    t = coarse_grid(20 * T)
    v = wave(t, T, 0.5, 50 * PS, RAMP, VDD)
    with pytest.raises(MeasError, match="duty needs 32 cycles"):
        duty(t, v, VDD, 32)
    with pytest.raises(MeasError, match="no falling edge"):
        duty_from_edges([0, T, 2 * T], [0.5 * T], 2)


def test_phases_eight_taps(wave):
    t = coarse_grid(20 * T)
    err = [0, 1.5, -2.25, 3, 0.4, -0.7, 5, -4]
    waves = {f"P{45 * k}": wave(t, T, 0.5, 60 * PS + k * T / 8 + e * PS, RAMP, VDD) for k, e in enumerate(err)}
    per, out = phases(t, waves, "P0", VDD, k=16)
    assert abs(per.mean_s - T) < TOL
    assert list(out) == [f"P{45 * k}" for k in range(1, 8)]
    for k in range(1, 8):
        s = out[f"P{45 * k}"]
        assert abs(s.rise_s - (k * T / 8 + err[k] * PS)) < TOL
        assert abs(s.fall_s - (k * T / 8 + err[k] * PS)) < TOL
        assert abs(s.rise_err_s - err[k] * PS) < TOL
        assert abs(s.err_s - abs(err[k]) * PS) < TOL
        assert s.pairs >= 16


def test_phases_rising_and_falling_apart(wave):
    t = coarse_grid(20 * T)
    p0 = wave(t, T, 0.5, 0, RAMP, VDD)
    p45 = wave(t, T, 0.5 + 6 * PS / T, T / 8 + 2 * PS, RAMP, VDD)  # rises 2 ps late, falls 8 ps late
    _, out = phases(t, {"p0": p0, "p45": p45}, "p0", VDD, 16)
    s = out["p45"]
    assert abs(s.rise_err_s - 2 * PS) < TOL and abs(s.fall_err_s - 8 * PS) < TOL
    assert abs(s.err_s - 8 * PS) < TOL


def test_phases_swapped_taps(wave):
    t = coarse_grid(20 * T)
    a = wave(t, T, 0.5, 0, RAMP, VDD)
    b = wave(t, T, 0.5, 4 * PS, RAMP, VDD)  # b lags a by 4 ps
    _, fwd = phases(t, {"a": a, "b": b}, "a", VDD, 16, degrees={"a": 0, "b": 0})
    _, back = phases(t, {"b": b, "a": a}, "b", VDD, 16, degrees={"a": 0, "b": 0})
    assert abs(fwd["b"].rise_err_s - 4 * PS) < TOL
    assert abs(back["a"].rise_err_s + 4 * PS) < TOL  # swapped: the negative spacing
    assert abs(back["a"].rise_s - (T - 4 * PS)) < TOL  # as the next edge, one period less 4 ps
    p45 = wave(t, T, 0.5, T / 8, RAMP, VDD)
    _, out = phases(t, {"P45": a, "P0": p45}, "P0", VDD, 16)  # P0 and P45 swapped
    assert abs(out["P45"].rise_s - (T - T / 8)) < TOL  # -T/8 modulo one period
    assert abs(out["P45"].rise_err_s + T / 4) < TOL  # far off the ideal T/8


def test_tap90_error(wave):
    t = irregular_grid(20 * T, seed=3)
    p0 = wave(t, T, 0.5, 30 * PS, RAMP, VDD)
    p90 = wave(t, T, 0.5 - 7 * PS / T, 30 * PS + T / 4 + 2 * PS, RAMP, VDD)  # +2 ps rising, -5 ps falling
    rise, fall, worst = tap90_error(t, p0, p90, VDD, 16)
    assert abs(rise - 2 * PS) < TOL and abs(fall + 5 * PS) < TOL and abs(worst - 5 * PS) < TOL
    rise, fall, worst = tap90_error(t, p90, p0, VDD, 16)  # swapped taps: far off, beyond any limit
    assert abs(rise - (T / 2 - 2 * PS)) < TOL  # 3T/4 - 2 ps after, less T/4
    assert abs(fall - (-T / 2 + 5 * PS)) < TOL  # 3T/4 + 5 ps after, less T/4, wrapped
    assert abs(worst - (T / 2 - 2 * PS)) < TOL


def test_phases_faults(wave):
    t = coarse_grid(20 * T)
    p0 = wave(t, T, 0.5, 0, RAMP, VDD)
    p90 = wave(t, T, 0.5, T / 4, RAMP, VDD)
    gappy = np.where((t > 5 * T) & (t < 7 * T), 0.0, p90)
    with pytest.raises(MeasError, match="p90 rising: no edge within one period"):
        phases(t, {"p0": p0, "p90": gappy}, "p0", VDD, 16)
    stopped = np.where(t > 17.5 * T, 0.0, p90)
    with pytest.raises(MeasError, match="no edge within one period"):
        tap90_error(t, p0, stopped, VDD, 16)
    with pytest.raises(MeasError, match="period needs 32 cycles"):
        tap90_error(t, p0, p90, VDD, 32)
    with pytest.raises(MeasError, match="ends in no degrees"):
        phases(t, {"p0": p0, "dqs": p90}, "p0", VDD, 16)
    with pytest.raises(MeasError, match="reference tap"):
        phases(t, {"p90": p90}, "p0", VDD, 16)


def test_mean_delay_pairs():
    ref = np.arange(10) * T
    assert mean_delay(ref, ref + 100 * PS, T, 10) == (pytest.approx(100 * PS, abs=1e-18), 10)
    with pytest.raises(MeasError, match="delay needs 11 edge pairs, found 10"):
        mean_delay(ref, ref + 100 * PS, T, 11)
    with pytest.raises(MeasError, match="at 1.250000e-08 s"):
        mean_delay(np.append(ref, 10 * T), ref + 100 * PS, T, 10)


def test_ringing_through_level_is_one_crossing():
    t = np.arange(0, 2000 * PS, 1 * PS)
    v = np.where(t < 500 * PS, 0.0, VDD)
    # a slow edge that wiggles through VDD/2 three times before it reaches the far threshold
    ring = (t >= 500 * PS) & (t < 560 * PS)
    v[ring] = VDD / 2 + 0.04 * np.sin(2 * np.pi * (t[ring] - 500 * PS) / (20 * PS))
    rise = crossings(t, v, VDD, "rise")
    assert rise.size == 1
    assert 540 * PS <= rise[0] <= 560 * PS


def test_runt_is_an_error():
    t = np.arange(0, 3000 * PS, 5 * PS)
    v = edges_wave(t, [500 * PS, 2000 * PS], [1500 * PS], VDD, RAMP)
    bump = (t > 1650 * PS) & (t < 1850 * PS)
    v[bump] = 0.95  # above VDD/2, below VDD/2 + VDD/20
    with pytest.raises(MeasError, match="runt"):
        crossings(t, v, VDD, "rise")
    # the same bump below the level is noise, not an edge
    v[bump] = 0.85
    assert crossings(t, v, VDD, "rise").size == 2


def test_glitch_caught_by_min_gap():
    t = np.arange(0, 3000 * PS, 1 * PS)
    v = edges_wave(t, [500 * PS, 1200 * PS, 2000 * PS], [1000 * PS, 1230 * PS], VDD, RAMP)
    assert crossings(t, v, VDD, "rise").size == 3  # a full-swing glitch is two edges
    with pytest.raises(MeasError, match="glitch"):
        crossings(t, v, VDD, "rise", min_gap=50 * PS)
    assert crossings(t, v, VDD, "rise", min_gap=20 * PS).size == 3


def test_hysteresis_zero_is_plain_level_crossing():
    t = np.arange(0, 3000 * PS, 5 * PS)
    v = edges_wave(t, [500 * PS, 2000 * PS], [1500 * PS], VDD, RAMP)
    bump = (t > 1650 * PS) & (t < 1850 * PS)
    v[bump] = 0.95
    assert crossings(t, v, VDD, "rise", hysteresis=0).size == 3
