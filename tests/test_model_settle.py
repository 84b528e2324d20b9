import numpy as np
import pytest

from model import settle as ms


def record(step_at=50, ramp=40, n=300, start=250.0, end=270.0):
    t = np.arange(n) * 10e-9
    a = np.full(n, start)
    a[step_at:step_at + ramp] = np.linspace(start, end, ramp)
    a[step_at + ramp:] = end
    return t, a


def test_known_answer():
    t, a = record()
    # within 2 LSB of 270 from the code 268 on: sample 50 + 36 of the ramp (start 250, 20 codes in 39 steps)
    first = 50 + int(np.ceil((268 - 250) / (20 / 39)))
    assert ms.settle_time(t, a, t[50]) == pytest.approx((first - 50) * 10e-9)


def test_dither_inside_the_band_counts_as_settled_and_an_early_excursion_restarts():
    t, a = record()
    a[120:] += np.where(np.arange(a.size - 120) % 2, 1.0, -1.0)
    base = ms.settle_time(t, a, t[50])
    assert base == pytest.approx(ms.settle_time(*record()[:2], t[50]))
    # out of the band within 32 cycles of settling: the hold starts again after it
    a[100] += 5
    assert ms.settle_time(t, a, t[50]) == pytest.approx(t[101] - t[50])
    # out of the band 32 cycles or more after settling: the settling already counted
    t, a = record()
    a[130] += 5
    assert ms.settle_time(t, a, t[50]) == pytest.approx(base)


def test_too_short_or_never_settled_fails():
    t, a = record(n=100)
    with pytest.raises(ms.SettleError):
        ms.settle_time(t, a, t[50])
    t, a = record()
    a[-70:] = 250 + 10 * np.sin(np.arange(70))
    with pytest.raises(ms.SettleError):
        ms.settle_time(t, a, t[50])
    with pytest.raises(ms.SettleError):
        ms.settle_time(t[:-1], a, t[50])
