import pytest

from model import run as mr

TEXT = """L 0.0 0
R 25000.0 16 252 0 0 1 0 0 0.00
R 35000.0 16 253 4 0 1 0 0 -3.50
L 3375000.0 1
S lock 1 3385000.0
G 3400000.0 2 120.5
S end 3500000.0
"""


def test_report_reads_cycles_events_and_glitches():
    rep = mr.Report(TEXT)
    assert rep.cycles.shape == (2, 9)
    assert rep.acc == pytest.approx([252.0, 253.25])
    assert rep.event("lock") == ["1", "3385000.0"]
    assert rep.event("relock") is None
    assert rep.glitches == [(3400000.0, 2, 120.5)]


def test_report_without_its_end_fails_and_assertions_are_kept():
    with pytest.raises(mr.ModelError):
        mr.Report(TEXT.replace("S end 3500000.0\n", ""))
    rep = mr.Report("ERROR: line_model.sv:40: line_model: band or codes unknown\n" + TEXT)
    assert rep.errors


def test_params_text_types():
    text = mr.params_text({"K_R": 2750.5, "LINE_SEED": 11})
    assert "localparam real K_R = 2750.500000;" in text
    assert "localparam int LINE_SEED = 11;" in text


def test_rtl_sources_follow_the_makefile():
    names = [p.rsplit("/", 1)[-1] for p in mr.rtl_sources()]
    assert names[-1] == "mdll_ctrl.sv" and "accum.sv" in names
