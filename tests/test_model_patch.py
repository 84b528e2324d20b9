import shutil
import subprocess

import pytest

from benches import model as mb
from model import fit
from model import run as mr

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "model"
NMUL = 8
TOLERANCE_PS = 1.0


def figures(name):
    out = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = (w.strip() for w in line.split("="))
            out[key] = float(value)
    return out


def recorded_model(corner):
    """The fit, its calibration, the blocks and the injection excess at the corner, N = 8."""
    f = figures(f"fit_{corner}_n8.txt")
    edges = fit.EDGES
    line = fit.LineModel({e: f[f"fit_d_{e}_ps"] * 1e-12 for e in edges}, {e: f[f"fit_k_{e}_ps"] * 1e-12 for e in edges},
                         {e: f[f"fit_g_{e}"] for e in edges}, f["fit_c0"],
                         {e: f[f"fit_s1_{e}_ps"] * 1e-12 for e in edges},
                         {e: f[f"fit_q1_{e}_ps"] * 1e-12 for e in edges}, p=f["fit_p"], p31=f["fit_p31"])
    line.t_cal = f["fit_t_cal_ps"] * 1e-12
    blocks = dict(mb.BLOCK_DEFAULTS)
    blocks.update({k[len("block_"):].upper(): v for k, v in f.items() if k.startswith("block_")})
    # recorded as the single excess, which the model took on the first free cycle
    blocks.update(mb.lump_params(f["inj_excess_ps"], f.get("inj_excess_slope_ps_lsb", 0.0), f["inj_a"], NMUL))
    return line, blocks, f


def model_lock(tmp_path, corner, patch=None):
    """The model's lock code from the transistor loop's start, its line model patched on a copy."""
    line, blocks, _ = recorded_model(corner)
    source = tmp_path / "line_model.sv"
    shutil.copyfile(ROOT / "model" / "line_model.sv", source)
    if patch:
        subprocess.run(["patch", "-s", str(source), str(CASES / patch)], check=True)
        assert source.read_text() != (ROOT / "model" / "line_model.sv").read_text()
    params = mb.sv_params(line, blocks)
    params.update({"RJ_PS": 0.0, "LINE_SEED": 11})
    image = mr.build(str(tmp_path), params, models={"line_model": str(source)})
    loop = figures(f"loop_{corner}_n8.txt")
    start = {"band": int(loop["start_band"]), "a": int(loop["start_a"]), "frac": int(loop["start_frac"])}
    rep = mr.run(image, str(tmp_path), "lock", lock_limit_us=mb.LOCK_LIMIT_US, **mb.lock_args(NMUL, start))
    return mb.lock_summary(rep, NMUL, "lock"), line, loop


def period_error_ps(lock, line, loop):
    """The fitted line's period at the model's lock code less that at the transistors' (ps)."""
    return (line.period_at(lock["band"], lock["a"]) - line.period_at(int(loop["start_band"]), loop["a_mean"])) * 1e12


@pytest.fixture(scope="module", params=["tt", "ss"])
def unpatched(request, tmp_path_factory):
    return request.param, model_lock(tmp_path_factory.mktemp("unpatched"), request.param)


def test_the_model_locks_within_1_ps_of_the_transistors(unpatched):
    _, (lock, line, loop) = unpatched
    assert lock["band"] == int(loop["start_band"])
    assert abs(period_error_ps(lock, line, loop)) < TOLERANCE_PS


def test_a_fine_exponent_one_grid_step_low_fails(tmp_path, unpatched):
    corner, _ = unpatched
    lock, line, loop = model_lock(tmp_path, corner, "fine_exponent_low.patch")
    assert abs(period_error_ps(lock, line, loop)) > TOLERANCE_PS


def test_without_the_injection_excess_the_lock_moves_by_its_share(tmp_path, unpatched):
    corner, reference = unpatched
    lock, line, loop = model_lock(tmp_path, corner, "no_injection_excess.patch")
    _, _, f = recorded_model(corner)
    shift = period_error_ps(lock, line, loop) - period_error_ps(*reference)
    at_lock = f["inj_excess_ps"] + f.get("inj_excess_slope_ps_lsb", 0.0) * (reference[0]["a"] - f["inj_a"])
    assert shift == pytest.approx(at_lock / NMUL, abs=0.15)
    # at tt the excess is 3.4 ps, 0.43 ps of period, too little to leave the 1 ps band on its own
    if abs(f["inj_excess_ps"]) / NMUL > 2 * TOLERANCE_PS:
        assert abs(period_error_ps(lock, line, loop)) > TOLERANCE_PS
