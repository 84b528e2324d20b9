"""The model bench's injection excess by cycle and its cycle figures at lock, on synthetic edges."""

import numpy as np
import pytest

from benches import deckgen as dg
from benches import model as mb
from model import run as mr

T = 1.25e-9
REF = 10e-9
N = 8
PATTERN = np.array([-17.9, 15.8, 0.5, -0.4, 9.9, -1.0, 0.2, -1.13]) * 1e-12
# the same shape summing to zero, as the ring runs it where N periods fill the REF cycle
SHAPE = PATTERN - PATTERN.mean()


def ring(pattern, refs, period=T, lead=0.3e-9):
    """P0's rising edges with cycle k after each injected edge (at REF + lead) running period + pattern[k],
    k = 0 ending at the injected edge (the pattern summing to REF - N period); INA rises 0.2 ns after REF."""
    rises = [refs[0] + lead - period - pattern[0]]
    for r in refs:
        rises.append(r + lead)
        for k in range(1, len(pattern)):
            rises.append(rises[-1] + period + pattern[k])
    return np.array(rises), np.asarray(refs) + 0.2e-9


def test_cycle_lengths_known_answer():
    pattern = SHAPE
    refs = np.array([20e-9, 30e-9, 40e-9])
    p0, ina = ring(pattern, refs)
    phases = np.array([6e-12, 6e-12, 6e-12])
    cycles = mb.cycle_lengths(p0, ina, phases, N, T / 2)
    assert cycles.shape == (3, N)
    want = T + pattern
    want[0] += 6e-12
    assert cycles == pytest.approx(np.tile(want, (3, 1)), abs=1e-16)


def test_cycle_lengths_needs_an_edge_after_ina_and_whole_cycles():
    p0, ina = ring(SHAPE, [20e-9])
    with pytest.raises(dg.BenchError):
        mb.cycle_lengths(p0, ina + 0.5e-9, np.zeros(1), N, T / 2)
    with pytest.raises(dg.BenchError):
        mb.cycle_lengths(p0[:-1], ina, np.zeros(1), N, T / 2)
    with pytest.raises(dg.BenchError):
        mb.cycle_lengths(p0[1:], ina, np.zeros(1), N, T / 2)


def test_cycle_excess_sum_and_tolerance():
    alone = 1249.9e-12
    cycles = np.tile(alone + PATTERN, (2, 1))
    x = mb.cycle_excess(cycles, alone, PATTERN.sum(), 0.5e-12)
    assert x == pytest.approx(PATTERN, abs=1e-16)
    assert mb.cycle_excess(cycles, alone, PATTERN.sum() + 0.4e-12, 0.5e-12) == pytest.approx(PATTERN, abs=1e-16)
    with pytest.raises(dg.BenchError):
        mb.cycle_excess(cycles, alone, PATTERN.sum() + 0.6e-12, 0.5e-12)


def test_cycle_params_pads_to_eight_and_checks_lengths():
    p = mb.cycle_params([1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [0.1] * 6, 229, 6)
    assert p["INJ_N"] == 6 and isinstance(p["INJ_N"], int)
    assert p["INJ_EXCESS_A"] == 229.0
    assert [p[f"INJ_EXCESS_K{k}"] for k in range(8)] == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 0.0, 0.0]
    assert [p[f"INJ_SLOPE_K{k}"] for k in range(8)] == [0.1] * 6 + [0.0, 0.0]
    with pytest.raises(ValueError):
        mb.cycle_params([1.0] * 8, [0.0] * 8, 0, 6)
    with pytest.raises(ValueError):
        mb.cycle_params([1.0] * 9, [0.0] * 9, 0, 9)


def test_lump_params_put_the_single_excess_on_the_first_free_cycle():
    p = mb.lump_params(5.97, 0.2, 229, 8)
    assert [p[f"INJ_EXCESS_K{k}"] for k in range(8)] == [0.0, 5.97] + [0.0] * 6
    assert [p[f"INJ_SLOPE_K{k}"] for k in range(8)] == [0.0, 0.2] + [0.0] * 6
    assert "INJ_N = 8;" in mr.params_text(p).replace("localparam int ", "")


def test_cycle_figures_known_answer():
    refs = np.arange(40) * REF + 5e-9
    p0, _ = ring(SHAPE, refs)
    t0, t1 = refs[4], refs[36]
    spe, pp = mb.cycle_figures(p0, refs, t0, t1)
    assert spe == pytest.approx(abs(SHAPE[0] - SHAPE[1:].mean()), abs=1e-15)
    assert pp == pytest.approx(SHAPE.max() - SHAPE.min(), abs=1e-15)


def test_cycle_figures_without_injected_edges_fails():
    p0 = np.arange(0, 400e-9, T)
    refs = np.arange(40) * REF + 0.6e-9
    with pytest.raises(dg.BenchError):
        mb.cycle_figures(p0, refs[:1] - 1e-9, 10e-9, 300e-9)


def test_report_reads_p0_edges():
    rep = mr.Report("P 21250.0\nR 25000.0 16 252 0 0 1 0 0 0.00\nP 22500.5\nS end 30000.0\n")
    assert list(rep.p0) == [21250.0, 22500.5]
    assert rep.cycles.shape == (1, 9)
