"""The 90-degree tap's error split into stage 1's offset, skew, spread and tap buffers, on synthetic edge times."""

import numpy as np
import pytest
from conftest import edges_wave

from mdll_meas import MeasError, tap90_error, tap90_split, tap90_split_from_edges

PS = 1e-12
VDD = 1.8
RAMP = 60 * PS
CHAIN = ["R2", "R3", "R4", "F1", "F2", "F3", "F4", "R1"]
DELAYS = {"R1": 170, "F1": 160, "R2": 150, "F2": 158, "R3": 152, "F3": 150, "R4": 155, "F4": 155}
BUFFERS = {"p0": (60.0, 61.0), "p90": (62.5, 60.0)}


def ring_edges(delays, cycles, buffers=BUFFERS, first=1000.0, jitter=None):
    """Edge times (s) of the four stages, P0 and P90 for `cycles` cycles of constant delays (ps), closed by stage
    1's next rise, and the time of that rise; jitter (ps) adds its own number to each edge delay of each cycle."""
    rise = [[] for _ in range(4)]
    fall = [[] for _ in range(4)]
    t = first
    for c in range(cycles):
        rise[0].append(t)
        for n, name in enumerate(CHAIN):
            t += delays[name] + (0 if jitter is None else jitter[c, n])
            stage = int(name[1]) - 1
            if n < 7:
                (rise if name[0] == "R" else fall)[stage].append(t)
    rise[0].append(t)
    stages = [(np.array(r) * PS, np.array(f) * PS) for r, f in zip(rise, fall)]
    p0 = tuple(e + b * PS for e, b in zip(stages[0], buffers["p0"]))
    p90 = tuple(e + b * PS for e, b in zip(stages[2], buffers["p90"]))
    return stages, p0, p90, t * PS


def parts_sum(s):
    return s.stage1_s + s.skew_s + s.spread_s + s.taps_s


def test_known_parts():
    stages, p0, p90, t_end = ring_edges(DELAYS, 24)
    out = tap90_split_from_edges(stages, p0, p90, 16, t_end)
    rise, fall = out["rise"], out["fall"]
    # m = 165, 154, 151, 155 ps; stage 1 is 35/3 ps longer than the plain mean; s2 + s3 = -6 ps; T = 1250 ps
    assert rise.stage1_s == pytest.approx(-35 / 6 * PS, abs=1e-6 * PS)
    assert rise.skew_s == pytest.approx(-3 * PS, abs=1e-6 * PS)
    assert fall.skew_s == pytest.approx(3 * PS, abs=1e-6 * PS)
    assert rise.spread_s == pytest.approx(-5 / 3 * PS, abs=1e-6 * PS)
    assert rise.taps_s == pytest.approx(2.5 * PS, abs=1e-6 * PS)
    assert fall.taps_s == pytest.approx(-1 * PS, abs=1e-6 * PS)
    assert rise.error_s == pytest.approx(-8 * PS, abs=1e-6 * PS)
    assert fall.error_s == pytest.approx(-5.5 * PS, abs=1e-6 * PS)
    assert rise.delays_s["R1"] == pytest.approx(170 * PS, abs=1e-6 * PS)
    assert rise.pairs == 23


def test_parts_add_up_under_jitter():
    jitter = np.random.default_rng(3).normal(0, 2, (40, 8))
    jitter[:, 0] += np.linspace(0, 4, 40)  # a drifting period
    stages, p0, p90, t_end = ring_edges(DELAYS, 40, jitter=jitter)
    for s in tap90_split_from_edges(stages, p0, p90, 16, t_end, start=3000 * PS).values():
        assert parts_sum(s) == pytest.approx(s.error_s, abs=1e-9 * PS)
        assert s.rest_s == pytest.approx(s.spread_s + s.taps_s)


def test_waves_match_tap90_error():
    jitter = np.random.default_rng(5).normal(0, 1, (30, 8))
    stages, p0, p90, t_end = ring_edges(DELAYS, 30, jitter=jitter)
    t = np.arange(0, t_end + 200 * PS, 5 * PS)
    waves = [edges_wave(t, *s, VDD, RAMP) for s in stages]
    w0, w90 = edges_wave(t, *p0, VDD, RAMP), edges_wave(t, *p90, VDD, RAMP)
    start = 2000 * PS
    split = tap90_split(t, waves, w0, w90, VDD, 16, start=start)
    rise, fall, _ = tap90_error(t, w0, w90, VDD, 16, start=start)
    assert split["rise"].error_s == pytest.approx(rise, abs=1e-6 * PS)
    assert split["fall"].error_s == pytest.approx(fall, abs=1e-6 * PS)
    exact = tap90_split_from_edges(stages, p0, p90, 16, float(t[-1]), start=start)
    for edge in ("rise", "fall"):
        assert split[edge].error_s == pytest.approx(exact[edge].error_s, abs=0.01 * PS)
        assert split[edge].stage1_s == pytest.approx(exact[edge].stage1_s, abs=0.01 * PS)
        assert parts_sum(split[edge]) == pytest.approx(split[edge].error_s, abs=1e-9 * PS)


def test_missing_edge_is_an_error():
    stages, p0, p90, t_end = ring_edges(DELAYS, 24)
    rise2 = np.delete(stages[1][0], 10)
    stages[1] = (rise2, stages[1][1])
    with pytest.raises(MeasError):
        tap90_split_from_edges(stages, p0, p90, 16, t_end)


def test_p90_from_another_cycle_is_an_error():
    # a P90 buffer longer than a period pairs P0's edge with the next cycle's S3 edge
    stages, p0, p90, t_end = ring_edges(DELAYS, 24, buffers={"p0": (60.0, 61.0), "p90": (1300.0, 1300.0)})
    with pytest.raises(MeasError):
        tap90_split_from_edges(stages, p0, p90, 16, t_end)


def test_too_few_cycles():
    stages, p0, p90, t_end = ring_edges(DELAYS, 10)
    with pytest.raises(MeasError):
        tap90_split_from_edges(stages, p0, p90, 16, t_end)
