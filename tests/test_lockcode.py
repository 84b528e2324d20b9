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
