import numpy as np
import pytest

from model import jitter as mj


def test_reset_weight_limits():
    t = 10e-9
    f = np.array([1e3, 1e4])
    assert mj.reset_weight(f, t) == pytest.approx((2 * np.pi * f * t) ** 2 / 3, rel=1e-3)
    assert mj.reset_weight(np.array([100e6, 200e6]), t) == pytest.approx([2, 2], abs=1e-9)


def test_white_rate_integrates_to_a_random_walk():
    f = np.logspace(2, 10, 81)
    s0 = 1e-12
    rj = mj.integrate_rj(f, np.full_like(f, s0), 1.0, 100e6, ref_rj=0.0, injection=False)
    expect = np.sqrt(s0 / (4 * np.pi ** 2) * (1 / mj.F_LO - 1 / mj.F_HI))
    assert rj == pytest.approx(expect, rel=0.01)
    # the loop's high-pass and the reset only take away
    assert mj.integrate_rj(f, np.full_like(f, s0), 1e6, 100e6, ref_rj=0.0) < rj / 10


def test_ref_jitter_adds_in_power():
    f = np.logspace(2, 10, 81)
    quiet = mj.integrate_rj(f, np.full_like(f, 1e-40), 1e6, 100e6, ref_rj=0.3e-12)
    assert quiet == pytest.approx(0.3e-12, rel=1e-6)
    loud = mj.integrate_rj(f, np.full_like(f, 1e-14), 1e6, 100e6, ref_rj=0.0)
    both = mj.integrate_rj(f, np.full_like(f, 1e-14), 1e6, 100e6, ref_rj=0.3e-12)
    assert both == pytest.approx(np.hypot(loud, 0.3e-12), rel=1e-6)


def test_edge_sigma():
    f = np.logspace(2, 10, 81)
    assert mj.edge_sigma(f, np.full_like(f, 4e-12), 800e6, 1.25e-9) == pytest.approx(np.sqrt(4e-12 * 1.25e-9 / 16))


def test_phase_weights():
    assert mj.phase_weights(np.arange(8) / 8) == pytest.approx(np.full(8, 1 / 8))
    w = mj.phase_weights(np.array([0.5, 0.0, 0.1]))
    assert w.sum() == pytest.approx(1.0)
    assert w == pytest.approx([0.45, 0.3, 0.25])


def test_rate_psd_of_a_flat_isf():
    f = np.logspace(3, 9, 7)
    own = np.full_like(f, 1e-22)
    spectra = {(hi, lv): (own, np.zeros_like(f)) for hi in (True, False) for lv in (0.02, 0.9, 1.78)}
    h = 2e3
    isf = np.array([[k / 10, h, 1.0, 0.9] for k in range(10)])
    s = mj.rate_psd(isf, f, spectra, 1e8)
    assert s == pytest.approx(mj.STAGES * h ** 2 * own)
    # half the cycle insensitive: the mean falls to a half, the rest folds down from f0
    isf[5:, 1] = 0.0
    s = mj.rate_psd(isf, f, spectra, 1e8)
    assert s == pytest.approx(mj.STAGES * (0.25 + 0.25) * h ** 2 * own)


def test_bias_noise_adds_in_amplitude_over_stages():
    f = np.logspace(3, 9, 7)
    bias = np.full_like(f, 1e-22)
    spectra = {(hi, lv): (np.zeros_like(f), bias) for hi in (True, False) for lv in (0.02, 0.9, 1.78)}
    isf = np.array([[k / 10, 2e3, float(k < 5), 0.9] for k in range(10)])
    s = mj.rate_psd(isf, f, spectra, 1e8)
    assert s == pytest.approx((mj.STAGES * 2e3) ** 2 * bias)


def test_read_raw_and_groups(root):
    raw = mj.read_ascii_raw(root / "tests" / "cases" / "model" / "noise_listing.txt")
    f, own, bias = mj.noise_groups(raw)
    assert f == pytest.approx([1e3, 1e6, 1e9])
    # what the devices leave of the total goes to the bias
    raw["onoise_spectrum"] = raw["onoise_spectrum"] * 1.05
    assert mj.noise_groups(raw)[2] == pytest.approx(np.array([5e-10, 5e-11, 5e-12]) ** 2 * 1.05 ** 2 - own)
    assert bias == pytest.approx(np.array([3e-10, 3e-11, 3e-12]) ** 2)
    assert own == pytest.approx(np.array([4e-10, 4e-11, 4e-12]) ** 2)


def test_raw_truncated_or_inconsistent_fails(root, tmp_path):
    text = (root / "tests" / "cases" / "model" / "noise_listing.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) - 60])
    with pytest.raises(mj.JitterError):
        mj.read_ascii_raw(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("4.000000000000000e-10", "9.000000000000000e-10"))
    with pytest.raises(mj.JitterError):
        mj.noise_groups(mj.read_ascii_raw(bad))
    bad.write_text(text.replace("4.000000000000000e-10", "1.000000000000000e-10"))
    with pytest.raises(mj.JitterError):
        mj.noise_groups(mj.read_ascii_raw(bad))


def test_isf_from_a_synthetic_edge_train():
    T = 1.25e-9
    vdd = 1.8
    t0 = mj.SETTLE_NS * 1e-9 + mj.LEAD * T
    kicks = [t0 + k * T * (1 + 1 / mj.KICKS) for k in range(mj.KICKS)]
    shifts = [(1e-12 if k % 2 else -2e-12) for k in range(mj.KICKS)]
    # P0 rising edges at n T plus the shifts of all earlier kicks; the input rises T / 4 before P0
    edges, n = [], 0
    while n * T < kicks[-1] + (mj.LEAD + 3) * T:
        edges.append(n * T + sum(s for tk, s in zip(kicks, shifts) if tk < n * T))
        n += 1
    t = np.sort(np.concatenate([np.array(edges) + d for d in (-0.26 * T, -0.24 * T, 0, 0.5 * T)]
                               + [np.array(edges) + 2e-12, np.array(edges) + 0.5 * T + 2e-12]))

    def square(x, delay):
        ph = np.mod(x - delay, T)
        return np.where(ph < T / 2, vdd, 0.0)
    p0 = np.interp(t, np.sort(np.concatenate([np.array(edges) - 1e-13, np.array(edges) + 1e-13,
                                               np.array(edges) + T / 2 - 1e-13, np.array(edges) + T / 2 + 1e-13])),
                   np.tile([0, vdd, vdd, 0], len(edges)))
    vin = np.interp(t - T / 4 * 0, t, p0)
    isf, drift, per = mj.isf_from_run(t, p0, vin, np.zeros_like(t), vdd, kicks, T)
    assert per == pytest.approx(T, rel=1e-6)
    assert isf[:, 1] * mj.KICK_Q == pytest.approx(shifts, abs=1e-15)


def test_noise_parts_split_flicker_from_white(root):
    raw = mj.read_ascii_raw(root / "tests" / "cases" / "model" / "noise_listing.txt")
    f, parts = mj.noise_parts(raw)
    assert parts[("bias", "flicker")] == pytest.approx(np.array([3e-10, 2e-11, 1e-13]) ** 2)
    assert parts[("bias", "white")] == pytest.approx(np.array([0.0, 3e-11 ** 2 - 2e-11 ** 2, 3e-12 ** 2 - 1e-13 ** 2]))
    # a device with no 1/f part in the file is white
    assert parts[("own", "flicker")] == pytest.approx(np.zeros(3))
    assert parts[("own", "white")] == pytest.approx(np.array([4e-10, 4e-11, 4e-12]) ** 2)
    _, own, bias = mj.noise_groups(raw)
    assert own == pytest.approx(parts[("own", "white")])
    assert bias == pytest.approx(parts[("bias", "flicker")] + parts[("bias", "white")])


def test_noise_parts_flicker_above_its_total_fails(root):
    raw = mj.read_ascii_raw(root / "tests" / "cases" / "model" / "noise_listing.txt")
    raw["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf"] = raw["onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8"] * 2
    with pytest.raises(mj.JitterError):
        mj.noise_parts(raw)


def split_case():
    """ISF with a pull-down and a pull-up window; flicker and white of unequal size in both groups."""
    f = np.logspace(3, 10, 36)
    flicker = 1e-20 * 1e3 / f
    white = np.full_like(f, 3e-23)
    parts = {}
    for hi in (True, False):
        for k, lv in enumerate((0.02, 0.9, 1.78)):
            scale = 1 + k + 2 * hi
            parts[(hi, lv)] = {("own", "flicker"): flicker * scale, ("own", "white"): white * scale,
                               ("bias", "flicker"): flicker * 4, ("bias", "white"): white / scale}
    isf = np.array([[k / 20, (3e3 if k % 10 < 3 else 50.0) * (1 if k < 10 else -1), float(k < 10),
                     (0.02, 0.9, 1.78)[k % 3]] for k in range(20)])
    return f, parts, isf


def test_rate_parts_add_up_to_rate_psd():
    f, parts, isf = split_case()
    spectra = {bp: (p[("own", "flicker")] + p[("own", "white")], p[("bias", "flicker")] + p[("bias", "white")])
               for bp, p in parts.items()}
    total = mj.rate_psd(isf, f, spectra, 1e8)
    rates = mj.rate_parts(isf, f, parts, 1e8)
    assert rates[("own", "all")] + rates[("bias", "all")] == pytest.approx(total, rel=1e-12)
    for g in mj.GROUPS:
        # flicker rules the low offsets, white the high ones, and there each alone is nearly the group's total
        assert rates[(g, "flicker")][0] > 10 * rates[(g, "white")][0]
        assert rates[(g, "flicker")][0] == pytest.approx(rates[(g, "all")][0], rel=0.2)
        assert rates[(g, "white")][-1] > 10 * rates[(g, "flicker")][-1]
        assert rates[(g, "white")][-1] == pytest.approx(rates[(g, "all")][-1], rel=0.2)
    # bias adds in amplitude over the four stages: four times the bias of one stage, not two
    one = {bp: {k: (v if k[0] == "bias" else 0 * v) for k, v in p.items()} for bp, p in parts.items()}
    single = mj.rate_psd(isf, f, {bp: (0 * f, p[("bias", "flicker")]) for bp, p in parts.items()}, 1e8)
    assert mj.rate_parts(isf, f, one, 1e8)[("bias", "flicker")] == pytest.approx(single)


def test_split_adds_up_in_power():
    f, parts, isf = split_case()
    spectra = {bp: (p[("own", "flicker")] + p[("own", "white")], p[("bias", "flicker")] + p[("bias", "white")])
               for bp, p in parts.items()}
    total = mj.integrate_rj(f, mj.rate_psd(isf, f, spectra, 1e8), 0.5e6, 1e8)
    split = mj.split_rj(f, mj.rate_parts(isf, f, parts, 1e8), 0.5e6, 1e8)
    assert split["ref"] == mj.REF_RJ_S
    assert np.sqrt(split["own"] ** 2 + split["bias"] ** 2 + split["ref"] ** 2) == pytest.approx(total, rel=mj.SPLIT_TOLERANCE)
    assert abs(split["own"] / split["bias"] - 1) > 0.1
    for g in mj.GROUPS:
        assert np.hypot(split[f"{g}_flicker"], split[f"{g}_white"]) == pytest.approx(split[g], rel=0.05)
        assert min(split[f"{g}_flicker"], split[f"{g}_white"]) > 0


def test_split_of_a_silent_source_is_zero():
    f, parts, isf = split_case()
    for p in parts.values():
        p[("own", "flicker")] = np.zeros_like(f)
    split = mj.split_rj(f, mj.rate_parts(isf, f, parts, 1e8), 0.5e6, 1e8)
    assert split["own_flicker"] == 0.0
    assert split["own_white"] == pytest.approx(split["own"], rel=1e-9)


def test_coverage_of_the_cycle():
    assert mj.check_coverage((np.arange(mj.KICKS) + 0.5) / mj.KICKS) == pytest.approx(1 / mj.KICKS)
    # seven tenths of the cycle, as kicks spaced by a period 1% short leave it
    with pytest.raises(mj.JitterError):
        mj.check_coverage(np.arange(mj.KICKS) * 0.7 / mj.KICKS)
    # the gap that wraps round the cycle's end counts too
    with pytest.raises(mj.JitterError):
        mj.check_coverage(0.1 + np.arange(mj.KICKS) * 0.85 / mj.KICKS)


def test_period_from_run(wave):
    T = 1.6831e-9
    t = np.arange(0, mj.SETTLE_NS * 1e-9 + (mj.PERIOD_CYCLES + 1) * T, T / 200)
    v = wave(t, T, 0.5, 0.3e-9, 40e-12, 1.8)
    assert mj.period_from_run(t, v, 1.8) == pytest.approx(T, rel=1e-4)
    with pytest.raises(mj.JitterError):
        mj.period_from_run(t[: t.size // 2], v[: t.size // 2], 1.8)
