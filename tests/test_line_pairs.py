"""The line bench's step decks: copies of the line in one deck, and their steps read on one time grid."""

import numpy as np
import pytest

from benches import deckgen as dg
from benches import line_codes as lc
from mdll_meas import CHAIN, single_edge_steps
from conftest import held_waves

PS = 1e-12
VDD = 1.8
RAMP = 40 * PS
BASE = {"R2": 150, "R3": 152, "R4": 149, "F1": 160, "F2": 151, "F3": 150, "F4": 148, "R1": 165}  # ps
STAGE_OF = {"R1": 0, "R2": 1, "R3": 2, "R4": 3, "F1": 0, "F2": 1, "F3": 2, "F4": 3}


def stage_waves(t, delays, cycles=5, start=50 * PS, wobble=None):
    """Four stage outputs of a ring with the eight edge delays (ps, by name): linear ramps, so that a crossing
    read between grid points is exact. wobble: {edge: ps} added to that edge's delay in odd cycles."""
    points = [[(t[0], 0.0)] for _ in range(4)]
    now = start
    points[0] += [(now - RAMP / 2, 0.0), (now + RAMP / 2, VDD)]
    for i in range(cycles):
        for name in CHAIN:
            now += (delays[name] + (wobble or {}).get(name, 0.0) * (i % 2)) * PS
            lo, hi = (0.0, VDD) if name[0] == "R" else (VDD, 0.0)
            points[STAGE_OF[name]] += [(now - RAMP / 2, lo), (now + RAMP / 2, hi)]
    return held_waves(t, points)


def write_pair(path, wrdata, delays_a, delays_b, wobble=None):
    t = np.arange(0, 6500 * PS, 3 * PS)
    columns = {}
    for tag, delays, w in zip(lc.COPY_TAGS, (delays_a, delays_b), (None, wobble)):
        for s, v in zip(lc.STAGES, stage_waves(t, delays, wobble=w)):
            columns[f"v({lc.copy_node(s, tag)})"] = v
    return wrdata(path, t, columns)


def with_change(changes):
    return {n: BASE[n] + changes.get(n, 0.0) for n in BASE}


def pair_steps(tmp_path, wrdata, changes):
    a, b = lc.read_copies(write_pair(tmp_path / "pair.txt", wrdata, BASE, with_change(changes)), VDD, 2)
    return single_edge_steps(a, b, lc.STAGE_ODD, *lc.SHORT, settle_tol=lc.SETTLE_TOL)


def test_copy_of_renames_all_but_shared_nodes():
    lines = ["VDD VDD 0 1.8", "VB0 B0 0 0", "VR1_0 R1_0 0 0", "Xref REF REFB VDD 0 ref_buf",
             "CTP0 P0 0 10f", "Xd IN OUT VDD 0 dcell KF=3"]
    assert lc.copy_of(lines, "b") == ["VR1_0_b R1_0_b 0 0", "Xref_b REF REFB_b VDD 0 ref_buf",
                                      "CTP0_b P0_b 0 10f", "Xd_b IN_b OUT_b VDD 0 dcell KF=3"]
    assert lc.copy_node("xline.s1", "a") == "xline_a.s1"


def test_copy_of_refuses_an_unknown_element():
    with pytest.raises(dg.BenchError, match="no rule"):
        lc.copy_of(["Bx n1 0 V = 1"], "a")


def deck(monkeypatch, sets):
    monkeypatch.setattr(lc.dg, "includes", lambda e, parents=(): [".include header", ".include cells"])
    return lc.copies_deck({"vdd": VDD}, [(7, 1.3e-9, runs) for runs in sets])


def altered_codes(text, tag):
    bits = {}
    for line in text.splitlines():
        tok = line.split()
        if tok[:1] == ["alter"] and tok[1].endswith(f"_{tag}"):
            edge, j, _ = tok[1][1:].split("_")
            bits[(edge, int(j))] = float(tok[-1]) > VDD / 2
    return [sum(bits[(edge, j)] << j for j in range(6)) for edge in dg.EDGES]


def test_sets_of_the_carry_band_and_the_sum_runs():
    assert [name for name, _ in lc.band_sets(16)[0]] == ["base", "odd", "even"]
    assert len(lc.band_sets(16)) == 1 + len(lc.CARRIES) and len(lc.band_sets(5)) == 1
    assert [name for name, _ in lc.band_sets(5)[0]] == ["base", "odd", "even"]
    # code 0's sum in band 16 reads the carry set at 1; codes 15 and 31 need runs of their own
    assert [name for name, _ in lc.sum_runs(16)] == ["u16", "u32"]
    assert lc.sum_runs(0) == [("u1", lc.uniform(1))] and lc.sum_runs(5) == []


def test_every_band_plan():
    plan = lc.STEP_PLANS["every"]
    assert all(len(lc.band_sets(b, plan)) == 1 + len(lc.CARRIES) for b in lc.BANDS)
    assert all([name for name, _ in lc.sum_runs(b, plan)] == ["u16", "u32"] for b in lc.BANDS)


def test_sum_code_without_its_steps_is_refused():
    with pytest.raises(dg.BenchError, match="needs the steps measured"):
        lc.sum_runs(5, ((), {5: (15,)}))


@pytest.mark.parametrize("every, sessions, plan", [(None, None, "band16"), ("0.0", "2.0", "band16"),
                                                   ("1", "3", "every")])
def test_step_plan_from_the_settings(monkeypatch, every, sessions, plan):
    for name, value in (("SIGNOFF_EVERY_BAND", every), ("SIGNOFF_STEP_SESSIONS", sessions)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert lc.step_plan() == lc.STEP_PLANS[plan] + (int(float(sessions or 1)),)


@pytest.mark.parametrize("every, sessions", [("2", "1"), ("every", "1"), ("1", "0"), ("1", "1.5"), ("1", "two")])
def test_step_plan_refuses_bad_settings(monkeypatch, every, sessions):
    monkeypatch.setenv("SIGNOFF_EVERY_BAND", every)
    monkeypatch.setenv("SIGNOFF_STEP_SESSIONS", sessions)
    with pytest.raises(dg.BenchError, match="expected"):
        lc.step_plan()


def test_sum_deck_of_one_copy_at_any_codes(monkeypatch):
    monkeypatch.setattr(lc.dg, "includes", lambda e, parents=(): [".include header", ".include cells"])
    text, names = lc.copies_deck({"vdd": VDD}, [(0, 2e-9, lc.sum_runs(0))], steps=False)
    assert names == [(0, ["u1"])] and altered_codes(text, "a") == [1] * 8 and "Xline_b " not in text
    text, names = lc.copies_deck({"vdd": VDD}, [(16, 2e-9, lc.sum_runs(16))], steps=False)
    assert altered_codes(text, "b") == [32] * 8
    with pytest.raises(dg.BenchError, match="one code above"):
        lc.copies_deck({"vdd": VDD}, [(16, 2e-9, lc.sum_runs(16))])


def test_deck_known_codes(monkeypatch):
    text, names = deck(monkeypatch, lc.band_sets(16)[1:])
    assert names[0] == (7, ["c1", "c1odd", "c1even"]) and len(names) == len(lc.CARRIES)
    assert altered_codes(text, "a") == [31] * 8
    assert altered_codes(text, "b") == [32 if e in lc.STAGE_ODD else 31 for e in dg.EDGES]
    assert altered_codes(text, "c") == [32 if e in lc.STAGE_EVEN else 31 for e in dg.EDGES]
    assert "Xline_d " not in text
    text, names = deck(monkeypatch, lc.band_sets(5))
    assert altered_codes(text, "b") == [1 if e in lc.STAGE_ODD else 0 for e in dg.EDGES]
    assert altered_codes(text, "c") == [1 if e in lc.STAGE_EVEN else 0 for e in dg.EDGES]
    assert text.split("tran ")[1].split()[1] == f"{1.3e-9 * 3.5:.6e}"
    assert text.count("Xline_a ") == 1 and text.count("Xline_c ") == 1 and text.count("\nVDD ") == 1
    assert "wrdata b07_base.txt" in text


@pytest.mark.parametrize("codes_b", [lc.uniform(1, lc.STAGE_ODD, step=-1), lc.uniform(1),
                                     lc.uniform(1, lc.STAGE_ODD, step=2)])
def test_deck_refuses_a_copy_not_one_code_above(monkeypatch, codes_b):
    with pytest.raises(dg.BenchError, match="one code above"):
        deck(monkeypatch, [[("base", lc.uniform(1)), ("odd", codes_b)]])


def test_deck_refuses_sets_of_other_sizes(monkeypatch):
    with pytest.raises(dg.BenchError, match="a set of 3 runs in a deck of 4"):
        deck(monkeypatch, [lc.band_sets(16)[0] + [("a8", lc.uniform(1))], lc.band_sets(5)[0]])


def test_pair_step_known_answer(tmp_path, wrdata):
    # stage 1's rising edge 3 fs shorter and the next edge 1 fs longer: a step of 2 fs, on a 3 ps grid
    found = pair_steps(tmp_path, wrdata, {"R1": -0.003, "R2": 0.001, "R3": -0.6})
    assert found["R1"] == pytest.approx(0.002 * PS, abs=1e-5 * PS)
    assert found["R3"] == pytest.approx(0.6 * PS, abs=1e-5 * PS)
    assert found["F1"] == pytest.approx(0.0, abs=1e-5 * PS)


def test_pair_one_fs_turn_back_caught(tmp_path, wrdata):
    # stage 1's code step lengthens the next edge by 1 fs more than it shortens its own: a negative step
    found = pair_steps(tmp_path, wrdata, {"R1": -0.001, "R2": 0.002})
    assert found["R1"] == pytest.approx(-0.001 * PS, abs=1e-5 * PS)
    assert found["R1"] < 0


def test_unresolved_step_is_named(tmp_path, wrdata):
    # R1 2 fs shorter in copy b, its next edge wobbling by 5 fs from cycle to cycle: the sign is not shown
    moved = with_change({"R1": -0.002, "F1": -0.05, "R3": -0.6, "F3": -0.5})
    a, b = lc.read_copies(write_pair(tmp_path / "p1.txt", wrdata, BASE, moved, {"R2": 0.005}), VDD, 2)
    assert lc.unresolved(a, b, lc.STAGE_ODD) == {"R1"}
    a, b = lc.read_copies(write_pair(tmp_path / "p2.txt", wrdata, BASE, moved), VDD, 2)
    assert lc.unresolved(a, b, lc.STAGE_ODD) == set()
    # an edge that did not move shows no sign either
    a, b = lc.read_copies(write_pair(tmp_path / "p3.txt", wrdata, BASE, with_change({"R3": -0.6})), VDD, 2)
    assert lc.unresolved(a, b, lc.STAGE_ODD) == {"R1", "F1", "F3"}


def synthetic_rings(u1_changes):
    """Rings of every band for a plan with the sum at code 0 alone: stages 1 and 3, then 2 and 4, 0.5 ps
    faster an edge, and the ring at all codes 1 with u1_changes."""
    t = np.arange(0, 6500 * PS, 3 * PS)

    def ring(changes):
        return lc.mm.ring_cycles(t, stage_waves(t, with_change(changes)), VDD, min_gap=lc.MIN_GAP)

    found = {"base": ring({}), "odd": ring({e: -0.5 for e in lc.STAGE_ODD}),
             "even": ring({e: -0.5 for e in lc.STAGE_EVEN}), "u1": ring(u1_changes)}
    return {(b, name): r for b in lc.BANDS for name, r in found.items()}


@pytest.mark.parametrize("u1_changes, error_ps", [({e: -0.5 for e in BASE}, 0.0),
                                                   ({**{e: -0.5 for e in BASE}, "R1": -0.62}, 0.12)])
def test_sum_check_gate(u1_changes, error_ps):
    plan = ((), {b: (0,) for b in lc.BANDS})
    current = {(b, e): np.linspace(1e-6, 2e-6, 64) for b in lc.BANDS for e in dg.EDGES}
    T0 = {b: 1300 * PS for b in lc.BANDS}
    T504 = {b: 1100 * PS for b in lc.BANDS}
    steps, measured, _, sums, _, _ = lc.step_table(synthetic_rings(u1_changes), current, T0, T504, plan)
    assert len(sums) == len(lc.BANDS) and len(measured) == 8 * len(lc.BANDS)
    assert steps[(3, "R3")][0][0] == pytest.approx(0.5 * PS, abs=1e-5 * PS)
    assert max(x for _, _, x in sums) == pytest.approx(error_ps * PS, abs=1e-4 * PS)
    if error_ps < 0.1:
        lc.check_sums(sums)
    else:
        with pytest.raises(dg.BenchError, match="the sum check misses in band 0 at code 0"):
            lc.check_sums(sums)


def test_no_sum_check_is_an_error():
    with pytest.raises(dg.BenchError, match="no sum check"):
        lc.check_sums([])
