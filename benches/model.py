"""model: the loop's blocks measured at the corner, the model fitted to them and run with the logic.

Prints the fitted line (fit_*), the lock point, the injection excess (inj_excess_ps) and its parts by cycle after
the injected edge (inj_cycle0_excess_ps ..., cycle 0 the replaced one), rj_ps (jitter estimate, model/jitter.py)
with its parts by source (rj_*_ps), lock_us, bw_mhz, the model's lock from where the count search leaves the loop
(model_lock_band, model_lock_a) with its static phase error and replaced cycle there (model_spe_ps,
model_replaced_pp_ps, as the loop bench's spe_ps and dj_pp_ps; model_lump_* the same with the single excess on the
first free cycle), settle_ns, mode_glitches and mode_relock_failures where the model run makes them. A run at one N
leaves jitter_psd.csv in its folder, the timing PSD by source for the datasheet's phase noise plot.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import loop as lb  # noqa: E402
from benches import ring_runs as lc  # noqa: E402
from model import fit  # noqa: E402
from model import jitter as mj  # noqa: E402
from model import run as mr  # noqa: E402
from model import settle as ms  # noqa: E402
import mdll_meas as mm  # noqa: E402

REF_PERIOD = 10e-9
TARGETS = {8: 1250e-12, 6: REF_PERIOD / 6}
# low codes at each band: the fine current bends over the code, most in the high bands at fs
GRID = [(b, a) for b in (0, 16, 31) for a in (0, 64, 252, 504)]
TAPS4 = ["v(p0)", "v(p45)", "v(p90)", "v(p135)"]
RESET_PS = 20000.0          # the model's rstn rises here
LOCK_LIMIT_US = 40.0
# from 25 kHz: at fs, N = 8 the search locks where the line moves 0.03 ps an LSB, below 0.1 MHz
BW_FREQS_HZ = [0.025e6, 0.05e6, 0.1e6, 0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6, 6.4e6]
# run only where 25 kHz is suppressed by less than 3 dB (fs, N = 8 in the CI of 02c8293: -2.09 dB)
BW_LOW_HZ = [12.5e3, 6.25e3]
BW_PERIODS = 5              # disturbance periods a frequency, the first one dropped
BW_MIN_US = 4.0
STEP_PS = 50.0
STEP_RUN_US = 4.0
LOCK_HOLD = 32              # REF cycles after the lock flag's rise that give the model's lock code
# block parameters not yet taken from a measurement at the corner keep the block models' defaults
BLOCK_DEFAULTS = {"REFBUF_PS": 60.0, "TAP_PS": 60.0, "DIV_TCQ_PS": 270.0, "SEL_OPEN_PS": 180.0,
                  "SEL_CLOSE_PS": 120.0, "PD_OFFSET_PS": 0.0, "PD_APERTURE_PS": 1.0, "DQS_TR_PS": 250.0,
                  "DQS_TF_PS": 250.0, "DUTY_TAU_PS": 6500.0, "DUTY_OFFSET": 0.0}


# LINE: free-running ring, as line_codes runs it
def line_header(e, title, band=0, a=0):
    vdd = e["vdd"]
    L = [f"* model: {title}"] + dg.includes(e, parents=("line",))
    L += [f"VDD VDD 0 {vdd}", "VREF REF 0 0", "VSEL SEL 0 0", f"VEN EN 0 {vdd}", "Xref REF REFB VDD 0 ref_buf"]
    L += [f"VB{j} B{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    L += dg.code_sources(fit.spread(a), vdd)
    L += dg.bias_and_line([f"B{j}" for j in range(5)], "EN", "REFB", "SEL", dg.CODE_NODES, dg.TAPS)
    L += [f"CT{t} {t} 0 {lc.TAP_LOAD}" for t in dg.TAPS]
    L.append("Xpd INA INB EARLY VDD 0 bbpd_sa")
    L.append(".ic v(xline.s1)=0 v(xline.s2)=0 v(xline.s3)=0 v(xline.s4)=0")
    return L


def line_runs(e, runs, name, step_ps=20, tstop_ns=lc.TSTOP_NS):
    """One ngspice session: each (band, a) of runs, P0..P135 written to NAME_bBB_aA.txt. The first run lasts
    tstop_ns, each after a band's A = 0 run settling and 11 of its periods (the runs go from slow to fast)."""
    vdd = e["vdd"]
    L = line_header(e, "line at bands and codes")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"set tnext = {tstop_ns:.3f}n"]
    files = []
    for band, a in runs:
        L += [f"alter VB{j} dc = {vdd * ((band >> j) & 1):g}" for j in range(5)]
        L += lc.set_codes(a, vdd)
        f = f"{name}_b{band:02d}_a{a}"
        L += [f"tran {step_ps}p $tnext 0 {step_ps}p", f"wrdata {f}.txt " + " ".join(TAPS4)]
        if a == 0:
            L += lc.next_stop(vdd)
        L.append("destroy all")
        files.append(f)
    L += ["quit", ".endc", ".end"]
    dg.run_ngspice("\n".join(L) + "\n", e["SIGNOFF_DIR"], name)
    out = []
    for (band, a), f in zip(runs, files):
        d = lc.stage_delays(os.path.join(e["SIGNOFF_DIR"], f + ".txt"), vdd)
        delays = {}
        for k in range(4):
            delays[(k + 1, "R")] = d["rise"][k]
            delays[(k + 1, "F")] = d["fall"][k]
        out.append({"band": band, "a": a, "delays": delays, "period": d["period"]})
    return out


def fitted_line(e, nmuls):
    """The line fitted on the grid and its lock point for each N. The period at the first N's lock point is
    measured with fine steps (the grid's 20 ps steps lengthen it by about 1%) and the fit is calibrated to it."""
    points = line_runs(e, GRID, "grid")
    model = fit.fit_line(points)
    worst = max(abs(p["period"] - model.period(p["band"], p["a"])) for p in points)
    lock = {n: lock_point(model, n) for n in nmuls}
    band, a = lock[nmuls[0]]
    tstop = lc.SETTLE_NS + (lc.STOP_PERIODS + 1) * model.period(band, int(round(a))) * 1e9
    check = line_runs(e, [(band, int(round(a)))], "lockpt", step_ps=5, tstop_ns=tstop)[0]
    model.calibrate(band, int(round(a)), check["period"])
    lock = {n: lock_point(model, n) for n in nmuls}
    return model, lock, worst, check


def lock_point(model, n, target=None):
    best = model.choose_band(TARGETS[n] if target is None else target)
    if best is None:
        raise dg.BenchError(f"the fitted line holds no band for N = {n}")
    return best


# LINE ALONE AND INJECTED
FINE_STEP_PS = 5          # the line-alone runs near the lock code (the grid's 20 ps steps lengthen the period)
GAIN_HALF = 16            # the line's gain is read over A +- this
INJ_CYCLES = 2            # REF cycles read on the injected deck, after the release and two windows
# On 20 ps steps the ring's cycles ran about 2 ps long against the loop bench's run at the same code (tt, A = 229),
# on 5 ps steps within 0.3 ps of them.
INJ_STEP_PS = 5
SEARCH_TRIES = 3
# the cycles' excesses summed against the single excess, beside the spread of INB - INA over the REF cycles read:
# while the deck still settles the replaced cycle's measured part moves with INB - INA from one REF cycle to the
# next (tt, N = 8: 0.24 ps apart with a spread of 0.38)
CYCLE_SUM_TOL_PS = 0.5
EXCESS_SPAN = 8            # LSB between the excess's code and the model's lock code that asks for a second reading


def alone_periods(ctx, band, codes, name):
    """The line alone at band and each A of codes on fine steps, one ngspice session: {A: period (s)}; with band
    None, codes are (band, A) pairs and so are the keys."""
    pairs = sorted(set(codes)) if band is None else [(band, a) for a in sorted(set(codes))]
    slow = max(ctx.line.period(b, a) for b, a in pairs)
    tstop = lc.SETTLE_NS + (lc.STOP_PERIODS + 1) * slow * 1.05e9
    runs = line_runs(ctx.e, pairs, name, step_ps=FINE_STEP_PS, tstop_ns=tstop)
    return {((r["band"], r["a"]) if band is None else r["a"]): r["period"] for r in runs}


def injected_phase(ctx, nmul, band, a, name):
    """INB - INA at the detector (s), the mean over INJ_CYCLES REF cycles, their spread, and P0's cycles by
    cycle after the injected edge, one row a REF cycle (cycle_lengths, s): mdll_core with its codes held at
    (band, a) and no logic. The ring starts from its stage nodes with its edge where REFB's falls,
    and the divider and the select window are released just after REF's first rising edge, as the logic
    releases them on one; the first window's edge (the ring's free-running phase) is not read."""
    e = ctx.e
    vdd, wd = e["vdd"], e["SIGNOFF_DIR"]
    core = os.path.join(dg.ROOT, "build", "netlist", "mdll_core.spice")
    if not os.path.isfile(core):
        raise dg.BenchError(f"{core} is missing: run 'make netlist' first")
    t_ref = REF_PERIOD * 1e9 - ctx.blocks["REFBUF_PS"] * 1e-3
    t_rel = t_ref + 0.04
    # the first window comes a REF cycle after the release, and the second cycle's phase is still off by 3 ps
    t_read = t_rel + 3 * REF_PERIOD * 1e9 - 1.0
    t_stop = t_read + INJ_CYCLES * REF_PERIOD * 1e9 + 1.0
    L = [f"* model: mdll_core injected, codes held at band {band}, A = {a}"] + dg.includes(e, parents=("line",))
    L += [f".include {core}", f"VDD VDD 0 {vdd}", f"VREF REF 0 PULSE(0 {vdd} {t_ref:.4f}n 50p 50p 4.95n 10n)",
          f"VNSEL NSEL 0 {vdd if nmul == 8 else 0:g}", f"VBIAS BIAS_EN 0 {vdd}"]
    L += [f"VB{j} BAND{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    L += dg.code_sources(fit.spread(a), vdd)
    L += [f"V{n} {n} 0 PWL(0 0 {t_rel:.4f}n 0 {t_rel + 0.02:.4f}n {vdd})" for n in ("DIV_RSTB", "SEL_EN")]
    L.append("Xcore REF NSEL DIV_RSTB SEL_EN BIAS_EN " + " ".join(f"BAND{j}" for j in range(5)) + " " +
             " ".join(dg.CODE_NODES) + " EARLY DUTY_HI DJ0 DJ1 DJ2 DJ3 DIVQ INJ DQS DQSB " + " ".join(dg.TAPS) +
             " VDD 0 mdll_core")
    L.append(".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0")
    kept = "v(ref) v(xcore.ina) v(xcore.inb) v(xcore.sel) v(p0)"
    # 1 Tohm from every node to ground: at tt, N = 6 (band 2, A = 251) the transient failed at its first time
    # point without it ('Design failures'); it draws 2 pA at most
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option rshunt=1e12",
          f"save {kept}", f"tran {INJ_STEP_PS}p {t_stop:.4f}n 0 {INJ_STEP_PS}p", f"wrdata {name}.txt {kept}", "quit", ".endc", ".end"]
    dg.run_ngspice("\n".join(L) + "\n", wd, name)
    tab = mm.read_wrdata(os.path.join(wd, f"{name}.txt"))
    t = tab["time"]
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t_read * 1e-9)[:INJ_CYCLES]
    ina = mm.crossings(t, tab["v(xcore.ina)"], vdd, "rise")
    inb = mm.crossings(t, tab["v(xcore.inb)"], vdd, "rise")
    half = REF_PERIOD / nmul / 2
    phases, injected = [], []
    for r in refs:
        after = ina[(ina > r) & (ina < r + half)]
        if after.size != 1:
            raise dg.BenchError(f"injected deck: {after.size} INA rises within half a period of REF's at "
                                f"{r * 1e9:.2f} ns")
        near = inb[np.abs(inb - after[0]) < half]
        if near.size != 1:
            raise dg.BenchError(f"injected deck: {near.size} INB rises near INA's at {after[0] * 1e9:.2f} ns")
        if tab["v(xcore.sel)"][np.searchsorted(t, after[0])] < vdd / 2:
            raise dg.BenchError(f"injected deck: the select window closed at INA's rise at {after[0] * 1e9:.2f} ns")
        phases.append(near[0] - after[0])
        injected.append(after[0])
    if len(phases) < INJ_CYCLES:
        raise dg.BenchError(f"injected deck: {len(phases)} REF cycles read, {INJ_CYCLES} run")
    cycles = cycle_lengths(mm.crossings(t, tab["v(p0)"], vdd, "rise"), np.array(injected), np.array(phases),
                           nmul, half)
    return float(np.mean(phases)), float(np.ptp(phases)), cycles


def cycle_lengths(p0, ina, phases, nmul, half):
    """P0's cycles round each injected edge, one row an INA rise of ina: column 0 the replaced cycle, from the
    P0 rise before the injected one to where the free ring's would have come (the injected P0 rise plus that
    cycle's INB - INA of phases), columns 1 .. N-1 the cycles after the injected P0 rise (the first P0 rise
    within half a period after INA's)."""
    rows = []
    for a, ph in zip(ina, phases):
        i = int(np.searchsorted(p0, a))
        if i == p0.size or p0[i] - a > half:
            raise dg.BenchError(f"injected deck: no P0 rise within half a period after INA's at {a * 1e9:.3f} ns")
        if i < 1 or i + nmul > p0.size:
            raise dg.BenchError(f"injected deck: the P0 rises round INA's at {a * 1e9:.3f} ns do not hold "
                                f"{nmul} cycles")
        c = np.diff(p0[i - 1:i + nmul])
        c[0] += ph
        rows.append(c)
    return np.array(rows)


def cycle_excess(cycles, alone, excess, tol):
    """Each cycle's excess (s): the mean over the REF cycles (rows) of cycle_lengths less the line-alone period.
    Their sum must come within tol (s) of the single excess (s), else BenchError."""
    x = np.asarray(cycles).mean(axis=0) - alone
    if abs(x.sum() - excess) > tol:
        raise dg.BenchError(f"injected deck: the cycles' excesses sum to {x.sum() * 1e12:.3f} ps, the single "
                            f"excess is {excess * 1e12:.3f} ps (tolerance {tol * 1e12:.2f} ps)")
    return x


def cycle_params(excess, slopes, a0, nmul):
    """The line model's injection parameters (ps, ps a unit of A) from each cycle's excess and slope (k = 0
    the replaced cycle), held at code a0."""
    if not 1 < nmul <= 8 or len(excess) != nmul or len(slopes) != nmul:
        raise ValueError(f"{len(excess)} excesses and {len(slopes)} slopes for N = {nmul}")
    p = {"INJ_N": int(nmul), "INJ_EXCESS_A": float(a0)}
    for k in range(8):
        p[f"INJ_EXCESS_K{k}"] = float(excess[k]) if k < nmul else 0.0
        p[f"INJ_SLOPE_K{k}"] = float(slopes[k]) if k < nmul else 0.0
    return p


def lump_params(excess, slope, a0, nmul):
    """The single excess as the model took it before review R34: all on the first free cycle."""
    e, g = [0.0] * nmul, [0.0] * nmul
    e[1], g[1] = excess, slope
    return cycle_params(e, g, a0, nmul)


def cycle_figures(rises, refs, t0, t1):
    """The static phase error and the replaced cycle's peak to peak over [t0, t1] from P0's rising edges and
    REF's, as the loop bench reads them: (mean period of the replaced cycles less the mean of the others, in
    magnitude; largest less smallest period), in the times' unit."""
    rises = rises[(rises >= t0) & (rises <= t1)]
    refs = refs[(refs >= t0) & (refs <= t1)]
    periods = np.diff(rises)
    if periods.size < 2:
        raise dg.BenchError("fewer than two P0 cycles in the window")
    replaced = lb.replaced_cycles(rises[1:], refs, periods.mean())
    if not replaced.any() or replaced.all():
        raise dg.BenchError(f"{int(replaced.sum())} of {periods.size} P0 cycles in the window replaced")
    return abs(periods[replaced].mean() - periods[~replaced].mean()), float(np.ptp(periods))


def search_band(ctx, nmul):
    """The band the logic's own search keeps round the fitted model (the model's lock run from the preset codes,
    the search counting the free ring, which the injection excess does not touch), and the fit calibrated in it:
    the line alone at the fit's code there (5 ps steps). Returns the band; ctx.calibrated[nmul] holds (band, A,
    period).

    The count resolves 0.4% at N = 8, so two bands can lie about equally near, and a calibration a few ps off in
    the other band can move the choice. The search runs again after each calibration, up to SEARCH_TRIES times,
    until it keeps the band it was calibrated in. When it goes back to a band already calibrated instead, the band
    whose code for the REF period over N lies nearest mid code (the search's own rule) is kept, its code taken from
    the line's period at the calibrated code and the fit's gain."""
    if nmul in ctx.search:
        return ctx.search[nmul]
    ctx.measure(nmul)
    target = TARGETS[nmul]
    bands, cals, current = [], {}, None
    for k in range(SEARCH_TRIES):
        name = f"search{k}_n{nmul}"
        rep = ctx.run(name, scen="lock", nsel=int(nmul == 8))
        if locked_at(rep) is None:
            raise dg.BenchError(f"the model's search run did not lock at N = {nmul} (model/{name}.log)")
        band = int(rep.cycles[-1, 1])
        bands.append(band)
        if band == current or band in cals:
            break
        a = ctx.line.lock_code(band, target)
        if a is None:
            raise dg.BenchError(f"the fit holds no code for N = {nmul} in band {band}, which the model's search "
                                "keeps")
        code = int(round(a))
        cals[band] = (code, alone_periods(ctx, band, [code], f"cal{k}_n{nmul}")[code])
        ctx.line.calibrate(band, code, cals[band][1])
        current = band
    if bands[-1] != current:
        def from_mid(b):
            code, period = cals[b]
            return abs(code + (period - target) / ctx.line.gain(b, code) - fit.A_MID)

        current = min(cals, key=from_mid)
        ctx.line.calibrate(current, *cals[current])
        print(f"note: the model's search went through bands {bands} as the fit was calibrated in each; band "
              f"{current} lies nearest mid code and is kept", file=sys.stderr)
    ctx.calibrated[nmul] = (current, *cals[current])
    ctx.search[nmul] = current
    ctx.search_bands[nmul] = bands
    return current


def line_code(ctx, nmul):
    """The code at which the line alone runs at the REF period over N in the band of the model's search (5 ps
    steps): from the search's shift at the fit's code, one step on the fit's gain, one secant step on the line's
    periods, then a step on the line's gain over A +- 16. The line alone runs once more at the nearest integer code
    and the fit is shifted there, so that the fit's own lock point (without injection) is that code. Returns a
    dict of the figures."""
    if nmul in ctx.start_code:
        return ctx.start_code[nmul]
    target = TARGETS[nmul]
    band = search_band(ctx, nmul)
    _, a0, p0 = ctx.calibrated[nmul]
    a1 = int(np.clip(round(a0 + (p0 - target) / ctx.line.gain(band, a0)), 0, fit.A_MAX))
    points = {a0: p0}
    if a1 != a0:
        points.update(alone_periods(ctx, band, [a1], f"start1_n{nmul}"))
        a2 = int(np.clip(round(a1 + (points[a1] - target) * (a1 - a0) / (p0 - points[a1])), 0, fit.A_MAX))
    else:
        a2 = a1
    lo, hi = max(0, a2 - GAIN_HALF), min(fit.A_MAX, a2 + GAIN_HALF)
    points.update(alone_periods(ctx, band, [lo, hi], f"start2_n{nmul}"))
    line_gain = (points[lo] - points[hi]) / (hi - lo)
    if line_gain <= 0:
        raise dg.BenchError(f"the line's period does not fall with A at band {band}, A = {lo} to {hi}")
    # the bend over 2 x 16 LSB moves the mid point by a few hundredths of a ps
    p2 = points[lo] + (points[hi] - points[lo]) * (a2 - lo) / (hi - lo)
    a_line = a2 + (p2 - target) / line_gain
    if not 0 <= a_line <= fit.A_MAX:
        raise dg.BenchError(f"band {band} holds no code for the line alone at {target * 1e12:.2f} ps "
                            f"(A = {a_line:.1f})")
    fit_gain = (ctx.line.period(band, lo) - ctx.line.period(band, hi)) / (hi - lo)
    # the fit's gain misses the line's by up to a factor of 1.9 in the low bands at fs, so a shift at the fit's
    # first code would leave the model's lock tens of LSB from the line's
    a3 = int(round(a_line))
    if a3 not in points:
        points.update(alone_periods(ctx, band, [a3], f"start3_n{nmul}"))
    ctx.line.calibrate(band, a3, points[a3])
    ctx.calibrated[nmul] = (band, a3, points[a3])
    ctx.start_code[nmul] = {"a0": a0, "a1": a1, "a2": a2, "a_line": a_line, "a3": a3,
                            "a3_period_ps": points[a3] * 1e12, "line_gain_ps_lsb": line_gain * 1e12,
                            "fit_gain_ps_lsb": fit_gain * 1e12}
    return ctx.start_code[nmul]


def excess_ps(ctx, nmul):
    """The injection excess (ps): what a REF cycle with injection gathers beyond N cycles of the free ring at the
    same code, measured where the fit was shifted last (line_code: the fit's and the line's lock point without
    injection). INB - INA on the injected deck there, plus the REF period, less N periods of the line alone at the
    same code (both on 5 ps steps). Where that excess puts the model's own lock code EXCESS_SPAN or more LSB
    away, the excess is read there too and taken as a straight line in A between the two codes. The figures go
    to the blocks' parameters, which the model's build takes."""
    if nmul in ctx.excess:
        return ctx.excess[nmul]["excess_ps"]
    line_code(ctx, nmul)
    band, a0, alone = ctx.calibrated[nmul]

    def read(a, p, name):
        phase, spread, cycles = injected_phase(ctx, nmul, band, a, name)
        value = phase + REF_PERIOD - nmul * p
        tol = CYCLE_SUM_TOL_PS * 1e-12 + spread
        return value * 1e12, phase * 1e12, spread * 1e12, cycle_excess(cycles, p, value, tol) * 1e12

    value, phase, spread, by_cycle = read(a0, alone, f"inject_n{nmul}")
    out = {"band": band, "a": a0, "phase_ps": phase, "phase_spread_ps": spread, "alone_period_ps": alone * 1e12,
           "excess_ps": value, "slope_ps_lsb": 0.0, "cycles_ps": by_cycle, "cycle_slopes": np.zeros(nmul)}
    # at ss, N = 8 the excess rose from 99.8 to 107.7 ps between A = 179 and 218 of band 30, 1 ps of period
    a_model = ctx.line.lock_code(band, TARGETS[nmul] - value * 1e-12 / nmul)
    if a_model is not None and abs(round(a_model) - a0) >= EXCESS_SPAN:
        a1 = int(round(a_model))
        p1 = alone_periods(ctx, band, [a1], f"excess1_n{nmul}")[a1]
        value1, phase1, _, by_cycle1 = read(a1, p1, f"inject1_n{nmul}")
        out.update({"a1": a1, "phase1_ps": phase1, "alone_period1_ps": p1 * 1e12, "excess1_ps": value1,
                    "slope_ps_lsb": (value1 - value) / (a1 - a0), "cycles1_ps": by_cycle1,
                    "cycle_slopes": (by_cycle1 - by_cycle) / (a1 - a0)})
    ctx.excess[nmul] = out
    ctx.blocks.update(cycle_params(by_cycle, out["cycle_slopes"], a0, nmul))
    return value


def search_start(ctx, nmul):
    """Where the count search leaves the loop: the band the logic's own search keeps round the fitted model
    (search_band) and the code at which the line alone runs at the REF period over N in that band (line_code).
    Returns dict(band, a, frac, phase_ps=None)."""
    if nmul in ctx.starts:
        return ctx.starts[nmul]
    prepare(ctx, nmul)
    band, a, _ = ctx.calibrated[nmul]
    ctx.starts[nmul] = {"band": band, "a": a, "frac": 0, "phase_ps": None}
    return ctx.starts[nmul]


# BLOCKS
PD_DT_PS = [-3.0, -1.5, -0.75, -0.3, 0.0, 0.3, 0.75, 1.5, 3.0]


def block_header(e, title):
    return [f"* model: {title}"] + dg.includes(e, parents=()) + [f"VDD VDD 0 {e['vdd']}"]


def pd_offset_ps(e):
    """The detector's flip point: the INB - INA delay (ps) below which it votes early, from single edge pairs
    with 40 ps ramps at PD_DT_PS; the model's offset is its negative."""
    vdd, wd = e["vdd"], e["SIGNOFF_DIR"]
    L = block_header(e, "detector offset")
    L += [f"VINA INA 0 PULSE(0 {vdd} 1n 40p 40p 2n 10n)", f"VINB INB 0 PULSE(0 {vdd} 1n 40p 40p 2n 10n)",
          "Xpd INA INB EARLY VDD 0 bbpd_sa", "CE EARLY 0 2f"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, dt in enumerate(PD_DT_PS):
        L += [f"alter @VINB[pulse] = [ 0 {vdd} {1e-9 + dt * 1e-12:.6e} 40p 40p 2n 10n ]",
              "tran 1p 2.5n 0 1p", f"wrdata pd{k}.txt v(early)", "destroy all"]
    L += ["quit", ".endc", ".end"]
    dg.run_ngspice("\n".join(L) + "\n", wd, "pd")
    votes = [mm.read_wrdata(os.path.join(wd, f"pd{k}.txt"))["v(early)"][-1] > vdd / 2
             for k in range(len(PD_DT_PS))]
    if not votes[0] or votes[-1]:
        raise dg.BenchError(f"detector: no flip of EARLY between {PD_DT_PS[0]} and {PD_DT_PS[-1]} ps ({votes})")
    flips = [k for k in range(len(votes) - 1) if votes[k] != votes[k + 1]]
    if len(flips) != 1:
        raise dg.BenchError(f"detector: EARLY flips {len(flips)} times over the sweep ({votes})")
    k = flips[0]
    return (PD_DT_PS[k] + PD_DT_PS[k + 1]) / 2, PD_DT_PS[k + 1] - PD_DT_PS[k]


def fine_transient(L, wd, name, t_stop, vectors):
    """Runs the deck L as a transient on a 2 ps grid to t_stop and returns its table of the named vectors."""
    L = L + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {t_stop:.5e} 0 2p", f"wrdata {name}.txt {vectors}", "quit", ".endc", ".end"]
    dg.run_ngspice("\n".join(L) + "\n", wd, name)
    return mm.read_wrdata(os.path.join(wd, f"{name}.txt"))


def dqs_delays_ps(e, period_s):
    """The tap buffer's output to DQS (0.5 pF), rising and falling edges (ps), at the period in force."""
    vdd, wd = e["vdd"], e["SIGNOFF_DIR"]
    # the tap buffer is the line's, drawn inside it: its schematic drives dqs_buf here
    L = block_header(e, "DQS buffer") + dg.leaf(e, "tap_buf")
    L += [f"VIN IN 0 PULSE(0 {vdd} 0.2n 60p 60p {period_s / 2 - 60e-12:.5e} {period_s:.5e})",
          "Xtap IN P90 P270 VDD 0 tap_buf", "CT P270 0 10f", "Xdqs P90 DQS DQSB VDD 0 dqs_buf",
          "CL DQS 0 0.5p", "CLB DQSB 0 4f"]
    tab = fine_transient(L, wd, "dqs", 0.2e-9 + 10 * period_s, "v(p90) v(dqs)")
    t = tab["time"]
    start = 0.2e-9 + 3 * period_s
    out = []
    for edge in ("rise", "fall"):
        ref = mm.crossings(t, tab["v(p90)"], vdd, edge, start=start, window=5 * period_s)
        out.append(mm.mean_delay(ref, mm.crossings(t, tab["v(dqs)"], vdd, edge, start=start), period_s, 4,
                                 f"DQS {edge}")[0] * 1e12)
    return out


def sel_open_ps(e, period_s):
    """P0's fall to SEL's rise (ps, negative when SEL rises first) with Q and EN high and REF low, FB three
    stages after P0; sel_gen takes P0's complement tap (P0B), here P0's ideal complement."""
    vdd, wd = e["vdd"], e["SIGNOFF_DIR"]
    half = period_s / 2 - 40e-12
    L = block_header(e, "select window")
    L += [f"VP0 P0 0 PULSE(0 {vdd} 0.2n 40p 40p {half:.5e} {period_s:.5e})",
          f"VFB FB 0 PULSE(0 {vdd} {0.2e-9 + 3 * period_s / 8:.5e} 40p 40p {half:.5e} {period_s:.5e})",
          f"BP0B P0B 0 V = {vdd} - v(P0)", f"VQ Q 0 {vdd}", "VREF REF 0 0", f"VEN EN 0 {vdd}",
          "Xsel Q P0B FB REF EN SEL INJ VDD 0 sel_gen",
          "CS SEL 0 15f"]
    tab = fine_transient(L, wd, "sel", 0.2e-9 + 6 * period_s, "v(p0) v(sel)")
    t = tab["time"]
    start = 0.2e-9 + 2 * period_s
    falls = mm.crossings(t, tab["v(p0)"], vdd, "fall", start=start, window=3 * period_s)
    rises = mm.crossings(t, tab["v(sel)"], vdd, "rise", start=start - period_s / 2)
    if falls.size < 2 or rises.size < falls.size:
        raise dg.BenchError("select window: too few P0 falls or SEL rises")
    # signed: the nearest SEL rise to each P0 fall, so a window that opens before P0's fall reads negative
    d = [rises[np.argmin(np.abs(rises - x))] - x for x in falls]
    if max(abs(x) for x in d) > period_s / 2:
        raise dg.BenchError("select window: a P0 fall with no SEL rise within half a period")
    return float(np.mean(d)) * 1e12


def measure_blocks(ctx, nmul):
    """Block parameters measured at the corner; the others keep the block models' defaults (printed)."""
    e = ctx.e
    period = REF_PERIOD / nmul
    flip, res = pd_offset_ps(e)
    tr, tf = dqs_delays_ps(e, period)
    ctx.blocks.update({"PD_OFFSET_PS": -flip, "PD_APERTURE_PS": res, "DQS_TR_PS": tr, "DQS_TF_PS": tf})
    measured = ["PD_OFFSET_PS", "PD_APERTURE_PS", "DQS_TR_PS", "DQS_TF_PS"]
    sel = sel_open_ps(e, period)
    print(f"sel_open_after_p0_fall_ps = {sel:.2f}")
    # the select model opens its window a delay after P0's fall; a window that opens earlier is not its form
    if sel > 0:
        ctx.blocks["SEL_OPEN_PS"] = sel
        measured.append("SEL_OPEN_PS")
    else:
        print("note: SEL rises before P0's fall; the select model keeps its default opening delay", file=sys.stderr)
    return measured


# MODEL RUNS
def sv_params(model, blocks):
    """The line model's parameters from the fit (stage 1's constant part and the calibration go to INB's
    edges, which carry the ring's one extra stage), with the blocks' parameters (the injection excess's among
    them)."""
    p = {"T_NS_R": model.d["R"] * 1e12, "T_NS_F": model.d["F"] * 1e12,
         "K_R": model.k["R"] * 1e12, "K_F": model.k["F"] * 1e12, "FINE": model.g["R"], "FINE_EXP": model.p,
         "FINE_EXP31": model.p31, "C0": model.c0,
         "DELTA_R": (model.s1["R"] + model.t_cal / 2) * 1e12, "DELTA_F": (model.s1["F"] + model.t_cal / 2) * 1e12,
         "Q1_R": model.q1["R"] * 1e12, "Q1_F": model.q1["F"] * 1e12}
    # no excess until it is measured
    p.update(cycle_params([0.0] * 8, [0.0] * 8, 0.0, 8))
    p.update(blocks)
    return p


class Context:
    """What one bench run measured and built: the fitted line, lock points, block parameters, the image."""

    def __init__(self, e, nmuls):
        self.e = e
        self.wd = os.path.join(e["SIGNOFF_DIR"], "model")
        os.makedirs(self.wd, exist_ok=True)
        self.line, self.lock, self.grid_err, self.check = fitted_line(e, nmuls)
        self.blocks = dict(BLOCK_DEFAULTS)
        self.images = {}
        self.jit_ps = 0.0
        self.measured = None
        self.excess = {}
        self.search = {}
        self.search_bands = {}
        self.calibrated = {}
        self.searched = {}
        self.starts = {}
        self.start_code = {}

    def measure(self, nmul):
        """The blocks' parameters at the corner, once."""
        if self.measured is None:
            self.measured = measure_blocks(self, nmul)
        return self.measured

    def run(self, name, rj_ps=0.0, params=None, **args):
        """One model run; rj_ps is the line's random jitter of each edge, params overrides the build's
        parameters. One build for each set of parameters: the calibration and the injection excess change after
        the search run."""
        p = sv_params(self.line, self.blocks)
        p.update({"RJ_PS": rj_ps, "LINE_SEED": 11, **(params or {})})
        key = tuple(sorted(p.items()))
        if key not in self.images:
            sub = os.path.join(self.wd, f"build{len(self.images)}")
            os.makedirs(sub, exist_ok=True)
            self.images[key] = mr.build(sub, p)
        return mr.run(self.images[key], self.wd, name, lock_limit_us=LOCK_LIMIT_US, **args)


def locked_at(rep):
    """Time (ps) of the lock flag's rise in a report, or None."""
    ev = rep.event("lock")
    return float(ev[1]) if ev and ev[0] == "1" else None


def lock_us(ctx, nmul):
    """From the release of reset with the preset codes, through the search and the trim, to the lock flag: the
    time (us) and the report. The band and mean code it locked at go to ctx.searched."""
    rep = ctx.run(f"lock_n{nmul}", scen="lock", nsel=int(nmul == 8))
    t = locked_at(rep)
    if t is None:
        raise dg.BenchError(f"the model did not lock at N = {nmul} within {LOCK_LIMIT_US} us "
                            f"(model/lock_n{nmul}.log)")
    ctx.searched[nmul] = (int(rep.cycles[-1, 1]), float(rep.acc[-32:].mean()))
    return (t - RESET_PS) * 1e-6, rep


def prepare(ctx, nmul):
    """The blocks and the injection excess at this N, measured before the model is built."""
    ctx.measure(nmul)
    excess_ps(ctx, nmul)


def start_args(start):
    """Plusargs that start the model warm from a start point, as the loop bench starts its logic: in the 1 LSB
    gear, no search, the trim held at 0."""
    return {"warm": 1, "warm_band": start["band"], "warm_a": int(start["a"]), "warm_frac": int(start["frac"])}


def lock_args(nmul, start):
    """Plusargs of the model's lock run from start: warm, the trim held at 0, no step, and LOCK_HOLD REF cycles
    after the lock flag's rise."""
    return {"scen": "step", "step_ps": 0.0, "trim_hold": 1, "nsel": int(nmul == 8),
            "t_wait_us": LOCK_HOLD * REF_PERIOD * 1e6, "t_end_us": 0.0, **start_args(start)}


def lock_summary(rep, nmul, name):
    """The lock code of a lock run's report: band, a (the mean of A + frac/16 over the LOCK_HOLD REF cycles after
    the lock flag's rise), a_int and frac (the last cycle's), phase_ps (the mean INB - INA at the detector over
    them) and lock_ns (the flag's rise after the release of reset)."""
    t = locked_at(rep)
    if t is None:
        raise dg.BenchError(f"the model did not lock at N = {nmul} (model/{name}.log)")
    c = rep.cycles[rep.t_ps > t]
    if c.shape[0] < LOCK_HOLD or (c[-LOCK_HOLD:, 4] != 1).any():
        raise dg.BenchError(f"the model's lock flag did not hold for {LOCK_HOLD} REF cycles at N = {nmul}")
    c = c[-LOCK_HOLD:]
    return {"band": int(c[-1, 1]), "a": float((c[:, 2] + c[:, 3] / 16.0).mean()), "a_int": int(c[-1, 2]),
            "frac": int(c[-1, 3]), "phase_ps": float(c[:, 8].mean()), "lock_ns": (t - RESET_PS) * 1e-3}


def model_lock(ctx, nmul, start, params=None, name=None):
    """The model with its injection excess (params overriding the build's), started warm from start with the
    trim held at 0, run until the lock flag rises and LOCK_HOLD REF cycles more: its lock code (lock_summary),
    with spe_ps and replaced_pp_ps over the LOCK_HOLD REF cycles (cycle_figures)."""
    prepare(ctx, nmul)
    name = name or f"model_lock_n{nmul}"
    rep = ctx.run(name, params=params, p0_log=1, **lock_args(nmul, start))
    out = lock_summary(rep, nmul, name)
    t1 = rep.t_ps[-1]
    spe, pp = cycle_figures(rep.p0, rep.t_ps, t1 - LOCK_HOLD * REF_PERIOD * 1e12, t1)
    out.update({"spe_ps": spe, "replaced_pp_ps": pp})
    return out


def settle_run(ctx, nmul, start, step_ps=STEP_PS):
    """The model's settling after a step of step_ps in the detector's reference input, started warm from start,
    the trim held at 0 and no random jitter, by model/settle.py's definition: (settle_ns or None, t_s, acc,
    t_step_s), acc being A + frac/16 once a REF cycle."""
    prepare(ctx, nmul)
    rep = ctx.run(f"step_n{nmul}", scen="step", step_ps=step_ps, trim_hold=1, nsel=int(nmul == 8),
                  t_wait_us=1.0, t_end_us=STEP_RUN_US, **start_args(start))
    ev = rep.event("step")
    if ev is None:
        raise dg.BenchError(f"the model did not lock before the step at N = {nmul} (model/step_n{nmul}.log)")
    t_s, acc, t_step = rep.t_ps * 1e-12, rep.acc, float(ev[0]) * 1e-12
    try:
        settle = ms.settle_time(t_s, acc, t_step) * 1e9
    except ms.SettleError as err:
        print(f"note: the model's settling not measured at N = {nmul}: {err}", file=sys.stderr)
        settle = None
    return settle, t_s, acc, t_step


def period_ps(ctx, band, a):
    """The fitted line's period (ps) at a real A, as the model runs it."""
    return ctx.line.period_at(band, a) * 1e12


def sine_fit(t, y, f):
    """Complex amplitude of y at frequency f (least squares with an offset and a drift: after the trim the code
    may still be pulling in slowly, and a ramp over whole periods is not the disturbance's)."""
    w = 2 * np.pi * f * t
    a = np.column_stack([np.sin(w), np.cos(w), np.ones_like(t), t - t.mean()])
    (s, c, _, _), *_ = np.linalg.lstsq(a, y, rcond=None)
    return complex(s, c)


def jitter_runs(ctx, nmul):
    """ISF and noise at the lock point: (frequencies, dx/dt PSD, its parts by source, ISF samples, period drift of
    the ISF run, period, the largest phase gap between kicks)."""
    e, wd = ctx.e, ctx.e["SIGNOFF_DIR"]
    vdd = e["vdd"]
    band, a = ctx.lock[nmul]
    a0 = int(round(a))
    header = line_header(e, "line at the lock point", band, a0)
    # the kicks step by a thirtieth of the running period, so the fitted period (about 1% off) is not good enough
    dg.run_ngspice(mj.period_deck(header, ctx.line.period(band, a0)), wd, "period")
    tab = mm.read_wrdata(os.path.join(wd, "period.txt"))
    period = mj.period_from_run(tab["time"], tab["v(p0)"], vdd)
    node = mj.kick_node(e)
    deck, times = mj.isf_deck(header, vdd, period, node)
    dg.run_ngspice(deck, wd, "isf")
    tab = mm.read_wrdata(os.path.join(wd, "isf.txt"))
    isf, drift, _ = mj.isf_from_run(tab["time"], tab["v(p0)"], tab[f"v(xline.s{mj.KICK_STAGE - 1})"],
                                    tab[f"v({node})"], vdd, times, period)
    gap = mj.check_coverage(isf[:, 0])
    spectra, parts = {}, {}
    for high in (True, False):
        for level in mj.levels(vdd):
            name = f"noise_{'pd' if high else 'pu'}_{level * 1000:.0f}mv"
            sub = os.path.join(wd, name)
            os.makedirs(sub, exist_ok=True)
            dg.run_ngspice(mj.noise_deck(header, vdd, high, level, node), sub, name)
            f, p = mj.noise_parts(mj.read_ascii_raw(os.path.join(sub, "noise.raw")))
            parts[(high, level)] = p
            spectra[(high, level)] = tuple(p[(g, "flicker")] + p[(g, "white")] for g in mj.GROUPS)
    s_rate = mj.rate_psd(isf, f, spectra, 1 / period)
    return f, s_rate, mj.rate_parts(isf, f, parts, 1 / period), isf, drift, period, gap


def starved_s(line, band, a):
    """The period's starved part (s) that the model's disturbance scales (K, not stage 1's own Q)."""
    return sum(line.k[ed] * line.x(ed, band, c) for (s, ed), c in fit.stage_codes(a).items())


def suppression(ctx, nmul, f_hz):
    """|residual / disturbance| of the period at f_hz: the disturbance is about one LSB of period step (peak, at
    the code where the logic's own search locked in the lock run, else the fit's lock point) on the line's starved
    delay; the correction is the code's period change read from the fitted line in the band the logic locked in.
    The search may keep another band than the loop's start: at fs, N = 8 it locks in band 29 near A = 370, where
    one LSB moves the period a third as much as at band 30's code."""
    band, a = ctx.searched.get(nmul, ctx.lock[nmul])
    a0 = int(round(a))
    step = ctx.line.period(band, a0) - ctx.line.period(band, a0 + 1)
    amp = step / starved_s(ctx.line, band, a0)
    run_us = max(BW_MIN_US, BW_PERIODS / f_hz * 1e6)
    rep = ctx.run(f"sine_n{nmul}_{f_hz / 1e6:g}MHz", scen="sine", nsel=int(nmul == 8), f_hz=f_hz, amp=amp,
                  t_end_us=run_us, t_wait_us=1.0, rj_ps=ctx.jit_ps, ref_jit_ps=0.3, seed=7)
    ev = rep.event("sine")
    if ev is None:
        raise dg.BenchError(f"the model did not lock before the disturbance at N = {nmul}")
    t0 = float(ev[0])
    t = rep.t_ps
    keep = (t >= t0 + 1e12 / f_hz) & (t < t0 + (BW_PERIODS * 1e12 / f_hz if f_hz * BW_MIN_US * 1e-6 < BW_PERIODS
                                                else np.floor(f_hz * run_us * 1e-6) * 1e12 / f_hz))
    # the band the logic locked in (its search may keep a neighbour of the fit's choice)
    band = int(rep.cycles[keep, 1][0]) if keep.any() else band
    if keep.sum() < 16 or (rep.cycles[keep, 1] != band).any():
        raise dg.BenchError(f"disturbance at {f_hz:g} Hz: too few cycles or the band moved")
    tt = (t[keep] - t0) * 1e-12
    corr = np.array([ctx.line.period(band, int(x)) for x in rep.cycles[keep, 2]])
    dist = amp * starved_s(ctx.line, band, int(round(rep.cycles[keep, 2].mean()))) * np.sin(2 * np.pi * f_hz * tt)
    d = sine_fit(tt, dist, f_hz)
    r = sine_fit(tt, dist + corr, f_hz)
    return abs(r / d)


def bandwidth_mhz(ctx, nmul):
    """The -3 dB frequency of the suppression, interpolated on a log scale between the swept points. Where the
    first point is suppressed by less than 3 dB the sweep goes down by octaves (BW_LOW_HZ) first."""
    def at(f):
        s = suppression(ctx, nmul, f)
        print(f"note: N = {nmul}, {f / 1e6:g} MHz: suppression {20 * np.log10(s):.2f} dB", file=sys.stderr)
        return s

    def cross(f0, s0, f, s):
        x = (np.log(1 / np.sqrt(2)) - np.log(s0)) / (np.log(s) - np.log(s0))
        return np.exp(np.log(f0) + x * (np.log(f) - np.log(f0))) / 1e6

    f_hi, s_hi = BW_FREQS_HZ[0], at(BW_FREQS_HZ[0])
    if s_hi >= 1 / np.sqrt(2):
        for f in BW_LOW_HZ:
            s = at(f)
            if s < 1 / np.sqrt(2):
                return cross(f, s, f_hi, s_hi)
            f_hi, s_hi = f, s
        raise dg.BenchError(f"suppressed by less than 3 dB already at {BW_LOW_HZ[-1] / 1e6:g} MHz")
    prev = (f_hi, s_hi)
    for f in BW_FREQS_HZ[1:]:
        s = at(f)
        if s >= 1 / np.sqrt(2):
            return cross(*prev, f, s)
        prev = (f, s)
    raise dg.BenchError(f"still suppressed by more than 3 dB at {BW_FREQS_HZ[-1] / 1e6:g} MHz")


def mode_change(ctx):
    """Locked at N = 8, changed to 6, relocked, changed back: (glitches, relock failures)."""
    rep = ctx.run("mode", scen="mode", nsel=1, t_wait_us=1.0)
    if locked_at(rep) is None:
        raise dg.BenchError("the model did not lock at N = 8 before the change (model/mode.log)")
    fails = 0
    for n in ("6", "8"):
        evs = [x for x in rep.events if x[0] == "relock" and x[1] == n]
        if not evs or evs[0][2] != "1":
            fails += 1
    g = rep.event("glitches")
    if g is None:
        raise dg.BenchError("the mode-change run gave no glitch count")
    return int(g[0]), fails


def write_spectra(wd, f, s_rate, rates, f_bw, points=61):
    """The timing PSD (s^2/Hz) of the output's edges by source, as integrate_rj weights it (loop high-pass and
    the reset at REF's edges), to jitter_psd.csv in the run's folder for the datasheet's plot. REF's own jitter
    is a figure (rj_ref_ps), not a spectrum."""
    g = np.logspace(np.log10(mj.F_LO), np.log10(mj.F_HI), points)
    w = mj.highpass2(g, f_bw) * mj.reset_weight(g, REF_PERIOD) / (2 * np.pi * g) ** 2

    def on_grid(s):
        if s.max() <= 0:
            return np.zeros_like(g)
        return np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300)))) * w

    cols = {"total": on_grid(s_rate)}
    for (grp, k), s in rates.items():
        cols[grp if k == "all" else f"{grp}_{k}"] = on_grid(s)
    np.savetxt(os.path.join(wd, "jitter_psd.csv"), np.column_stack([g] + list(cols.values())), fmt="%.5e",
               delimiter=",", header="f_hz," + ",".join(cols), comments="")


def body():
    e = dg.env()
    nmul = int(float(os.environ.get("SIGNOFF_NMUL") or 0))
    with dg.phase("fit"):
        ctx = Context(e, [nmul] if nmul else [8, 6])
    if nmul:
        with dg.phase("start"):
            excess_ps(ctx, nmul)
        with dg.phase("jitter"):
            f, s_rate, rates, isf, drift, period, gap = jitter_runs(ctx, nmul)
    for k, v in ctx.line.params().items():
        print(f"fit_{k} = {v:.4f}")
    print(f"fit_grid_err_max_ps = {ctx.grid_err * 1e12:.3f}")
    print(f"lockpt_period_ps = {ctx.check['period'] * 1e12:.3f}")
    for n, (band, a) in ctx.lock.items():
        print(f"lock_band_n{n} = {band}")
        print(f"lock_a_n{n} = {a:.2f}")
    if nmul:
        x = ctx.excess[nmul]
        print(f"search_band = {ctx.search[nmul]}")
        print(f"search_tries = {len(ctx.search_bands[nmul])}")
        print(f"inj_band = {x['band']}")
        print(f"inj_a = {x['a']}")
        for k in ("phase_ps", "phase_spread_ps", "alone_period_ps"):
            print(f"inj_{k} = {x[k]:.4f}")
        print(f"inj_excess_ps = {x['excess_ps']:.3f}")
        for k, v in enumerate(x["cycles_ps"]):
            print(f"inj_cycle{k}_excess_ps = {v:.3f}")
        print(f"inj_cycle_sum_ps = {x['cycles_ps'].sum():.3f}")
        for k in ("a1", "phase1_ps", "alone_period1_ps", "excess1_ps"):
            if k in x:
                print(f"inj_{k} = {x[k]:.4f}")
        print(f"inj_excess_slope_ps_lsb = {x['slope_ps_lsb']:.4f}")
        if "cycles1_ps" in x:
            for k, v in enumerate(x["cycle_slopes"]):
                print(f"inj_cycle{k}_slope_ps_lsb = {v:.4f}")
    measured = ctx.measure(nmul or 8)
    for k, v in ctx.blocks.items():
        if not k.startswith("INJ_"):
            print(f"block_{k.lower()} = {v:.4f}")
    print("note: block parameters at the models' defaults (not measured here): " +
          ", ".join(k for k in ctx.blocks if k not in measured and not k.startswith("INJ_")), file=sys.stderr)
    if not nmul:
        with dg.phase("mode_change"):
            glitches, fails = mode_change(ctx)
        print(f"mode_glitches = {glitches}")
        print(f"mode_relock_failures = {fails}")
        return
    ctx.jit_ps = mj.edge_sigma(f, s_rate, 1 / period, period) * 1e12
    print(f"isf_max_ps_per_fc = {np.abs(isf[:, 1]).max() * 1e-15 * 1e12:.4f}")
    print(f"isf_period_drift_ps = {drift * 1e12:.4f}")
    print(f"isf_largest_gap = {gap:.4f}")
    print(f"model_edge_jitter_ps = {ctx.jit_ps:.4f}")
    with dg.phase("lock_time"):
        t_lock, rep = lock_us(ctx, nmul)
    print(f"lock_us = {t_lock:.3f}")
    print(f"searched_band = {ctx.searched[nmul][0]}")
    print(f"searched_a = {ctx.searched[nmul][1]:.2f}")
    print(f"lock_trim = {int(rep.cycles[-1, 7])}")
    # the model's pull-in from where the count search leaves the loop
    start = search_start(ctx, nmul)
    print(f"start_band = {start['band']}")
    print(f"start_a = {start['a']}")
    for k, v in ctx.start_code[nmul].items():
        print(f"{k if k.endswith('gain_ps_lsb') else 'start_' + k} = {v:.4f}")
    with dg.phase("pull_in"):
        lock = model_lock(ctx, nmul, start)
    print(f"model_lock_band = {lock['band']}")
    print(f"model_lock_a = {lock['a']:.2f}")
    print(f"model_lock_phase_ps = {lock['phase_ps']:.2f}")
    print(f"model_lock_ns = {lock['lock_ns']:.1f}")
    print(f"model_lock_period_ps = {period_ps(ctx, lock['band'], lock['a']):.3f}")
    print(f"model_spe_ps = {lock['spe_ps']:.3f}")
    print(f"model_replaced_pp_ps = {lock['replaced_pp_ps']:.3f}")
    with dg.phase("pull_in_lump"):
        x = ctx.excess[nmul]
        lump = model_lock(ctx, nmul, start, params=lump_params(x["excess_ps"], x["slope_ps_lsb"], x["a"], nmul),
                          name=f"model_lump_n{nmul}")
    print(f"model_lump_lock_a = {lump['a']:.2f}")
    print(f"model_lump_spe_ps = {lump['spe_ps']:.3f}")
    print(f"model_lump_replaced_pp_ps = {lump['replaced_pp_ps']:.3f}")
    with dg.phase("settle"):
        settle = settle_run(ctx, nmul, start)[0]
    if settle is None:
        raise dg.BenchError(f"the model did not settle after the {STEP_PS:g} ps step (model/step_n{nmul}.log)")
    print(f"settle_ns = {settle:.1f}")

    with dg.phase("bandwidth"):
        bw = bandwidth_mhz(ctx, nmul)
    print(f"bw_mhz = {bw:.3f}")
    rj = mj.integrate_rj(f, s_rate, bw * 1e6, 1 / REF_PERIOD)
    print("note: rj_ps is an estimate from .noise and the impulse sensitivity function", file=sys.stderr)
    print(f"rj_ps = {rj * 1e12:.3f}")
    print(f"rj_no_injection_ps = {mj.integrate_rj(f, s_rate, bw * 1e6, 1 / REF_PERIOD, injection=False) * 1e12:.3f}")
    split = mj.split_rj(f, rates, bw * 1e6, 1 / REF_PERIOD)
    for name in ("own", "own_flicker", "own_white", "bias", "bias_flicker", "bias_white", "ref"):
        print(f"rj_{name}_ps = {split[name] * 1e12:.3f}")
    total = np.sqrt(split["own"] ** 2 + split["bias"] ** 2 + split["ref"] ** 2)
    print(f"rj_parts_ps = {total * 1e12:.3f}")
    write_spectra(e["SIGNOFF_DIR"], f, s_rate, rates, bw * 1e6)
    if abs(total / rj - 1) > mj.SPLIT_TOLERANCE:
        raise mj.JitterError(f"own, bias and REF add up to {total * 1e12:.3f} ps in power, not rj_ps")


def main():
    try:
        body()
    except (fit.FitError, mj.JitterError, mr.ModelError, ms.SettleError) as err:
        raise dg.BenchError(str(err))


if __name__ == "__main__":
    dg.main(main)
