"""The duty bench's held lock code, its reading from the environment and the band the search keeps for it, and
the searched period's check."""

import pytest

from benches import deckgen as dg
from benches import duty
from benches import lockcode as lc
from test_lockcode import VDD, model_period_ns, ngspice


@pytest.mark.parametrize("text, want", [("128", 128), ("376.0", 376), ("0", 0), ("504", 504), ("", None)])
def test_held_code(monkeypatch, text, want):
    monkeypatch.setenv("SIGNOFF_ACODE", text)
    assert duty.held_code({}) == want


def test_no_held_code(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ACODE", raising=False)
    assert duty.held_code({}) is None


@pytest.mark.parametrize("text", ["-1", "505", "128.5", "mid"])
def test_held_code_out_of_range_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_ACODE", text)
    with pytest.raises(dg.BenchError):
        duty.held_code({})


def plain_deck(target_s, acode):
    """The synthetic line of test_lockcode, searched as the duty bench does (the 20 ps step, no measuring runs)."""
    bits = " + ".join(f"u(v({n}) - 0.9) * {1 << (i % 6)}" for i, n in enumerate(dg.CODE_NODES))
    band = " + ".join(f"u(v(BAND{j}) - 0.9) * {1 << j}" for j in range(5))
    lines = ["* synthetic line"] + dg.code_sources([0] * 8, VDD) + [f"VB{j} BAND{j} 0 0" for j in range(5)]
    lines += [f"Baa aa 0 V = {bits}", f"Bbb bb 0 V = {band}",
              "Bper per 0 V = 0.6 + 25 / (12 + v(bb)) / (1 + 0.25 * v(aa) / 504)",
              "Bp pd 0 V = 0.9 + 0.9 * tanh(20 * sin(6.283185307 * time / (v(per) * 1e-9)))", "Rp pd p0 100",
              "Cp p0 0 10f"]
    lines += [".control"] + lc.search({"vdd": VDD}, target_s, acode=acode)
    return lines + [".endc", ".end"]


def nearest_band(target_ns, acode):
    """Of the two bands around the target at A = acode, the one whose period there lies nearer."""
    b = min(x for x in range(32) if model_period_ns(x, acode) <= target_ns)
    return min((b, b - 1), key=lambda x: abs(model_period_ns(x, acode) - target_ns))


@pytest.mark.parametrize("acode", [128, 376])
def test_held_code_keeps_the_band_nearest_at_that_code(tmp_path, acode):
    target_ns = 10 / 6
    band = nearest_band(target_ns, acode)
    assert band != nearest_band(target_ns, lc.SEARCH_A), "the test needs a band other than the mid code's"
    (log := tmp_path / "run.log").write_text(ngspice(tmp_path, plain_deck(target_ns * 1e-9, acode)))
    got_band, _, _ = lc.found(str(log))
    assert got_band == band


@pytest.mark.parametrize("t_search, ok", [(1.2510e-9, True), (1.2380e-9, True), (1.4490e-9, False), (float("nan"), False)])
def test_search_period_check(t_search, ok):
    if ok:
        duty.check_search(31, 400, t_search, 1.25e-9)
    else:
        with pytest.raises(dg.BenchError, match="not within 1% of 1250.0 ps"):
            duty.check_search(31, 504, t_search, 1.25e-9)
