import importlib
import json
import math

import numpy as np
import pytest

from doc import datasheet as ds


def write_run(spec, bench, point, lines, cells=None):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    if cells is not None:
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    cells = ["* The cells of bench loop", "* line, extracted by the project", "* line", ".subckt line A B", ".ends",
             "* bias_beta", ".subckt bias_beta A B", "* bias", ".ends"]
    write_run(spec, "loop", "tt_nmul_8", ["note: started warm", "spe_ps = 23.044", "dj_pp_ps = 43.982",
                                          "power_mw = 5.528", "power_line_mw = 2.104", "locked = 1",
                                          "cpu_min = 30.0"], cells)
    write_run(spec, "loop", "ss_nmul_8", ["model_lock_band = 31",
                                          "bench error: the fitted line holds no band for N = 8"], cells)
    write_run(spec, "loop", "tt_nmul_6", ["spe_ps = 24.239", "power_mw = 3.688", "cpu_min = 27.0",
                                          "note: settle_mismatch_pct not measured: the record is cut"], cells)
    write_run(spec, "loop", "ff_nmul_6", ["spe_ps = 26.622", "power_mw = 3.795"], cells)
    write_run(spec, "line_codes", "tt", ["n8_lock_point_found = 1", "n8_band = 30", "n8_code = 252",
                                         "n8_tap_phase_err_ps = 56.042", "n6_lock_point_found = 1",
                                         "n6_tap_phase_err_ps = 12.500", "band00_t0_ps = 2359.12",
                                         "band00_t504_ps = 2100.00", "cpu_min = 30.6"])
    write_run(spec, "line_codes", "ss", ["n8_lock_point_found = 0", "n6_lock_point_found = 1",
                                         "n6_tap_phase_err_ps = 30.000", "cpu_min = 30.4"])
    write_run(spec, "model", "tt_nmul_8.0", ["rj_ps = nan", "rj_own_ps = 2.000", "rj_ref_ps = 0.300",
                                             "bw_mhz = 0.9 MHz", "cpu_min = 6.8"])
    return spec


def test_log_figures_unparsed_and_error():
    figures, unparsed, error, reasons = ds.parse_log(
        "a_ps = 1.5\nnote: x = 2\nb = abc\nc = inf\nd = 2 ps\nnote: settle_ns not measured: the record is cut\n"
        "bench error: no band\n")
    assert figures == {"a_ps": 1.5}
    assert unparsed == {"b": "abc", "c": "inf", "d": "2 ps"}
    assert error == "no band"
    assert reasons == {"settle_ns": "the record is cut"}


def test_a_later_line_replaces_an_earlier_one():
    figures, unparsed, _, _ = ds.parse_log("x = nan\nx = 3\ny = 1\ny = oops\n")
    assert figures == {"x": 3.0} and unparsed == {"y": "oops"}


def test_cells_extracted_or_schematic():
    cells = ds.parse_cells("* The cells of bench model\n* line, extracted by the project\n* line\n.subckt line A\n"
                           "* Resistor: high-resistance poly\n* bias\n.ends\n* ref_buf\n.SUBCKT ref_buf A B\n")
    assert cells == {"line": "extracted", "ref_buf": "schematic"}


def test_points_and_absent_bench(spec):
    loop = ds.read_bench(str(spec), "loop")
    assert set(loop) == {("tt", 8), ("ss", 8), ("tt", 6), ("ff", 6)}
    assert loop[("tt", 8)].figures["spe_ps"] == pytest.approx(23.044)
    assert ds.read_bench(str(spec), "flow") is None
    model = ds.read_bench(str(spec), "model")
    assert ("tt", 8) in model


def test_two_folders_of_one_point_refused(spec):
    write_run(spec, "loop", "tt_nmul_8.0", ["spe_ps = 1"])
    with pytest.raises(ds.DatasheetError):
        ds.read_bench(str(spec), "loop")


def test_cells_never_zero_for_a_missing_figure(spec):
    loop = ds.read_bench(str(spec), "loop")
    lines = ds.read_bench(str(spec), "line_codes")
    model = ds.read_bench(str(spec), "model")
    notes = ds.Notes()
    assert ds.cell(loop, ("tt", 8), "spe_ps", "{:.3f}", notes) == "23.044"
    assert ds.cell(loop, ("ff", 8), "spe_ps", "{:.3f}", notes) == "no run"
    assert ds.cell(None, ("tt", 8), "spe_ps", "{:.3f}", notes) == "no run"
    assert ds.cell(loop, ("ss", 8), "spe_ps", "{:.3f}", notes) == "no figure (note 1)"
    assert "no band for N = 8" in notes.items[0][0]
    assert ds.cell(lines, ("ss", None), "n8_tap_phase_err_ps", "{:.3f}", notes, 8) == "no figure (note 2)"
    assert "no band holds 1250 ps" in notes.items[1][0]
    assert ds.cell(model, ("tt", 8), "rj_ps", "{:.3f}", notes) == "no figure (note 3)"
    assert "rj_ps = nan, not a number" in notes.items[2][0]
    # the same reason keeps its number
    assert ds.cell(loop, ("ss", 8), "dj_pp_ps", "{:.3f}", notes) == "no figure (note 1)"
    assert ds.cell(model, ("tt", 8), "bw_mhz", "{:.3f}", notes) == "no figure (note 4)"
    assert "bw_mhz = 0.9 MHz, not a number" in notes.items[3][0]
    assert ds.cell(loop, ("tt", 6), "settle_mismatch_pct", "{:.2f}", notes) == "no figure (note 5)"
    assert notes.items[4][0] == "settle_mismatch_pct not measured: the record is cut"
    assert ds.cell(loop, ("tt", 6), "lock_time_ns", "{:.1f}", notes) == "no figure (note 6)"
    assert ds.cell(loop, ("tt", 8), "lock_time_ns", "{:.1f}", notes) == "no figure (note 6)"
    assert notes.lines()[5] == "Note 6 (loop/tt_nmul_6, loop/tt_nmul_8): the run printed no such figure"


def test_a_failed_or_unfinished_run_gives_no_figure(spec):
    loop = ds.read_bench(str(spec), "loop")
    notes = ds.Notes()
    # printed before its bench error, and void
    assert ds.cell(loop, ("ss", 8), "model_lock_band", "{:.0f}", notes) == "no figure (note 1)"
    assert ds.cell(loop, ("ff", 6), "spe_ps", "{:.3f}", notes) == "no figure (note 2)"
    assert "did not finish" in notes.items[1][0]
    logic = {("tt", None): ds.Run("logic", "tt", {"failures": 0.0}, {}, None, {})}
    assert ds.cell(logic, ("tt", None), "failures", "{:.0f}", notes) == "0"


def test_datasheet_text(spec):
    text = ds.build(str(spec), "CI of test")
    assert text.startswith("# doorbell-strobe datasheet\n\nGenerated by `doc/datasheet.py` from CI of test; "
                           "regenerate with `python3 doc/datasheet.py build/signoff/mdll/spec \"CI of test\"`")
    assert "| tt, N = 8 (loop/tt_nmul_8) | 1 |" in text
    assert "line extracted; bias_beta as schematics" in " ".join(text.split())
    assert "Bench flow: no run" in text
    assert "Bench logic: no run" in text
    assert "| 5.528 | loop/tt_nmul_8 |" in text
    assert "| total | no figure | needs both parts |" in text
    tap_rows = [x for x in text.splitlines() if x.startswith("| ss, N = 8 (line_codes/ss)")]
    assert tap_rows and "no figure (note" in tap_rows[0]
    assert "| 0 | 2359.1 / 2100.0 |" in text
    assert "| tt, N = 8 (line_codes/tt) | 30 / 252 | 56.042 |" in text
    assert "0.300 ps rms" in " ".join(text.split())
    assert "| ss, N = 8 (loop/ss_nmul_8) | no figure" in text
    # power by block: the line's own figure, and no figure (never a zero) for a block the run did not print
    power = [x for x in text.splitlines() if x.startswith("| tt, N = 8 (loop/tt_nmul_8) | 5.528 |")]
    assert power and power[0].split(" | ")[2:4] == ["2.104", "no figure (note 1)"]


def test_equal_figures_of_one_cell_both_shown():
    runs = {("tt", None): ds.Run("line_codes", "tt", {"n8_band": 7.0, "n8_code": 7.0, "cpu_min": 1.0}, {}, None, {})}
    lines = ds.point_table(runs, [("band / A", ("n{n}_band", "n{n}_code"), "{:.0f}")], [("tt", 8)], ds.Notes(),
                           prefixed=True)
    assert lines[-1] == "| tt, N = 8 (line_codes/tt) | 7 / 7 |"


def test_footprint_flattens_and_multiplies():
    text = """.subckt inv A Y VDD VSS KF=2
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m={KF} mult={KF}
.ends
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv KF=3
X2 M Y VDD VSS inv
XR A Y VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=9
.ends
"""
    cells = ds.subckts(text)
    assert ds.footprint(cells, "inv") == pytest.approx(2 * 1 * (0.5 + 2 * ds.MOS_END_UM))
    expect = 5 * 1 * (0.5 + 2 * ds.MOS_END_UM) + (0.35 + ds.BODY_MARGIN_UM) * (9 + ds.BODY_MARGIN_UM)
    assert ds.footprint(cells, "pair") == pytest.approx(expect)


def test_line_area_from_the_line_report(tmp_path):
    spec = tmp_path / "signoff" / "mdll" / "spec"
    spec.mkdir(parents=True)
    assert ds.line_area(str(spec)) is None
    report = tmp_path / "signoff" / "line" / "report.json"
    report.parent.mkdir()
    report.write_text(json.dumps({"figures": {"line.area_um2": 9789.2, "line.wiring_fF": 1506}}))
    area, path = ds.line_area(str(spec))
    assert area == pytest.approx(9789.2) and path.endswith("report.json")
    assert ds.find_figure([{"name": "line.area_um2", "value": 12.0}], "line.area_um2") == 12.0
    assert ds.find_figure({"checks": [{"figure": "x", "value": 1}]}, "line.area_um2") is None


def test_phase_noise_conversion():
    plots = importlib.import_module("doc.plots")
    # 1 ps2/Hz of timing at 800 MHz: (2 pi 0.8e9 1e-12)^2 / 2, about -54 dBc/Hz
    assert plots.ssb_dbc(1e-24, 800e6) == pytest.approx(10 * math.log10((2 * math.pi * 0.8e9 * 1e-12) ** 2 / 2))
    assert plots.ssb_dbc(4e-24, 800e6) - plots.ssb_dbc(1e-24, 800e6) == pytest.approx(6.02, abs=0.01)


def lock_point_folder(spec, wave, wrdata, printed):
    period, ramp, vdd = 1250e-12, 30e-12, 1.8
    t = np.arange(0, 20 * period, 2e-12)
    columns = {}
    for k in range(4):
        columns[f"v(xline.s{k + 1})"] = wave(t, period, 0.5, 100e-12 + k * period / 8, ramp, vdd)
    rise_err = {"P90": 2e-12}
    fall_err = {"P225": -1.5e-12}
    for k, tap in enumerate(ds.TAPS):
        delay = 100e-12 + k * period / 8 + rise_err.get(tap, 0.0)
        duty = 0.5 + (fall_err.get(tap, 0.0) - rise_err.get(tap, 0.0)) / period
        columns[f"v({tap.lower()})"] = wave(t, period, duty, delay, ramp, vdd)
    folder = spec / "line_codes" / "tt"
    folder.mkdir(parents=True)
    wrdata(folder / "b30_n8.txt", t, columns)
    (folder / "command.log").write_text(f"n8_lock_point_found = 1\nn8_band = 30\nn8_tap_phase_err_ps = {printed}\n"
                                        "n6_lock_point_found = 0\ncpu_min = 30\n")
    return ds.read_bench(str(spec), "line_codes")[("tt", None)]


def test_tap_spacing_from_the_lock_point(tmp_path, wave, wrdata):
    run = lock_point_folder(tmp_path, wave, wrdata, "2.000")
    taps = ds.tap_spacing(str(tmp_path), run, 8, 1.8)
    assert taps["P90"] == pytest.approx((2.0, 0.0), abs=0.05)
    assert taps["P225"] == pytest.approx((0.0, -1.5), abs=0.05)
    assert taps["P45"] == pytest.approx((0.0, 0.0), abs=0.05)
    assert "no band holds 1666.7 ps" in ds.tap_spacing(str(tmp_path), run, 6, 1.8)


def test_tap_spacing_refused_where_it_disagrees_with_the_bench(tmp_path, wave, wrdata):
    run = lock_point_folder(tmp_path, wave, wrdata, "5.000")
    reason = ds.tap_spacing(str(tmp_path), run, 8, 1.8)
    assert isinstance(reason, str) and "not shown" in reason
    (tmp_path / "line_codes" / "tt" / "b30_n8.txt").unlink()
    assert ds.tap_spacing(str(tmp_path), run, 8, 1.8) == "the run kept no b30_n8.txt"


def test_plots_from_a_fabricated_run(tmp_path, wrdata):
    plots = importlib.import_module("doc.plots")
    spec = tmp_path / "spec"
    bands = [f"band{b:02d}_t0_ps = {2400 - 30 * b}\nband{b:02d}_t504_ps = {2200 - 30 * b}" for b in range(32)]
    write_run(spec, "line_codes", "tt", bands + ["cpu_min = 30"])
    write_run(spec, "line_codes", "ss", ["bench error: a sum check missed"])
    path, caption = plots.tuning(str(spec), "CI of test", str(tmp_path))
    assert path.endswith("tuning.png") and "runs tt of CI of test" in caption
    assert plots.lock(str(spec), "CI of test", str(tmp_path))[0] is None
    assert plots.phase_noise(str(spec), "CI of test", str(tmp_path)) == (None, "no run of bench model in this folder")
    write_run(spec, "model", "tt_nmul_6", ["rj_ps = 6.5", "cpu_min = 6.5"])
    assert plots.phase_noise(str(spec), "CI of test", str(tmp_path))[0] is None
    f = np.logspace(4, 7.7, 5)
    (spec / "model" / "tt_nmul_6" / "jitter_psd.csv").write_text(
        "f_hz,total,own_flicker,own_white,own,bias_flicker,bias_white,bias\n" +
        "".join(f"{x:.5e},2e-32,1e-32,0,1e-32,1e-32,0,1e-32\n" for x in f))
    path, caption = plots.phase_noise(str(spec), "CI of test", str(tmp_path))
    assert path.endswith("phase_noise.png") and "tt_nmul_6" in caption


def test_a_garbled_psd_file_fails(tmp_path):
    plots = importlib.import_module("doc.plots")
    path = tmp_path / "jitter_psd.csv"
    path.write_text("f_hz,own\n1e4,1e-32\n")
    with pytest.raises(ValueError):
        plots.read_psd(str(path))


def test_the_model_bench_spectra_integrate_to_its_jitter(tmp_path):
    from benches import model as mb
    from model import jitter as mj
    f = np.logspace(3, 9, 61)
    flicker = 1e-8 / f
    white = np.full_like(f, 2e-16)
    rates = {("own", "flicker"): flicker, ("own", "white"): white, ("own", "all"): flicker + white,
             ("bias", "flicker"): np.zeros_like(f), ("bias", "white"): white, ("bias", "all"): white}
    total = flicker + 2 * white
    mb.write_spectra(str(tmp_path), f, total, rates, 0.8e6)
    psd = np.loadtxt(tmp_path / "jitter_psd.csv", delimiter=",", skiprows=1)
    head = (tmp_path / "jitter_psd.csv").read_text().splitlines()[0].split(",")
    assert head == ["f_hz", "total", "own_flicker", "own_white", "own", "bias_flicker", "bias_white", "bias"]
    rj = mj.integrate_rj(f, total, 0.8e6, 100e6, ref_rj=0.0)
    assert np.sqrt(np.trapezoid(psd[:, 1], psd[:, 0])) == pytest.approx(rj, rel=0.02)
    assert not psd[:, head.index("bias_flicker")].any()
    assert psd[:, head.index("own")] == pytest.approx(psd[:, 2] + psd[:, 3], rel=1e-3)


def test_a_plot_that_fails_is_written_as_no_plot(tmp_path, capsys):
    importlib.import_module("doc.plots")
    spec = tmp_path / "spec"
    write_run(spec, "loop", "tt_nmul_8", ["spe_ps = 23.044", "cpu_min = 30"])
    (spec / "loop" / "tt_nmul_8" / "loop.txt").write_text(" time v(p0)\n 0 0\n")
    plots = ds.make_plots(str(spec), "CI of test", str(tmp_path))
    assert plots["lock"][0] is None and "the plot failed" in plots["lock"][1]
    assert "no lock plot" in capsys.readouterr().err
