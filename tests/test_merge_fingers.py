"""The extraction's finger merge: parallel fingers in either orientation, the rest untouched, garbled lines fail."""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NETLIST = """.subckt cell A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.42 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.84 l=0.15
X3 Y B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15
C0 Y VSS 1e-15
.ends
"""


def devices(text):
    return {t.split()[0]: dict(x.split("=") for x in t.split()[6:]) for t in text.splitlines() if t.startswith("X")}


def test_swapped_fingers_merge_with_their_sums():
    text, kept, total = mf.merge(NETLIST)
    assert (kept, total) == (3, 4)
    d = devices(text)
    assert d["X0"]["m"] == "2" and d["X0"]["mult"] == "2"
    # X1's drain is X0's source: its areas go to the other side
    assert float(d["X0"]["ad"]) == pytest.approx((0.1 + 0.4) / 2)
    assert float(d["X0"]["as"]) == pytest.approx((0.2 + 0.3) / 2)
    assert float(d["X0"]["pd"]) == pytest.approx((1 + 4) / 2)
    assert float(d["X0"]["ps"]) == pytest.approx((2 + 3) / 2)


def test_other_widths_and_gates_stay_apart():
    text, _, _ = mf.merge(NETLIST)
    d = devices(text)
    assert d["X2"]["m"] == "1" and d["X2"]["w"] == "0.84"
    assert d["X3"]["m"] == "1"
    assert "C0 Y VSS 1e-15" in text


def test_unknown_parameters_fail():
    with pytest.raises(ValueError):
        mf.merge(NETLIST.replace("ps=4", "ps=4 nrd=1"))
