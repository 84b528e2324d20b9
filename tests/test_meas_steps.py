"""Code steps of a ring from its edge delays in place, and steps at every code from the edge currents."""

import numpy as np
import pytest

from mdll_meas import (
    CHAIN,
    MeasError,
    next_edge,
    read_wrdata,
    ring_cycles,
    single_edge_steps,
    steps_from_currents,
    trailing_ones,
    window_mean,
)
from conftest import held_waves

PS = 1e-12
VDD = 1.8
RAMP = 80 * PS
BASE = {"R2": 150, "R3": 152, "R4": 149, "F1": 160, "F2": 151, "F3": 150, "F4": 148, "R1": 165}  # ps
# stages 1 and 3 one code up: own delay change, and the change each makes in the next edge of the ring
ODD = {"R1": -0.05, "F1": -0.04, "R3": -0.6, "F3": -0.55, "R2": -0.01, "F2": -0.008, "R4": -0.1, "F4": -0.09}
ODD_STEPS = {"R1": 0.06, "F1": 0.048, "R3": 0.7, "F3": 0.64}
STAGE_OF = {"R1": (0, 1), "R2": (1, 1), "R3": (2, 1), "R4": (3, 1), "F1": (0, 0), "F2": (1, 0), "F3": (2, 0),
            "F4": (3, 0)}


def ring_waves(t, delays, cycles=7, start=100 * PS):
    """Four stage outputs of a ring whose eight edge delays (ps, by name) are `delays`; the first cycles run
    fast by a decaying amount, alike for every set of delays, as a simulated ring settles."""
    points = [[(t[0], 0.0)] for _ in range(4)]
    now = start
    edges = []
    for i in range(cycles + 1):
        settle = 1 - 0.003 * 0.25 ** i
        for name in ["R1"] + CHAIN[:-1] if i == 0 else CHAIN:
            if i == 0 and name == "R1":
                edges.append((now, 0, 1))
                continue
            now += delays[name] * PS * settle
            stage, rising = STAGE_OF[name]
            edges.append((now, stage, rising))
    for when, stage, rising in edges:
        lo, hi = (0.0, VDD) if rising else (VDD, 0.0)
        points[stage] += [(when - RAMP / 2, lo), (when + RAMP / 2, hi)]
    return held_waves(t, points)


def moved(changes, scale=1.0):
    return {n: BASE[n] + scale * changes.get(n, 0.0) for n in BASE}


def grid(stop=9000 * PS, step=10 * PS, offset=3.7 * PS):
    return np.arange(offset, stop, step)


def cycles_of(delays, **kw):
    t = grid()
    return ring_cycles(t, ring_waves(t, delays), VDD, **kw)


def test_chain_order():
    assert [next_edge(e) for e in ["R1", "R4", "F4"]] == ["R2", "F1", "R1"]
    assert sorted(CHAIN) == sorted(BASE)


def test_ring_cycles_known_delays():
    r = cycles_of(BASE)
    assert r.cycles == 7
    period, d = window_mean(r, 5, 2)
    assert period == pytest.approx(sum(BASE.values()) * PS, abs=0.01 * PS)
    for name, want in BASE.items():
        assert d[name] == pytest.approx(want * PS, abs=0.01 * PS)
    # the eight delays of each cycle add up to its period
    assert np.allclose(sum(r.delays.values()), r.periods, rtol=0, atol=1e-18)


def test_single_edge_steps_known_answer():
    base, odd = cycles_of(BASE), cycles_of(moved(ODD))
    steps = single_edge_steps(base, odd, ODD_STEPS, 2, 2, settle_tol=0.01 * PS)
    for name, want in ODD_STEPS.items():
        assert steps[name] == pytest.approx(want * PS, abs=0.002 * PS)
    # the moved edges' steps add up to the period change
    dt = window_mean(base, 2, 2)[0] - window_mean(odd, 2, 2)[0]
    assert sum(steps.values()) == pytest.approx(dt, abs=1e-18)


def test_one_lsb_error_caught():
    """Stage 3 two codes up where one is meant: its step reads one step too large, the others hold."""
    wrong = dict(ODD)
    wrong.update({"R3": -1.2, "R4": -0.2})
    steps = single_edge_steps(cycles_of(BASE), cycles_of(moved(wrong)), ODD_STEPS, 2, 2)
    assert steps["R3"] - ODD_STEPS["R3"] * PS == pytest.approx(ODD_STEPS["R3"] * PS, abs=0.002 * PS)
    assert steps["F3"] == pytest.approx(ODD_STEPS["F3"] * PS, abs=0.002 * PS)


def test_swapped_runs_give_negative_steps():
    steps = single_edge_steps(cycles_of(moved(ODD)), cycles_of(BASE), ODD_STEPS, 2, 2)
    assert all(s < 0 for s in steps.values())
    assert steps["R3"] == pytest.approx(-0.7 * PS, abs=0.002 * PS)


def test_swapped_stages_fail():
    t = grid()
    waves = ring_waves(t, BASE)
    with pytest.raises(MeasError, match="missing"):
        ring_cycles(t, [waves[0], waves[2], waves[1], waves[3]], VDD)
    with pytest.raises(MeasError, match="missing"):
        ring_cycles(t, [VDD - waves[0]] + waves[1:], VDD)


def test_neighbours_and_short_runs_refused():
    base, odd = cycles_of(BASE), cycles_of(moved(ODD))
    with pytest.raises(MeasError, match="neighbours"):
        single_edge_steps(base, odd, ["R2", "R3"], 2, 2)
    with pytest.raises(MeasError, match="cycles"):
        single_edge_steps(base, odd, ["R3"], 6, 2)
    with pytest.raises(MeasError, match="unknown edge"):
        single_edge_steps(base, odd, ["R5"], 2, 2)


def test_unsettled_step_refused():
    """Compared from the first cycle, where the runs still settle differently, the spread is caught."""
    t = grid()
    base = ring_cycles(t, ring_waves(t, BASE), VDD)
    late = ring_cycles(t, ring_waves(t - 40 * PS, moved(ODD)), VDD)  # a run started 40 ps late
    assert single_edge_steps(base, late, ["R3"], 2, 2)  # a shift alone cancels
    # the moved ring slips 1 ps late in the middle of stage 3's rising edge of cycle 4
    late = np.where(t > 5230 * PS, 1 * PS, 0)
    waves = [np.interp(t, t + late, w) for w in ring_waves(t, moved(ODD))]
    assert single_edge_steps(base, ring_cycles(t, waves, VDD), ["R3"], 2, 2, settle_tol=0.1 * PS)
    with pytest.raises(MeasError, match="not settled"):
        single_edge_steps(base, ring_cycles(t, waves, VDD), ["R3"], 2, 3, settle_tol=0.1 * PS)


def test_step_files(cases):
    runs = []
    for name in ("ring_base.txt", "ring_odd.txt"):
        w = read_wrdata(cases / name)
        runs.append(ring_cycles(w["time"], [w[f"s{k}"] for k in range(1, 5)], VDD))
    steps = single_edge_steps(*runs, ODD_STEPS, 2, 2)
    for name, want in ODD_STEPS.items():
        assert steps[name] == pytest.approx(want * PS, abs=0.002 * PS)


@pytest.mark.parametrize("name, message", [("ring_truncated.txt", "cut short"),
                                           ("ring_garbled.txt", "non-numeric")])
def test_bad_step_files(cases, name, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(cases / name)


# steps at every code from the edge currents

UNIT = 0.04e-6
I0 = 14e-6


def currents(n=64, error_at=None):
    """Binary legs of one unit a code over a fixed current; error_at: the leg switched at that code short by
    one unit (the code's step loses one LSB)."""
    i = I0 + UNIT * np.arange(n)
    if error_at is not None:
        i[error_at:] -= UNIT
    return i


def test_trailing_ones():
    assert [trailing_ones(c) for c in (0, 1, 2, 3, 7, 30, 31, 62)] == [0, 1, 0, 2, 3, 0, 5, 0]


def test_steps_scale_as_one_over_current_squared():
    i = currents()
    s0 = 0.8 * PS
    steps, bound = steps_from_currents(i, {0: s0})
    assert steps.size == 63 and not bound[0] and bound[1:].all()
    want = s0 * i[0] * i[1] / (i[:-1] * i[1:])
    assert np.allclose(steps, want, rtol=1e-12)
    assert steps.argmax() == 0 and np.all(np.diff(steps) < 0)


def test_measured_carry_scales_its_own_codes():
    i = currents()
    steps, bound = steps_from_currents(i, {0: 0.8 * PS, 31: 0.9 * PS})
    assert steps[31] == 0.9 * PS and not bound[31]
    # code 31 has five trailing ones; no other code below 63 has, so the rest scale from code 0
    assert steps[15] == pytest.approx(0.8 * PS * i[0] * i[1] / (i[15] * i[16]), rel=1e-12)
    steps, _ = steps_from_currents(i, {0: 0.8 * PS, 1: 0.7 * PS})
    assert steps[5] == pytest.approx(0.7 * PS * i[1] * i[2] / (i[5] * i[6]), rel=1e-12)  # 5 ends in one 1
    assert steps[4] == pytest.approx(0.8 * PS * i[0] * i[1] / (i[4] * i[5]), rel=1e-12)


def test_one_lsb_current_error_caught():
    """Leg 5 one unit short: the carry 31 -> 32 adds no current, so its step is zero; two units short, the
    step turns back and is counted."""
    steps, _ = steps_from_currents(currents(error_at=32), {0: 0.8 * PS})
    assert steps[31] == 0 and np.sum(steps < 0) == 0
    i = currents()
    i[32:] -= 2 * UNIT
    steps, _ = steps_from_currents(i, {0: 0.8 * PS})
    assert np.sum(steps < 0) == 1 and steps[31] < 0
    # a measured step that turned back is kept as measured
    steps, _ = steps_from_currents(currents(), {0: 0.8 * PS, 31: -0.1 * PS})
    assert np.sum(steps < 0) == 1


@pytest.mark.parametrize("table, measured, message", [
    ([14e-6], {0: 1e-12}, "at least 2"),
    ([14e-6, np.nan, 15e-6], {0: 1e-12}, "positive and finite"),
    ([14e-6, -1e-6, 15e-6], {0: 1e-12}, "positive and finite"),
    ([14e-6, 14.1e-6], {}, "no measured step"),
    ([14e-6, 14.1e-6], {1: 1e-12}, "outside"),
    ([14e-6, 14e-6, 14.1e-6], {0: 1e-12}, "no current step"),
])
def test_current_table_errors(table, measured, message):
    with pytest.raises(MeasError, match=message):
        steps_from_currents(table, measured)
