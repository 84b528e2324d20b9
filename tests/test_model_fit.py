import numpy as np
import pytest

from benches import deckgen as dg
from model import fit


def truth():
    m = fit.LineModel({"R": 70e-12, "F": 60e-12}, {"R": 2.8e-9, "F": 2.6e-9}, {"R": 1.0, "F": 1.0}, 3.0,
                      {"R": 40e-12, "F": 30e-12}, {"R": -1.0e-9, "F": -0.5e-9})
    return m


def points(model, grid=((0, 0), (0, 504), (16, 0), (16, 252), (16, 504), (31, 0), (31, 504))):
    out = []
    for b, a in grid:
        codes = fit.stage_codes(a)
        delays = {k: model.edge(k[0], k[1], b, c) for k, c in codes.items()}
        out.append({"band": b, "a": a, "delays": delays, "period": sum(delays.values())})
    return out


def test_spread_is_the_benches():
    for a in (0, 1, 7, 8, 251, 252, 503, 504):
        assert fit.spread(a) == dg.spread(a)


def test_fit_recovers_a_known_line():
    m = fit.fit_line(points(truth()))
    assert m.c0 == pytest.approx(3.0)
    assert m.g["R"] == pytest.approx(1.0)
    for e, d, k in (("R", 70e-12, 2.8e-9), ("F", 60e-12, 2.6e-9)):
        assert m.d[e] == pytest.approx(d, rel=1e-6)
        assert m.k[e] == pytest.approx(k, rel=1e-6)
    assert m.s1["R"] == pytest.approx(40e-12, rel=1e-6)
    assert m.q1["F"] == pytest.approx(-0.5e-9, rel=1e-6)
    assert m.rms_s < 1e-15


def test_fit_sees_a_changed_point():
    pts = points(truth())
    pts[3]["delays"][(2, "R")] += 5e-12
    assert fit.fit_line(pts).rms_s > 0.5e-12


def test_period_sums_the_eight_edges_and_calibrates():
    m = truth()
    t = m.period(16, 252)
    assert t == pytest.approx(sum(m.edge(k[0], k[1], 16, c) for k, c in fit.stage_codes(252).items()))
    m.calibrate(16, 252, t + 3e-12)
    assert m.period(16, 252) == pytest.approx(t + 3e-12)
    assert m.period(16, 0) - m.period(16, 504) == pytest.approx(truth().period(16, 0) - truth().period(16, 504))


def test_lock_code_and_band_choice():
    m = truth()
    target = m.period(10, 300)
    assert m.lock_code(10, target) == pytest.approx(300, abs=0.01)
    assert m.lock_code(31, m.period(0, 0) + 1e-12) is None
    band, a = m.choose_band(target)
    margins = [min(m.period(b, 0) - target, target - m.period(b, 504)) for b in range(32)]
    assert margins[band] == max(margins)
    assert a == pytest.approx(m.lock_code(band, target))
    assert m.choose_band(10e-9) is None


def test_fit_recovers_a_bent_fine_current():
    bent = truth()
    bent.p = 0.5
    m = fit.fit_line(points(bent, fit_grid()))
    assert m.p == pytest.approx(0.5)
    assert m.c0 == pytest.approx(3.0)
    assert m.gain(16, 300) == pytest.approx(bent.gain(16, 300), rel=1e-6)


def fit_grid():
    return [(b, a) for b in (0, 16, 31) for a in (0, 64, 252, 504)]


def test_period_between_codes_and_gain():
    m = truth()
    assert m.period_at(16, 100.25) == pytest.approx(m.period(16, 100) + 0.25 * (m.period(16, 101) - m.period(16, 100)))
    assert m.period_at(16, 504) == pytest.approx(m.period(16, 504))
    assert m.gain(16, 100) == pytest.approx((m.period(16, 84) - m.period(16, 116)) / 32)
    assert m.gain(16, 500) == pytest.approx((m.period(16, 484) - m.period(16, 504)) / 20)


def test_fit_refuses_bad_points():
    pts = points(truth())
    with pytest.raises(fit.FitError):
        fit.fit_line(pts[:2])
    pts[0]["delays"][(3, "F")] = -1e-12
    with pytest.raises(fit.FitError):
        fit.fit_line(pts)
