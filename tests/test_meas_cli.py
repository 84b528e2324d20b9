"""The command line: printed names and values, and exit code 2 with nothing on stdout on any fault."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from mdll_meas.__main__ import main

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


def run(capsys, *argv):
    """Run the CLI in process; return (exit code, {name: value}, stderr)."""
    rc = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    figures = {}
    for text in out.splitlines():
        m = LINE.match(text)
        assert m, f"not a 'name = number' line: {text!r}"
        figures[m.group(1)] = float(m.group(2))
    return rc, figures, err


def fails(capsys, *argv, message):
    rc = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    assert rc == 2
    assert out == ""
    assert err.startswith("mdll_meas: error: ") and message in err


def test_period(capsys, cases):
    rc, f, _ = run(capsys, "period", cases / "good.txt", "--col", "p0", "--vdd", 1.8, "--cycles", 5)
    assert rc == 0
    assert f == {"period_ps": 1250, "period_min_ps": 1250, "period_max_ps": 1250, "period_pp_ps": 0, "cycles": 5}


def test_duty(capsys, cases):
    rc, f, _ = run(capsys, "duty", cases / "good.txt", "--col", "p0", "--vdd", 1.8, "--cycles", 5)
    assert rc == 0
    assert f == {"duty_pct": 40, "duty_min_pct": 40, "duty_max_pct": 40, "cycles": 5}


def test_phases(capsys, cases):
    rc, f, _ = run(capsys, "phases", cases / "good.txt", "--ref", "p0", "--taps", "p90", "p180:180",
                   "--vdd", 1.8, "--cycles", 4)
    assert rc == 0
    assert list(f) == ["period_ps", "cycles"] + [f"{tap}_{x}_ps" for tap in ("p90", "p180")
                                                 for x in ("rise", "fall", "rise_err", "fall_err", "err")]
    assert f["p90_rise_ps"] == 315.5 and f["p90_fall_err_ps"] == 3 and f["p90_err_ps"] == 3
    assert f["p180_rise_ps"] == 500 and f["p180_fall_ps"] == 750  # p0's duty is 40%


def test_tap90(capsys, cases):
    rc, f, _ = run(capsys, "tap90", cases / "good.txt", "--p0", "p0", "--p90", "p90", "--vdd", 1.8, "--cycles", 4)
    assert rc == 0
    assert f == {"tap90_rise_error_ps": 3, "tap90_fall_error_ps": 3, "tap90_error_ps": 3}


def test_swapped_file(capsys, cases):
    """The file's p0 is the complement: duty turns to 60%, the 90-degree tap is far off."""
    rc, f, _ = run(capsys, "duty", cases / "swapped.txt", "--col", "p0", "--vdd", 1.8, "--cycles", 4)
    assert rc == 0 and f["duty_pct"] == 60
    rc, f, _ = run(capsys, "tap90", cases / "swapped.txt", "--p0", "p0", "--p90", "p90", "--vdd", 1.8, "--cycles", 4)
    assert rc == 0
    assert f == {"tap90_rise_error_ps": -497, "tap90_fall_error_ps": 503, "tap90_error_ps": 503}
    fails(capsys, "duty", cases / "swapped.txt", "--col", "p0", "--vdd", 1.8, "--cycles", 5, message="found 4")


def test_start_and_window(capsys, cases):
    rc, f, _ = run(capsys, "period", cases / "good.txt", "--col", "p0", "--vdd", 1.8, "--cycles", 2,
                   "--start", "1n", "--window", "3000p")
    assert rc == 0 and f["cycles"] == 2  # rising edges at 1.36, 2.61 and 3.86 ns


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated.txt", "cut short mid-row"),
        ("nonnumeric.txt", "non-numeric row at line 41"),
        ("header_only.txt", "header only"),
        ("missing.txt", "cannot read"),
    ],
)
def test_bad_files_exit_2(capsys, cases, name, message):
    for cmd in (["period", "--col", "p0"], ["duty", "--col", "p0"], ["phases", "--ref", "p0", "--taps", "p90"],
                ["tap90", "--p0", "p0", "--p90", "p90"]):
        fails(capsys, cmd[0], cases / name, *cmd[1:], "--vdd", 1.8, "--cycles", 1, message=message)


def test_too_few_cycles_exit_2(capsys, cases):
    good = cases / "good.txt"
    fails(capsys, "period", good, "--col", "p0", "--vdd", 1.8, "--cycles", 6, message="period needs 6 cycles, found 5")
    fails(capsys, "duty", good, "--col", "p0", "--vdd", 1.8, "--cycles", 8, message="duty needs 8 cycles")
    fails(capsys, "tap90", good, "--p0", "p0", "--p90", "p90", "--vdd", 1.8, "--cycles", 5,
          message="p90 falling: delay needs 5 edge pairs, found 4")
    fails(capsys, "period", good, "--col", "p45", "--vdd", 1.8, "--cycles", 1, message="no column 'p45'")
    fails(capsys, "phases", good, "--ref", "p0", "--taps", "p0", "--vdd", 1.8, "--cycles", 1, message="named twice")


def write_codes(path, ends_ps, bump=None):
    with open(path, "w") as f:
        f.write("band code period\n")
        for b, (t0, tn) in enumerate(ends_ps):
            T = np.linspace(t0, tn, 505)
            if bump is not None and b == 1:
                T[bump] += 1.8  # one step of +0.8 ps, then one of -2.8 ps
            for a, x in enumerate(T):
                f.write(f"{b} {a} {x * 1e-12:.9e}\n")
    return path


def test_codes(capsys, tmp_path):
    ends = [(2000, 1496), (1700, 1196), (1400, 896)]
    rc, f, _ = run(capsys, "codes", write_codes(tmp_path / "c.txt", ends, bump=100))
    assert rc == 0
    assert list(f) == ["bands", "nonmonotonic_steps", "fine_step_max_ps", "fine_range_min_ps", "cover_margin_pct",
                       "overlap_min_pct"]
    assert f["bands"] == 3 and f["nonmonotonic_steps"] == 1
    assert f["fine_step_max_ps"] == 2.8 and f["fine_range_min_ps"] == 504
    assert f["cover_margin_pct"] == 29.7619  # 1250 ps in band 2: (1400 - 1250) / 504; 1666.7 ps has 33.87
    assert f["overlap_min_pct"] == 40.4762  # 204 / 504
    rc, f, _ = run(capsys, "codes", tmp_path / "c.txt", "--targets", "3n")
    assert f["cover_margin_pct"] < 0


def test_codes_faults(capsys, tmp_path):
    fails(capsys, "codes", write_codes(tmp_path / "c.txt", [(2000, 2100)]), message="is not above")
    path = tmp_path / "gap.txt"
    path.write_text("band code period\n0 0 2e-9\n0 2 1.9e-9\n")
    fails(capsys, "codes", path, message="codes do not run 0..n")


def test_bad_arguments_exit_2(capsys, cases):
    with pytest.raises(SystemExit) as e:
        main(["period", str(cases / "good.txt"), "--col", "p0"])  # no --vdd, no --cycles
    assert e.value.code == 2
    assert capsys.readouterr().out == ""


def test_module_runs(root, cases):
    env = dict(os.environ, PYTHONPATH=str(root))
    cmd = [sys.executable, "-m", "mdll_meas", "period", "--col", "p0", "--vdd", "1.8", "--cycles", "5"]
    ok = subprocess.run(cmd + [str(cases / "good.txt")], cwd=root, env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and "period_ps = 1250.0000\n" in ok.stdout
    bad = subprocess.run(cmd + [str(cases / "truncated.txt")], cwd=root, env=env, capture_output=True, text=True)
    assert bad.returncode == 2 and bad.stdout == "" and "cut short" in bad.stderr


DECK = """wrdata of two pulse sources, for the measurement package
V1 p0 0 PULSE(0 1.8 100p 50p 50p 450p 1250p)
V2 p90 0 PULSE(0 1.8 415.5p 50p 50p 450p 1250p)
R1 p0 0 1k
R2 p90 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 25n
wrdata out.txt v(p0) v(p90)
quit
.endc
.end
"""


def test_ngspice_file(capsys, tmp_path):
    # a missing ngspice fails this test: the benches need it
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "deck.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    out = tmp_path / "out.txt"
    rc, f, _ = run(capsys, "period", out, "--col", "p0", "--vdd", 1.8, "--cycles", 16)
    assert rc == 0 and f["period_ps"] == 1250 and f["cycles"] == 19
    rc, f, _ = run(capsys, "duty", out, "--col", "p0", "--vdd", 1.8, "--cycles", 16)
    assert f["duty_pct"] == 40  # crossings at 125 ps and 625 ps
    rc, f, _ = run(capsys, "tap90", out, "--p0", "p0", "--p90", "p90", "--vdd", 1.8, "--cycles", 16)
    assert f == {"tap90_rise_error_ps": 3, "tap90_fall_error_ps": 3, "tap90_error_ps": 3}


STAGES = ["--stages", "s1", "s2", "s3", "s4"]


def test_steps(capsys, cases):
    rc, f, _ = run(capsys, "steps", cases / "ring_base.txt", cases / "ring_odd.txt", *STAGES,
                   "--edges", "R1", "F1", "R3", "F3", "--vdd", 1.8, "--settle-tol", "0.01p")
    assert rc == 0
    assert f["step_r3_ps"] == pytest.approx(0.7, abs=0.002)
    assert f["step_f3_ps"] == pytest.approx(0.64, abs=0.002)
    assert f["step_r1_ps"] == pytest.approx(0.06, abs=0.002)
    assert f["period_step_ps"] == pytest.approx(0.06 + 0.048 + 0.7 + 0.64, abs=0.002)


def test_steps_swapped_runs(capsys, cases):
    rc, f, _ = run(capsys, "steps", cases / "ring_odd.txt", cases / "ring_base.txt", *STAGES,
                   "--edges", "R3", "--vdd", 1.8)
    assert rc == 0 and f["step_r3_ps"] == pytest.approx(-0.7, abs=0.002)


@pytest.mark.parametrize("name, message", [("ring_truncated.txt", "cut short"), ("ring_garbled.txt", "non-numeric")])
def test_steps_bad_file(capsys, cases, name, message):
    fails(capsys, "steps", cases / "ring_base.txt", cases / name, *STAGES, "--edges", "R3", "--vdd", 1.8,
          message=message)


def test_steps_neighbours(capsys, cases):
    fails(capsys, "steps", cases / "ring_base.txt", cases / "ring_odd.txt", *STAGES, "--edges", "R3", "R4",
          "--vdd", 1.8, message="neighbours")
