"""The tap bench's netlist edits: stage 1's KF, the candidate taps' loads and the starved taps' bias port."""

import importlib.util

import pytest

from benches import deckgen as dg
from conftest import ROOT

LINE = """.subckt line REFB SEL VBN VBPF P0 P45 P90 P135 P180 P225 P270 P315 INA INB VDD VSS
xd1 Y1 S1 VBN VBPF VDD VSS dcell KF=3.0
xd2 S1 S2 VBN VBPF VDD VSS dcell KF=1
xtap1 S1 P0 P180 VDD VSS tap_buf
xtap2 S2 P45 P225 VDD VSS tap_buf
xtap3 S3 P90 P270 VDD VSS tap_buf
xtap4 S4 P135 P315 VDD VSS tap_buf
xtapref REFB REFB_T REFB_C VDD VSS tap_buf
.ends
"""


@pytest.fixture
def bench(tmp_path):
    spec = importlib.util.spec_from_file_location("tap_phases", ROOT / "benches" / "blocks" / "tap_phases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    line = tmp_path / "line.spice"
    line.write_text(LINE)
    module.LINE = str(line)
    return module


def test_kf_only(bench):
    text = bench.line_netlist(1.0, None, None)
    assert "xd1 Y1 S1 VBN VBPF VDD VSS dcell KF=1\n" in text
    assert "xd2 S1 S2 VBN VBPF VDD VSS dcell KF=1\n" in text
    assert "xtap2 S2 P45 P225 VDD VSS tap_buf\n" in text


def test_shift_loads(bench):
    text = bench.line_netlist(3.0, [0, 0.69, 1.4, 2.05], None)
    assert "dcell KF=3\n" in text
    assert "xtap1 S1 P0 P180 VDD VSS tap_buf LW=0\n" in text
    assert "xtap4 S4 P135 P315 VDD VSS tap_buf LW=2.05\n" in text
    assert "xtapref REFB REFB_T REFB_C VDD VSS tap_buf\n" in text


def test_starved_taps_get_the_bias(bench):
    text = bench.line_netlist(3.0, [0, 0.5, 1, 1.5], [1.77, 2.36, 3.54, 7.08])
    assert "xtap3 S3 P90 P270 VDD VSS VBN tap_buf LW=1 MS=3.54\n" in text
    assert "xtapref REFB REFB_T REFB_C VDD VSS VBN tap_buf\n" in text


def test_missing_stage1_is_an_error(bench, tmp_path):
    (tmp_path / "line.spice").write_text(LINE.replace("KF=3.0", "KF=2"))
    with pytest.raises(dg.BenchError):
        bench.line_netlist(1.0, None, None)
