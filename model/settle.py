"""Settling after a phase step: the one definition the model and the transistor loop both use."""
import numpy as np

BAND_LSB = 2      # the accumulator stays within this many LSB of its new mean
HOLD = 32         # for this many REF cycles
TAIL = 32         # the new mean: the last TAIL REF cycles of the run


class SettleError(Exception):
    """The record cannot give a settling time (too short, or the accumulator never settled)."""


def settle_time(t_s, acc, t_step_s, tail=TAIL, band=BAND_LSB, hold=HOLD):
    """Seconds from the step to the first REF cycle from which the accumulator stays within `band` LSB of its
    new mean for `hold` cycles. t_s, acc: one sample a REF cycle (the accumulator A + frac / 16, in LSB); the new
    mean is that of the last `tail` samples, which must all lie after the step and after the settling found."""
    t_s = np.asarray(t_s, dtype=float)
    acc = np.asarray(acc, dtype=float)
    if t_s.shape != acc.shape or t_s.ndim != 1:
        raise SettleError("time and accumulator records differ in shape")
    after = np.flatnonzero(t_s >= t_step_s)
    if after.size < tail + hold:
        raise SettleError(f"{after.size} samples after the step, {tail + hold} needed")
    mean = acc[-tail:].mean()
    inside = np.abs(acc - mean) <= band
    for i in after[: after.size - hold + 1]:
        if inside[i:i + hold].all():
            if t_s[i] > t_s[-tail]:
                break
            return t_s[i] - t_step_s
    raise SettleError("the accumulator did not settle before the record's last cycles")
