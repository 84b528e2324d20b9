"""The loop bench's own pieces on synthetic data: settling after the step, the code bits from the log, and the
detector's reference input brought out of mdll_core's netlist."""

import numpy as np
import pytest

from benches import deckgen as dg
from benches import loop
from mdll_meas import MeasError

T_REF = loop.REF_PERIOD


def staircase(values, t_first=2e-9):
    """A time grid of 100 points a REF cycle, REF rising edges, and an accumulator holding values[k] in cycle k."""
    n = len(values)
    t = np.linspace(0, n * T_REF, n * 100, endpoint=False) + t_first
    refs = t_first + np.arange(n) * T_REF
    acc = np.asarray(values, dtype=float)[np.minimum(((t - t_first) // T_REF).astype(int), n - 1)]
    return t, acc, refs


def test_settling_known_answer():
    # 40 cycles ramping from 100 to 120, then settled at 120 +- 1 for 60 cycles; step in cycle 0's middle
    values = list(np.linspace(100, 120, 40)) + [120 + (1 if k % 2 else -1) for k in range(60)]
    t, acc, refs = staircase(values)
    t_step = refs[0] + 4.5e-9
    settle, new = loop.settling(t, acc, refs, t_step)
    # the first cycle within 2 LSB of 120 is the one at 118 or above: cycle 37 (118.46)
    first = next(k for k, v in enumerate(values) if abs(v - 120) <= 2)
    assert settle == pytest.approx(refs[first] - t_step)
    assert new == pytest.approx(120, abs=0.1)


def test_settling_not_settled_at_the_end():
    values = list(np.linspace(100, 140, 100))
    t, acc, refs = staircase(values)
    with pytest.raises(MeasError):
        loop.settling(t, acc, refs, refs[0] + 4.5e-9)


def test_settling_too_few_cycles():
    t, acc, refs = staircase([100] * 40)
    with pytest.raises(MeasError):
        loop.settling(t, acc, refs, refs[0] + 4.5e-9)


def test_codes_from_log(tmp_path):
    codes1 = [31, 32, 31, 31, 31, 31, 31, 31]
    codes2 = [0, 63, 1, 2, 4, 8, 16, 32]
    lines = ["some ngspice output"]
    for k, codes in ((1, codes1), (2, codes2)):
        for edge, c in zip(dg.EDGES, codes):
            for j in range(6):
                lines.append(f"codebit {k} {edge.lower()}_{j} {1.8 * ((c >> j) & 1):g}")
    log = tmp_path / "loop.log"
    log.write_text("\n".join(lines) + "\n")
    assert loop.codes_from_log(str(log)) == {1: codes1, 2: codes2}
    # a failed measure (-1) or a missing bit is an error, never a code
    log.write_text("\n".join(lines).replace("codebit 2 f4_5 1.8", "codebit 2 f4_5 -1") + "\n")
    with pytest.raises(dg.BenchError):
        loop.codes_from_log(str(log))
    log.write_text("\n".join(l for l in lines if not l.startswith("codebit 1 r1_0")) + "\n")
    with pytest.raises(dg.BenchError):
        loop.codes_from_log(str(log))


def test_core_with_pd_step(tmp_path, monkeypatch):
    net = tmp_path / "build" / "netlist"
    net.mkdir(parents=True)
    (net / "mdll_core.spice").write_text(
        "** sch_path: x\n.subckt mdll_core REF NSEL\n+ VDD\n+ VSS\n*.PININFO REF:I\n"
        "xpd INA INB EARLY VDD VSS bbpd_sa\nxsel Q P0 P135 REF SEL_EN SEL VDD VSS sel_gen\n.ends\n")
    monkeypatch.setattr(dg, "ROOT", str(tmp_path))
    out = loop.core_with_pd_step(str(tmp_path))
    text = open(out).read().splitlines()
    assert text[1] == ".subckt mdll_core_pdstep REF NSEL"
    assert text[3] == "+ VSS INA PDREF"
    assert "xpd PDREF INB EARLY VDD VSS bbpd_sa" in text
    # a netlist without the detector's line is an error
    (net / "mdll_core.spice").write_text(".subckt mdll_core REF\n.ends\n")
    with pytest.raises(dg.BenchError):
        loop.core_with_pd_step(str(tmp_path))


def test_replaced_cycles_at_the_window_edges():
    period, lag = 1250e-12, 360e-12
    refs = np.arange(1, 5) * 10e-9
    rises = np.concatenate([r + lag + np.arange(-7, 1) * period for r in refs])
    t1 = refs[-1] + 45e-12
    rises = np.sort(rises[rises < t1])
    ends = rises[1:]
    replaced = loop.replaced_cycles(ends, refs, period)
    assert replaced.sum() == refs.size - 1
    assert np.allclose(ends[replaced], refs[:-1] + lag)


def test_replaced_cycles_none_without_injected_edges():
    ends = np.array([1e-9, 2.25e-9])
    assert not loop.replaced_cycles(ends, np.array([5e-9]), 1.25e-9).any()
