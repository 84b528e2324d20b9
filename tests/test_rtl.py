"""The logic: Icarus benches of accum, spread, its steps, freq_count, mdll_ctrl and the block models, the Makefile fragment, and the ngspice
co-simulation smoke deck (d_cosim on Icarus), whose waveforms are checked REF cycle by REF cycle
against a model of the logic's rules written here. Missing tools fail; nothing is skipped."""

import shutil
import subprocess
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
RTL = ROOT / "rtl"
TB = ROOT / "tests" / "rtl"
CTRL_SRC = [RTL / f"{m}.sv" for m in ("accum", "spread", "freq_count", "band_search", "duty_trim", "lockdet", "regs",
                                      "seq", "mdll_ctrl")]
COSIM_SRC = CTRL_SRC + [RTL / "mdll_cosim.sv"]
BENCH_SRC = {
    "tb_accum": [RTL / "accum.sv"],
    "tb_spread": [RTL / "spread.sv"],
    "tb_spread_steps": [RTL / "accum.sv", RTL / "spread.sv"],
    "tb_freq_count": [RTL / "freq_count.sv", ROOT / "model" / "div_model.sv"],
    "tb_models": sorted((ROOT / "model").glob("*.sv")),
    "tb_mdll_ctrl": COSIM_SRC + [ROOT / "model" / "div_model.sv"],
}
VDD = 1.8


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(cmd, timeout=600):
    return subprocess.run([str(c) for c in cmd], cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def iverilog(top, sources, out):
    BUILD.mkdir(parents=True, exist_ok=True)
    r = run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", out, *sources])
    assert r.returncode == 0, r.stdout + r.stderr
    assert "warning" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr
    return out


@pytest.mark.parametrize("bench", sorted(BENCH_SRC))
def test_icarus_bench(bench):
    image = iverilog(bench, BENCH_SRC[bench] + [TB / f"{bench}.sv"], BUILD / f"{bench}.vvp")
    r = run([tool("vvp"), "-n", image])
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert f"PASS {bench}" in out, out
    assert "FAIL" not in out, out


def test_makefile_fragment_builds_the_image(tmp_path):
    # into a folder of its own: make check runs the tests beside the sign-off, whose loop decks read build/rtl
    tool("iverilog")
    r = run([tool("make"), "-B", "-f", "mk/rtl.mk", "rtl", f"RTL_BUILD={tmp_path}"])
    assert r.returncode == 0, r.stdout + r.stderr
    assert (tmp_path / "mdll_cosim.vvp").is_file()


# ---------------------------------------------------------------- the smoke deck's model

SETTLE, DEC_DELAY, LOCK_CYCLES, RUN_FAST, DROP_RUN, V_MAX = 20, 3, 32, 32, 96, 16 * 504


def spread(a):
    """Codes R1 F1 R2 F2 R3 F3 R4 F4 of A."""
    return [a // 8 + (1 if k < a % 8 else 0) for k in range(8)]


def model(rstn_at_edge, early_at_fall, preset):
    """The logic's rules, one REF rising edge at a time; returns its outputs after each edge.

    rstn_at_edge[n]: rstn at rising edge n (rstn is only released in the deck, never pulsed);
    early_at_fall[n]: EARLY at the falling edge before rising edge n."""
    def fresh():
        """The state at reset (and before the first edge)."""
        return SimpleNamespace(sync_m=0, sync_s=0, cnt=0, div=0, sel=0, acc=0, v=16 * preset, have=0, prev=0,
                               run_len=0, locked=0, es=0, lk=0, lock=0, drops=0, early_q=0, fast=0, moves=[])

    s = fresh()
    rows = []
    for n, r in enumerate(rstn_at_edge):
        e_in = early_at_fall[n]
        if not r:
            s = fresh()
        else:
            s.early_q = e_in if s.sync_s else 0        # capture flop is held in reset by rstn_s
            old_s = s.sync_s
            s.sync_s, s.sync_m = s.sync_m, 1
            if not old_s:                              # all else still in reset at this edge
                s.v = 16 * preset
            else:
                # lock flag, from the registered end_stop and locked of the last edge
                # every count reads 32 N and INJ is high: only the end stop and the run of 1 LSB steps act
                stuck = s.fast > DROP_RUN
                # and the flag rises only where the last 32 decisions moved A by at most 1 LSB
                if s.es or (s.lock and stuck):
                    s.lk, s.drops = 0, s.drops + (1 if s.lock else 0)
                    s.lock = 0
                elif s.locked and s.acc and stuck:
                    s.lk = 0
                elif s.locked:
                    s.lk = min(s.lk + 1, LOCK_CYCLES)
                    if s.lk == LOCK_CYCLES and abs(sum(s.moves[-32:])) <= 16:
                        s.lock = 1
                # accumulator
                new_es = 0
                fast = 0
                if s.acc:
                    alt = s.have and s.early_q != s.prev
                    big = (not alt) and ((not s.locked) or s.run_len >= RUN_FAST)
                    fast = min(s.fast + 1, 127) if (s.locked and big) else 0
                    step = 16 if big else 1
                    vu = s.v - step if s.early_q else s.v + step
                    new_es = int(vu < 0 or vu > V_MAX)
                    s.v = min(max(vu, 0), V_MAX)
                    s.moves.append(-step if s.early_q else step)
                    s.run_len = 1 if (not s.have or alt) else min(s.run_len + 1, RUN_FAST)
                    s.locked = 1 if alt else s.locked
                    s.have, s.prev = 1, s.early_q
                s.es = new_es
                s.fast = fast
                # sequence: edge E0 + k sees cnt = k - 1
                if s.cnt == SETTLE - 1:
                    s.div = s.sel = 1
                if s.cnt == SETTLE + DEC_DELAY - 2:
                    s.acc = 1
                s.cnt = min(s.cnt + 1, SETTLE + DEC_DELAY - 1)
        rows.append(dict(bias_en=s.sync_s, div_rstb=s.div, sel_en=s.sel, lock=s.lock,
                         gear_fast=int((not s.locked) or s.run_len >= RUN_FAST), end_stop=s.es,
                         a=s.v // 16, frac=s.v % 16, drops=s.drops, acc=s.acc))
    return rows


def crossings(t, y, level, rising=True):
    y = np.asarray(y)
    if rising:
        i = np.where((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        i = np.where((y[:-1] >= level) & (y[1:] < level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def test_cosim_smoke(tmp_path):
    # image and waveforms in a folder of its own: make check runs the tests beside the loop decks, which load
    # build/rtl/mdll_cosim.vvp
    ngspice = tool("ngspice")
    image = iverilog("mdll_cosim", COSIM_SRC, tmp_path / "mdll_cosim.vvp")
    assert image.is_file()
    out_file = tmp_path / "cosim_smoke.txt"
    deck = (ROOT / "tests" / "rtl" / "cosim_smoke.sp").read_text()
    for name in ("mdll_cosim.vvp", "cosim_smoke.txt"):
        assert f"build/rtl/{name}" in deck
        deck = deck.replace(f"build/rtl/{name}", str(tmp_path / name))
    (tmp_path / "cosim_smoke.sp").write_text(deck)
    t0 = time.monotonic()
    r = run([ngspice, "-b", tmp_path / "cosim_smoke.sp"], timeout=300)
    wall = time.monotonic() - t0
    log = r.stdout + r.stderr
    (tmp_path / "cosim_smoke.log").write_text(log)
    print(f"cosim_smoke: ngspice wall time {wall:.2f} s")
    assert r.returncode == 0, log
    assert not [ln for ln in log.splitlines() if "error" in ln.lower() or "warning" in ln.lower()], log
    assert out_file.is_file(), log

    names = out_file.read_text().splitlines()[0].split()
    data = np.loadtxt(out_file, skiprows=1)
    w = {n.replace("v(", "").replace(")", ""): data[:, i] for i, n in enumerate(names)}
    t = w["time"]
    assert t[-1] > 1.99e-6

    def at(name, when):
        return np.interp(when, t, w[name])

    def bit(name, when):
        v = at(name, when)
        assert np.all((v < 0.1) | (v > VDD - 0.1)), f"{name} not at a logic level at a sample"
        return (v > VDD / 2).astype(int)

    def word(name, when):
        v = at(name, when)
        assert np.allclose(v, np.round(v), atol=0.02), f"{name} not a whole number at a sample"
        return np.round(v).astype(int)

    rises = crossings(t, w["ref"], VDD / 2, rising=True)
    falls = crossings(t, w["ref"], VDD / 2, rising=False)
    assert len(rises) == 200 and np.allclose(np.diff(rises), 10e-9, atol=1e-12)
    # EARLY at the falling edge before each rising edge (none before the first)
    fall_before = np.array([falls[falls < tr].max() if np.any(falls < tr) else 0.0 for tr in rises])
    early_at_fall = bit("early", fall_before)
    rstn_at_edge = bit("rstn", rises)
    rows = model(rstn_at_edge, early_at_fall, preset=480)

    # every output, 200 ps and 4 ns after each REF rising edge, against the model: each changes only
    # within 200 ps of a rising edge and holds for the rest of the cycle
    for dt in (0.2e-9, 4e-9):
        when = rises + dt
        got = dict(bias_en=bit("bias_en", when), div_rstb=bit("div_rstb", when), sel_en=bit("sel_en", when),
                   lock=bit("lock", when), gear_fast=bit("gear_fast", when), end_stop=bit("end_stop", when),
                   a=word("a_val", when), frac=word("frac_val", when))
        for key, series in got.items():
            want = np.array([row[key] for row in rows])
            bad = np.where(series != want)[0]
            assert len(bad) == 0, (f"{key} at rising edge + {dt * 1e9:.1f} ns differs from the model "
                                   f"from edge {bad[0]} (t = {rises[bad[0]] * 1e9:.2f} ns): got {series[bad[0]]}, "
                                   f"want {want[bad[0]]}")
        # the codes are the spread of A at every sample
        order = ("r1_val", "f1_val", "r2_val", "f2_val", "r3_val", "f3_val", "r4_val", "f4_val")
        codes = np.column_stack([word(c, when) for c in order])
        for n, a in enumerate(got["a"]):
            assert list(codes[n]) == spread(a), f"edge {n}: codes {list(codes[n])} for A = {a}"
        assert np.all(word("band_val", when) == 19) and np.all(bit("nsel", when) == 1)

    # the sequence in time: bias_en on the second REF rising edge after rstn's release, div_rstb and
    # sel_en together on a REF rising edge SETTLE cycles later, the first decision DEC_DELAY cycles after that
    t_rstn = crossings(t, w["rstn"], VDD / 2)[0]
    e_after = rises[rises > t_rstn]
    t_bias = crossings(t, w["bias_en"], VDD / 2)[0]
    t_div = crossings(t, w["div_rstb"], VDD / 2)[0]
    t_sel = crossings(t, w["sel_en"], VDD / 2)[0]
    assert 0 < t_bias - e_after[1] < 0.2e-9
    assert 0 < t_div - (e_after[1] + SETTLE * 10e-9) < 0.2e-9
    assert abs(t_sel - t_div) < 5e-12
    n_div = int(np.argmin(abs(rises - (t_div - 0.1e-9))))
    first = next(n for n, row in enumerate(rows) if row["a"] != 480)
    assert first == n_div + DEC_DELAY

    # the deck went through what it is meant to show
    es = np.array([row["end_stop"] for row in rows])
    lock = np.array([row["lock"] for row in rows])
    fast_locked = [row["gear_fast"] and row["lock"] for row in rows]
    assert es[:60].any(), "no end stop in the acquire gear"
    assert lock.any() and any(fast_locked), "no lock, or no raised gear while locked"
    assert rows[-1]["drops"] == 1 and lock[-1] == 0, "the end stop while locked did not drop lock once"
    # lock falls one REF cycle after the end stop that drops it
    n_fall = int(np.where((lock[:-1] == 1) & (lock[1:] == 0))[0][0]) + 1
    assert es[n_fall - 1] == 1 and not es[: n_fall - 1][lock[: n_fall - 1] == 1].any()


# ---------------------------------------------------------------- the logic bench's runner

def logic_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_case_reader(tmp_path):
    bench = logic_bench()
    good = tmp_path / "good.case"
    good.write_text("# comment\nnsel = 6   # trailing\nfine = 0.5\n")
    assert bench.read_case(good) == {"nsel": "6", "fine": "0.5"}
    for text in ("nsel 6\n", "colour = blue\n", "nsel =\n"):
        bad = tmp_path / "bad.case"
        bad.write_text(text)
        with pytest.raises(ValueError):
            bench.read_case(bad)
    failures, finished, _ = bench.run_case(bad, tmp_path)
    assert failures == 1 and not finished


@pytest.mark.parametrize("case", ["nominal_n8", "reset_x"])
def test_logic_bench_case(case, tmp_path):
    """The typical line locks at 800 MHz; with the analog inputs unknown through reset, no output is unknown."""
    tool("iverilog")
    bench = logic_bench()
    failures, finished, summary = bench.run_case(ROOT / "tests" / "cases" / "logic" / f"{case}.case", tmp_path)
    assert finished and failures == 0, summary
    assert "period 1250.00 ps" in summary


def test_logic_bench_counts_a_wrong_expectation(tmp_path):
    """The unreachable line without its expectation: no lock, range_err rises, both counted."""
    tool("iverilog")
    bench = logic_bench()
    text = (ROOT / "tests" / "cases" / "logic" / "unreachable_slow.case").read_text()
    case = tmp_path / "unreachable_slow.case"
    case.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("expect_range")) + "\n")
    failures, finished, summary = bench.run_case(case, tmp_path)
    assert finished and failures >= 2, summary
    assert "range_err rose" in summary and "no lock" in summary
