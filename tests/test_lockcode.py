"""The code search's own pieces (benches/lockcode.py): the period it reads in ngspice's control language, the
code spread it sets, the band bits, the port mapping of mdll_core and the search's result line."""

import shutil
import subprocess

import pytest

from benches import deckgen as dg
from benches import lockcode as lc

VDD = 1.8


def ngspice(tmp_path, lines):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def values(out, tag):
    return [float(line.split()[1]) for line in out.splitlines() if line.startswith(tag + " ")]


def trial_deck(source, cycles=6):
    return (["* trial", source, "R1 p0 0 1k", ".control", "let ls_tmax = 1.3n", "let tp = 0"]
            + lc.trial(VDD, cycles, "tp") + ["echo result $&tp", ".endc", ".end"])


@pytest.mark.parametrize("period_ps", [1250.0, 1666.7, 937.3])
def test_trial_period_known_answer(tmp_path, period_ps):
    p = period_ps * 1e-12
    src = f"Vp p0 0 PULSE(0 {VDD} 0.13n 40p 40p {p / 2 - 40e-12:.6g} {p:.6g})"
    lines = trial_deck(src)
    lines[4] = f"let ls_tmax = {p * 1.05:.6g}"
    (got,) = values(ngspice(tmp_path, lines), "result")
    assert got == pytest.approx(p, abs=0.05e-12)


def test_trial_too_few_edges_reads_slow(tmp_path):
    # a 5 ns period gives no four rising edges in the trial: the result is 1 s, which the search takes as slow
    (got,) = values(ngspice(tmp_path, trial_deck(f"Vp p0 0 PULSE(0 {VDD} 0.1n 40p 40p 2.5n 5n)")), "result")
    assert got == 1


def test_trial_ignores_edges_before_settling(tmp_path):
    # one early pulse at 0.5 ns, then a 1 ns period from 4 ns: only the edges after SETTLE_NS count
    pw = "PWL(0 0 0.5n 0 0.52n 1.8 0.9n 1.8 0.92n 0 4n 0 4.02n 1.8 4.5n 1.8 4.52n 0 5n 0 5.02n 1.8 5.5n 1.8 " \
         "5.52n 0 6n 0 6.02n 1.8 6.5n 1.8 6.52n 0 7n 0 7.02n 1.8 7.5n 1.8 7.52n 0 8n 0 8.02n 1.8 8.5n 1.8 8.52n 0)"
    lines = trial_deck(f"Vp p0 0 {pw}")
    lines[4] = "let ls_tmax = 1n"
    (got,) = values(ngspice(tmp_path, lines), "result")
    assert got == pytest.approx(1e-9, abs=0.05e-12)


@pytest.mark.parametrize("a", [0, 1, 7, 8, 252, 255, 256, 263, 503, 504])
def test_set_code_is_the_logic_spread(tmp_path, a):
    lines = ["* codes"] + dg.code_sources([0] * 8, VDD) + [f"R{n} {n} 0 1k" for n in dg.CODE_NODES]
    lines += [".control", f"let aa = {a}"] + lc.set_code("aa", VDD) + ["op"]
    lines += [f"echo bit $&v({n})" for n in dg.CODE_NODES] + [".endc", ".end"]
    got = values(ngspice(tmp_path, lines), "bit")
    want = [VDD * ((c >> j) & 1) for c in dg.spread(a) for j in range(6)]
    assert got == pytest.approx(want)


@pytest.mark.parametrize("band", [0, 1, 16, 21, 31])
def test_set_band_bits(tmp_path, band):
    lines = ["* band"] + [f"VB{j} BAND{j} 0 0" for j in range(5)] + [f"R{j} BAND{j} 0 1k" for j in range(5)]
    lines += [".control", f"let bb = {band}"] + lc.set_band("bb", VDD) + ["op"]
    lines += [f"echo bit $&v(band{j})" for j in range(5)] + [".endc", ".end"]
    got = values(ngspice(tmp_path, lines), "bit")
    assert got == pytest.approx([VDD * ((band >> j) & 1) for j in range(5)])


def test_core_instance_by_name(monkeypatch):
    ports = ["REF", "NSEL", "BAND0", "R1_0", "EARLY", "DJ0", "P90", "VDD", "VSS"]
    monkeypatch.setattr(lc, "core_ports", lambda: ports)
    line = lc.core_instance({"REF": "ref", "NSEL": "ns"})
    assert line == "Xcore ref ns BAND0 R1_0 EARLY DJ0 P90 VDD 0 mdll_core"


def test_core_instance_unknown_input_fails(monkeypatch):
    monkeypatch.setattr(lc, "core_ports", lambda: ["REF", "NEW_INPUT", "VDD", "VSS"])
    with pytest.raises(dg.BenchError, match="NEW_INPUT"):
        lc.core_instance({"REF": "ref"})


def test_found_reads_the_last_result(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("search band 15 period 1.3E-09\nsearch found band 3 code 12 period 1.2E-09\n"
                   "search found band 18 code 255 period 1.24865E-09\n")
    assert lc.found(str(log)) == (18, 255, pytest.approx(1.24865e-9))


def test_found_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("search band 15 period 1.3E-09\nsearch code 252 period 1.25E-09\n")
    with pytest.raises(dg.BenchError):
        lc.found(str(log))


def model_period_ns(band, a, jump_band=None):
    """The synthetic line's period: a band term and a fine term; in jump_band, a step of 3 ps at A = 256."""
    t = 0.6 + 25.0 / (12 + band) / (1 + 0.25 * a / 504)
    return t - (0.003 if band == jump_band and a >= 256 else 0.0)


def model_deck(target_s, jump_band=None):
    """A line of behavioural sources whose P0 period follows model_period_ns from the band and code sources,
    searched with the measuring runs as line_taps does."""
    bits = " + ".join(f"u(v({n}) - 0.9) * {1 << (i % 6)}" for i, n in enumerate(dg.CODE_NODES))
    band = " + ".join(f"u(v(BAND{j}) - 0.9) * {1 << j}" for j in range(5))
    jump = "0" if jump_band is None else f"0.003 * u(v(aa) - 255.5) * u(0.5 - abs(v(bb) - {jump_band}))"
    lines = ["* synthetic line"] + dg.code_sources([0] * 8, VDD) + [f"VB{j} BAND{j} 0 0" for j in range(5)]
    lines += [f"Baa aa 0 V = {bits}", f"Bbb bb 0 V = {band}",
              f"Bper per 0 V = 0.6 + 25 / (12 + v(bb)) / (1 + 0.25 * v(aa) / 504) - {jump}",
              "Bp pd 0 V = 0.9 + 0.9 * tanh(20 * sin(6.283185307 * time / (v(per) * 1e-9)))", "Rp pd p0 100",
              "Cp p0 0 10f"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += lc.search({"vdd": VDD}, target_s, final=(16, "final.txt", ["v(p0)"], 3.0))
    return lines + [".endc", ".end"]


def expected(target_ns, jump_band=None):
    """The band the search must keep (of the pair around the target at A = 252, the nearer) and its best code."""
    b = min(x for x in range(32) if model_period_ns(x, 252) <= target_ns)
    pair = [b, b - 1]
    pair.sort(key=lambda x: abs(model_period_ns(x, 252) - target_ns))
    out = []
    for band in pair:
        best = min(range(505), key=lambda a: abs(model_period_ns(band, a, jump_band) - target_ns))
        out.append((band, best, model_period_ns(band, best, jump_band)))
    return out


@pytest.mark.parametrize("target_ps", [1250.0, 1666.7])
def test_search_known_answer(tmp_path, target_ps):
    out = ngspice(tmp_path, model_deck(target_ps * 1e-12))
    (band, code, period), _ = expected(target_ps / 1e3)
    (log := tmp_path / "run.log").write_text(out)
    got_band, got_code, got_period = lc.found(str(log))
    assert got_band == band
    assert abs(got_code - code) <= 1
    assert got_period == pytest.approx(target_ps * 1e-12, abs=0.35e-12)


def test_search_takes_the_other_band_past_a_step(tmp_path):
    # a 3 ps step at A = 256 in the nearer band leaves no code of it within the tolerance
    target = 1250.0
    (near, _, _), (other, code, _) = expected(target / 1e3)
    near_codes = [model_period_ns(near, a, near) for a in range(505)]
    assert min(abs(t - target / 1e3) for t in near_codes) > 0.35e-3, "the test's step must leave a gap"
    out = ngspice(tmp_path, model_deck(target * 1e-12, jump_band=near))
    (log := tmp_path / "run.log").write_text(out)
    got_band, got_code, got_period = lc.found(str(log))
    assert got_band == other
    assert abs(got_code - code) <= 1
    assert got_period == pytest.approx(target * 1e-12, abs=0.35e-12)


def test_search_measures_on_its_held_trial(tmp_path):
    # no code runs twice in a band, and the measuring run is the last trial resumed: it starts at 0 and lasts
    # 3 ns plus 17 periods of the target and the tolerance
    target = 1250.0
    (near, _, _), _ = expected(target / 1e3)
    out = ngspice(tmp_path, model_deck(target * 1e-12, jump_band=near))
    runs, codes = {}, []
    for line in out.splitlines():
        if line.startswith("search code "):
            codes.append(int(float(line.split()[2])))
        elif line.startswith("search coarse band"):
            runs.setdefault(line.split()[3], []).extend(codes)
            codes = []
    assert len(runs) == 2 and all(len(c) == len(set(c)) for c in runs.values()), runs
    t = [float(x.split()[0]) for x in (tmp_path / "final.txt").read_text().splitlines()[1:]]
    assert t[0] == 0
    assert t[-1] == pytest.approx(3e-9 + 17 * (target + lc.FINAL_TOL_PS) * 1e-12 + lc.EDGE_MARGIN_NS * 1e-9,
                                  rel=1e-6)


@pytest.mark.parametrize("code", [7, 9])
def test_measure_runs_to_the_end(tmp_path, code):
    # after a held trial of code 7, the measuring run of `code` (the trial resumed, or a run of its own) goes on
    # to the measuring length whatever stop the trial set
    lines = ["* measure", f"Vp p0 0 PULSE(0 {VDD} 0.13n 40p 40p 585p 1.25n)", "R1 p0 0 1k"]
    lines += dg.code_sources([0] * 8, VDD) + [f"R{n} {n} 0 1k" for n in dg.CODE_NODES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "let ls_seen = vector(505) * 0",
              "let ls_band = 0", "let ls_a1 = 7", "let ls_idx = 0", "let ls_t1 = 0", "let ls_live = -1",
              f"let ls_code = {code}", "let ls_tfound = 0", "let ls_tmax = 1.3n", "let ls_end = 12n",
              "set ls_end = $&ls_end"]
    lines += lc.held_code(VDD, 3.0) + ["echo trial $&ls_t1"]
    lines += lc.measure(VDD, 3.0, ("m.txt", ["v(p0)"])) + ["echo measured $&ls_tfound", ".endc", ".end"]
    out = ngspice(tmp_path, lines)
    assert values(out, "trial") == [pytest.approx(1.25e-9, abs=0.05e-12)]
    assert values(out, "measured") == [pytest.approx(1.25e-9, abs=0.05e-12)]
    t = [float(x.split()[0]) for x in (tmp_path / "m.txt").read_text().splitlines()[1:]]
    assert t[0] == 0 and t[-1] == pytest.approx(12e-9)


def test_search_stops_at_the_end_of_the_range(tmp_path):
    # 1 ns lies beyond band 31 at A = 504 (1.065 ns): the search measures that code and tries no slower band
    out = ngspice(tmp_path, model_deck(1e-9))
    (log := tmp_path / "run.log").write_text(out)
    assert lc.found(str(log)) == (31, 504, pytest.approx(model_period_ns(31, 504) * 1e-9, rel=1e-3))
    assert "search band 31 ends at code 504 short of the target" in out
    assert "search band 30 " not in out.split("search band 31 ends")[1]


def fake_core(monkeypatch, names):
    ports = ["REF", "SEL_EN", "EARLY", "DJ0", "DJ1", "DJ2", "DJ3", "DQS", "P90", "VDD", "VSS"]
    body = {"xref": "xref REF REFB VDD VSS ref_buf", "xline": "xline REFB SEL P90 INA INB VDD VSS line",
            "xdiv": "xdiv P0 DJ0 DJ1 DJ2 DJ3 VDD VSS div_tspc", "xsel": "xsel Q REF SEL_EN SEL VDD VSS sel_gen",
            "xpd": "xpd INA INB EARLY VDD VSS bbpd_sa", "xdqs": "xdqs P90 DQS DQSB VDD VSS dqs_buf"}
    monkeypatch.setattr(lc, "_core_subckt", lambda: (ports, [body[n] for n in names]))


def test_duty_core_leaves_out_the_loop_blocks(monkeypatch):
    fake_core(monkeypatch, ["xref", "xline", "xdiv", "xsel", "xpd", "xdqs"])
    ports, text = lc.duty_core()
    assert ports == ["REF", "SEL_EN", "DQS", "P90", "VDD", "VSS"]
    lines = text.splitlines()
    assert lines[0] == ".subckt duty_core REF SEL_EN DQS P90 VDD VSS"
    assert [x.split()[0] for x in lines[1:-1]] == ["xref", "xline", "xdqs", "VSELLOW"]
    assert "VSELLOW SEL VSS 0" in lines and lines[-1] == ".ends"


def test_duty_core_missing_block_fails(monkeypatch):
    fake_core(monkeypatch, ["xref", "xline", "xdiv", "xpd", "xdqs"])
    with pytest.raises(dg.BenchError, match="xsel"):
        lc.duty_core()


def test_core_instance_of_the_duty_core():
    line = lc.core_instance({"REF": "ref"}, ("duty_core", ["REF", "DQS", "P90", "VDD", "VSS"]))
    assert line == "Xcore ref DQS P90 VDD 0 duty_core"
