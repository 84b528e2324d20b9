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


def settled_two_cycles_late():
    """72 cycles of 1 LSB a cycle from 100, then 28 at 172: within 2 LSB of the new mean from cycle 70 on, too
    late for a 32-cycle hold that ends inside the record."""
    return staircase([100 + k for k in range(72)] + [172] * 28)


def test_least_settling_when_the_hold_runs_past_the_end():
    t, acc, refs = settled_two_cycles_late()
    t_step = refs[0] + 4.5e-9
    with pytest.raises(MeasError):
        loop.settling(t, acc, refs, t_step)
    assert loop.least_settling(t, acc, refs, t_step) == pytest.approx(refs[70] - t_step)


def test_least_settling_still_moving_at_the_end():
    t, acc, refs = staircase([100 + k for k in range(100)])
    t_step = refs[0] + 4.5e-9
    assert loop.least_settling(t, acc, refs, t_step) == pytest.approx(refs[-1] + T_REF - t_step)


def test_least_settling_too_few_cycles():
    t, acc, refs = staircase([100] * 40)
    with pytest.raises(MeasError):
        loop.least_settling(t, acc, refs, refs[0] + 4.5e-9)


def test_mismatch_bound():
    # settled no earlier than 695.5 ns: against a model of 500 ns at least 28.1%
    assert loop.mismatch_bound_pct(500.0, 695.5) == pytest.approx(195.5 / 695.5 * 100)
    # a record cut short of the model's settling times SETTLE_MARGIN tells nothing
    assert loop.mismatch_bound_pct(600.0, 695.5) is None
    assert loop.mismatch_bound_pct(695.5 / loop.SETTLE_MARGIN, 695.5) == pytest.approx(
        (1 - 1 / loop.SETTLE_MARGIN) * 100)


def test_settle_bound_prints_a_bound_or_nothing(capsys):
    t, acc, refs = settled_two_cycles_late()
    t_step = refs[0] + 4.5e-9
    least = (refs[70] - t_step) * 1e9
    loop.settle_bound(t, acc, refs, t_step, 500.0)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["settle_least_ns"]) == pytest.approx(least, abs=0.05)
    assert float(figures["settle_mismatch_pct"]) == pytest.approx((least - 500) / least * 100, abs=0.005)
    assert "lower bound" in err
    loop.settle_bound(t, acc, refs, t_step, 600.0)
    out, err = capsys.readouterr()
    assert "settle_mismatch_pct" not in out and "settle_mismatch_pct not measured" in err
    loop.settle_bound(t, acc, refs, t_step, None)
    out, err = capsys.readouterr()
    assert "settle_mismatch_pct" not in out and "the model gave no settling" in err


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
    blocks = ["xref REF REFB VDD VSS ref_buf", "xbias B0 EN VBN VBPF VDD VSS bias_beta",
              "xline REFB SEL\n+ INA INB VDD VSS line", "xdiv P0 NSEL Q VDD VSS div_tspc",
              "xsel Q P0 P135 REF SEL_EN SEL VDD VSS sel_gen", "xpd INA INB EARLY VDD VSS bbpd_sa",
              "xdqs P90 DQS DQSB VDD VSS dqs_buf", "xduty DQS DQSB REF HI VDD VSS duty_cmp"]
    body = "** sch_path: x\n.subckt mdll_core REF NSEL\n+ VDD\n+ VSS\n*.PININFO REF:I\n"
    (net / "mdll_core.spice").write_text(body + "\n".join(blocks) + "\nCL DQS VSS 0.5p\n.ends\n")
    monkeypatch.setattr(dg, "ROOT", str(tmp_path))
    out = loop.core_with_pd_step(str(tmp_path))
    text = open(out).read().splitlines()
    supplies = " ".join(f"VDD_{name}" for name in loop.SUPPLY_BLOCKS)
    assert text[1] == f".subckt mdll_core_pdstep REF NSEL {supplies} VSS INA PDREF"
    assert "xpd PDREF INB EARLY VDD_pd VSS bbpd_sa" in text
    assert "xline REFB SEL INA INB VDD_line VSS line" in text
    assert "CL DQS VSS 0.5p" in text
    assert not [x for x in text if " VDD " in f" {x} "]
    # a block missing from the netlist, or a netlist without the detector's line, is an error
    (net / "mdll_core.spice").write_text(body + "\n".join(blocks[:-1]) + "\n.ends\n")
    with pytest.raises(dg.BenchError):
        loop.core_with_pd_step(str(tmp_path))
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


def model_record(values, t_step_index=40):
    """One sample a REF cycle, as the model's step run returns it, with the step in cycle t_step_index."""
    t = np.arange(len(values)) * T_REF + 20e-9
    return t, np.asarray(values, dtype=float), t[t_step_index] - 1e-9


def test_trajectory_diff_known_answer():
    # transistors: 40 cycles at 200, then +1 LSB a cycle; model: 40 at 150, then +1.5 LSB a cycle
    t, acc, refs = staircase([200] * 40 + [200 + k for k in range(1, 31)])
    model = model_record([150] * 40 + [150 + 1.5 * k for k in range(1, 41)])
    worst, cycles = loop.trajectory_diff(t, acc, refs, refs[40] - 1e-9, model)
    # the records' own offsets drop out; 30 cycles after the step are held by both, the last differs by 15
    assert cycles == 30
    assert worst == pytest.approx(15.0, abs=1e-9)


def test_trajectory_diff_both_orders():
    t, acc, refs = staircase([200] * 40 + [200 + 2 * k for k in range(1, 31)])
    model = model_record([150] * 40 + [150 + k for k in range(1, 31)])
    worst, _ = loop.trajectory_diff(t, acc, refs, refs[40] - 1e-9, model)
    t2, acc2, refs2 = staircase([150] * 40 + [150 + k for k in range(1, 31)])
    model2 = model_record([200] * 40 + [200 + 2 * k for k in range(1, 31)])
    worst2, _ = loop.trajectory_diff(t2, acc2, refs2, refs2[40] - 1e-9, model2)
    assert worst == pytest.approx(30.0) and worst2 == pytest.approx(30.0)


def test_trajectory_diff_too_little_before_the_step():
    t, acc, refs = staircase([200] * 10 + [210] * 40)
    model = model_record([150] * 40 + [160] * 40)
    with pytest.raises(MeasError):
        loop.trajectory_diff(t, acc, refs, refs[10] - 1e-9, model)


def select_waves(selb_delay_ps, cycles=4, vdd=1.8):
    """REFB falling 2.5 ns into each REF cycle, SEL rising 1 ns before it and the multiplexer's selb falling
    selb_delay_ps after SEL, on a 1 ps grid."""
    t = np.arange(0, cycles * T_REF, 1e-12)
    phase = np.mod(t, T_REF)
    sel = np.where((phase > 1.5e-9) & (phase < 5e-9), vdd, 0.0)
    selb = np.where((phase > 1.5e-9 + selb_delay_ps * 1e-12) & (phase < 5e-9 + selb_delay_ps * 1e-12), 0.0, vdd)
    refb = np.where(phase < 2.5e-9, vdd, 0.0)
    return t, {"v(xcore.refb)": refb, "v(xcore.sel)": sel, f"v({loop.SELB})": selb}


@pytest.mark.parametrize("delay_ps, late", [(95, 0), (900, 0), (1100, 4)])
def test_injection_check_reads_the_multiplexer_select(delay_ps, late):
    # the window counts as open at REFB's edge only once selb has fallen too (review R34)
    t, tab = select_waves(delay_ps)
    edges, misses = loop.injection_misses(t, tab, 1.8, 0.0, t[-1])
    assert edges.size == 4
    assert misses == late


class _Line:
    """A line whose period falls 0.3 ps a unit of A from 1300 ps at A = 0."""
    def lock_code(self, band, target_s):
        a = (1300e-12 - target_s) / 0.3e-12
        return a if 0 <= a <= 504 else None


class _Ctx:
    line = _Line()


def test_handover_code_slow_side():
    # N = 8: 32 REF periods over 254 cycles is 1259.84 ps, 9.84 ps or 32.8 codes slower than 1250 ps
    a = loop.handover_code(_Ctx(), 8, {"band": 30, "a": 200})
    assert a == 200 - 33


def test_handover_code_outside_band():
    with pytest.raises(loop.dg.BenchError):
        loop.handover_code(_Ctx(), 8, {"band": 30, "a": 10})
