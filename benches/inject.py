"""inject: the line's front in the injected cycle against the free cycles (review R30 and R31), a block bench.

mdll_core with its codes held at the lock point and no logic, as the model's injected deck runs it (the ring
launched from its stage nodes with its edge where REFB's falls, the divider and the select window released just
after REF's first rising edge); REF cycles READ_FROM to READ_FROM + CYCLES - 1 after the release are read.

The lock point: band and A from --at band=B and --at acode=A, else the loop's figures (DEFAULTS); where the
band is known but A is not, a fixed search of the line alone in that band (two codes, then one secant step, on
5 ps steps); with no band known the bench stops and asks for --at band=B.

Prints, means over the cycles read: s4_inb_inj_ps and s4_inb_free_ps (S4's fall to INB's rise, in the
injected cycle and in the free ones), s4_inb_diff_ps (injected less free), in_y1_inj_ps (INA's rise to Y1's) and
in_y1_free_ps (INB's rise to Y1's), in_y1_diff_ps, front_diff_ps (the sum of both differences: what the front
takes off the replaced cycle), ring_inj_ps, ring_free_ps and ring_diff_ps (Y1's fall to INB's next rise: the
half period through the stages to the detector, S4 -> INB with it), free_spread_ps (the largest spread of
S4 -> INB over the free cycles), then sel_fall_ps (SEL's fall after the injected P0 rise), selb_rise_ps (selb's
mid-swing rise after SEL's fall), selb_margin_ps (INB's next fall less selb's mid-swing rise, both mid-swing;
the least over the cycles) and selb_settle_margin_ps (INB's next fall less selb's 90% point, the least),
selb_open_ps (selb's mid-swing fall, the window's opening, before INA's injected rise, the least),
first_free_excess_ps (the cycle after the injected one less the mean of the later free cycles, at P0), band and
acode. Wanted (review R30, R31): the injected and free delays within 1 ps, selb settled 50 ps before INB's fall.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import model as md  # noqa: E402
from benches import ring_runs as lc  # noqa: E402
import mdll_meas as mm  # noqa: E402

REF_PERIOD = 10e-9
STEP_PS = 5
REFBUF_PS = 60.0        # the model's default for ref_buf's delay: only the first cycle's phase hangs on it
READ_FROM = 3           # the first window's edge is the ring's own phase; two more cycles to settle
CYCLES = 3
SEARCH_CODES = (126, 378)
# (corner, N): (band, A) from the loop's runs; A None where only the band is known
DEFAULTS = {("tt", 8): (30, 252), ("tt", 6): (9, None), ("ff", 8): (16, 271)}
SETTLE_LEVEL = 0.9


def setting(name, lo, hi):
    """A whole number from SIGNOFF_NAME (--at), or None."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise dg.BenchError(f"SIGNOFF_{name.upper()} = {text}: not a number") from None
    if value != int(value) or not lo <= value <= hi:
        raise dg.BenchError(f"SIGNOFF_{name.upper()} = {text}: a whole number within {lo}..{hi} expected")
    return int(value)


def search_code(e, band):
    """A for the REF period over N in band, from the line alone: two codes, then a secant step."""
    target = md.TARGETS[e["nmul"]]
    tstop = lc.SETTLE_NS + (lc.STOP_PERIODS + 1) * target * 1.6e9
    runs = md.line_runs(e, [(band, a) for a in SEARCH_CODES], "search0", step_ps=STEP_PS, tstop_ns=tstop)
    p = {r["a"]: r["period"] for r in runs}
    lo, hi = SEARCH_CODES
    if not p[hi] < p[lo]:
        raise dg.BenchError(f"the line's period does not fall with A in band {band}")
    a1 = lo + (p[lo] - target) * (hi - lo) / (p[lo] - p[hi])
    if not -32 <= a1 <= 536:
        raise dg.BenchError(f"band {band} holds no code for {target * 1e12:.1f} ps (A = {a1:.0f})")
    a1 = int(np.clip(round(a1), 0, 504))
    p[a1] = md.line_runs(e, [(band, a1)], "search1", step_ps=STEP_PS, tstop_ns=tstop)[0]["period"]
    near = min((a for a in SEARCH_CODES if a != a1), key=lambda a: abs(a - a1))
    a2 = a1 + (p[a1] - target) * (near - a1) / (p[a1] - p[near]) if p[a1] != p[near] else a1
    a2 = int(np.clip(round(a2), 0, 504))
    print(f"note: line alone in band {band}: " + ", ".join(f"A = {a}: {p[a] * 1e12:.2f} ps" for a in sorted(p)) +
          f"; A = {a2} taken", file=sys.stderr)
    return a2


def lock_point(e):
    band = setting("band", 0, 31)
    a = setting("acode", 0, 504)
    known = DEFAULTS.get((e["SIGNOFF_CORNER"], e["nmul"]))
    if band is None and known is not None:
        band = known[0]
        if a is None:
            a = known[1]
    if band is None:
        raise dg.BenchError(f"no lock point known at {e['SIGNOFF_CORNER']}, N = {e['nmul']}: give --at band=B "
                            "(and --at acode=A)")
    if a is None:
        a = search_code(e, band)
    return band, a


def deck(e, band, a, names):
    vdd = e["vdd"]
    core = os.path.join(dg.ROOT, "build", "netlist", "mdll_core.spice")
    if not os.path.isfile(core):
        raise dg.BenchError(f"{core} is missing: run 'make netlist' first")
    t_ref = REF_PERIOD * 1e9 - REFBUF_PS * 1e-3
    t_rel = t_ref + 0.04
    t_stop = t_rel + (READ_FROM + CYCLES + 1) * REF_PERIOD * 1e9
    L = [f"* inject: mdll_core injected, codes held at band {band}, A = {a}"] + dg.includes(e, parents=("line",))
    L += [f".include {core}", f"VDD VDD 0 {vdd}", f"VREF REF 0 PULSE(0 {vdd} {t_ref:.4f}n 50p 50p 4.95n 10n)",
          f"VNSEL NSEL 0 {vdd if e['nmul'] == 8 else 0:g}", f"VBIAS BIAS_EN 0 {vdd}"]
    L += [f"VB{j} BAND{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    L += dg.code_sources(dg.spread(a), vdd)
    L += [f"V{n} {n} 0 PWL(0 0 {t_rel:.4f}n 0 {t_rel + 0.02:.4f}n {vdd})" for n in ("DIV_RSTB", "SEL_EN")]
    L.append("Xcore REF NSEL DIV_RSTB SEL_EN BIAS_EN " + " ".join(f"BAND{j}" for j in range(5)) + " " +
             " ".join(dg.CODE_NODES) + " EARLY DUTY_HI DJ0 DJ1 DJ2 DJ3 DIVQ INJ DQS DQSB " + " ".join(dg.TAPS) +
             " VDD 0 mdll_core")
    L.append(".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0")
    kept = " ".join(f"v({n})" for n in names.values())
    # rshunt as on the model's injected deck (its first time point at tt, N = 6)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option rshunt=1e12",
          f"save {kept}", f"tran {STEP_PS}p {t_stop:.4f}n 0 {STEP_PS}p", f"wrdata inject.txt {kept}", "quit",
          ".endc", ".end"]
    return "\n".join(L) + "\n", t_rel * 1e-9


def one(x, what):
    if x.size != 1:
        raise dg.BenchError(f"{x.size} {what}, one expected")
    return float(x[0])


def body():
    e = dg.env()
    vdd, wd, nmul = e["vdd"], e["SIGNOFF_DIR"], e["nmul"]
    band, a = lock_point(e)
    names = {"ref": "ref", "p0": "p0", "ina": "xcore.ina", "inb": "xcore.inb", "sel": "xcore.sel",
             "s4": "xcore.xline.s4", "y1": "xcore.xline.y1", "selb": "xcore.xline." + dg.line_net(e, "xmux", "selb")}
    text, t_rel = deck(e, band, a, names)
    dg.run_ngspice(text, wd, "inject")
    tab = mm.read_wrdata(os.path.join(wd, "inject.txt"))
    t = tab["time"]

    def edges(n, edge, **kw):
        return mm.crossings(t, tab[f"v({names[n]})"], vdd, edge, **kw)

    period = REF_PERIOD / nmul
    refs = edges("ref", "rise", start=t_rel + (READ_FROM - 0.5) * REF_PERIOD)[:CYCLES]
    if refs.size < CYCLES:
        raise dg.BenchError(f"{refs.size} REF cycles read, {CYCLES} run")
    ina, inb_r, inb_f = edges("ina", "rise"), edges("inb", "rise"), edges("inb", "fall")
    s4_f, y1_r, y1_f, p0_r = edges("s4", "fall"), edges("y1", "rise"), edges("y1", "fall"), edges("p0", "rise")
    sel_f, selb_r, selb_f = edges("sel", "fall"), edges("selb", "rise"), edges("selb", "fall")
    selb_settled = edges("selb", "rise", level=SETTLE_LEVEL * vdd, hysteresis=0.05 * vdd)

    def last_before(x, tt, what, span=None):
        before = x[(x < tt) & (x > tt - (span or period / 2))]
        if before.size == 0:
            raise dg.BenchError(f"no {what} within {(span or period / 2) * 1e12:.0f} ps before {tt * 1e9:.3f} ns")
        return float(before[-1])

    def first_after(x, tt, what, span=None):
        after = x[(x > tt) & (x < tt + (span or period))]
        if after.size == 0:
            raise dg.BenchError(f"no {what} within {(span or period) * 1e12:.0f} ps after {tt * 1e9:.3f} ns")
        return float(after[0])

    f = {k: [] for k in ("s4_inj", "s4_free", "y1_inj", "y1_free", "ring_inj", "ring_free", "spread", "sel",
                          "selb", "margin", "settle", "excess", "open")}
    for r in refs:
        t_ina = one(ina[(ina > r) & (ina < r + period / 2)], f"INA rises within half a period of REF's at "
                    f"{r * 1e9:.2f} ns")
        t_inb = one(inb_r[np.abs(inb_r - t_ina) < period / 2], f"INB rises near INA's at {t_ina * 1e9:.2f} ns")
        if tab[f"v({names['sel']})"][np.searchsorted(t, t_ina)] < vdd / 2:
            raise dg.BenchError(f"the select window closed at INA's rise at {t_ina * 1e9:.2f} ns")
        f["s4_inj"].append(t_inb - last_before(s4_f, t_inb, "S4 fall"))
        f["open"].append(t_ina - last_before(selb_f, t_ina, "selb fall", REF_PERIOD / 2))
        f["ring_inj"].append(t_inb - last_before(y1_f, t_inb, "Y1 fall", period))
        f["y1_inj"].append(first_after(y1_r, t_ina, "Y1 rise") - t_ina)
        # free cycles: the INB rises after the injected one, up to the next REF edge
        free = inb_r[(inb_r > t_inb + period / 2) & (inb_r < r + REF_PERIOD - period / 2)]
        if free.size != nmul - 1:
            raise dg.BenchError(f"{free.size} free INB rises after REF's edge at {r * 1e9:.2f} ns, {nmul - 1} "
                                "expected")
        s4 = np.array([x - last_before(s4_f, x, "S4 fall") for x in free])
        f["s4_free"].append(s4.mean())
        f["spread"].append(np.ptp(s4))
        f["ring_free"].append(np.mean([x - last_before(y1_f, x, "Y1 fall", period) for x in free]))
        f["y1_free"].append(np.mean([first_after(y1_r, x, "Y1 rise") - x for x in free]))
        t_p0 = first_after(p0_r, t_ina, "P0 rise")
        t_sel = first_after(sel_f, t_p0, "SEL fall", span=REF_PERIOD / 2)
        t_selb = first_after(selb_r, t_sel, "selb rise", span=REF_PERIOD / 2)
        t_settle = first_after(selb_settled, t_sel, "selb 90% rise", span=REF_PERIOD / 2)
        t_next = first_after(inb_f, t_inb, "INB fall")
        f["sel"].append(t_sel - t_p0)
        f["selb"].append(t_selb - t_sel)
        f["margin"].append(t_next - t_selb)
        f["settle"].append(t_next - t_settle)
        p0 = p0_r[(p0_r >= t_p0 - 1e-13) & (p0_r < r + REF_PERIOD - period / 2)]
        if p0.size != nmul:
            raise dg.BenchError(f"{p0.size} P0 rises in the REF cycle from {r * 1e9:.2f} ns, {nmul} expected")
        per = np.diff(p0)
        f["excess"].append(per[0] - per[1:].mean())
    ps = {k: np.array(v) * 1e12 for k, v in f.items()}
    print(f"band = {band}")
    print(f"acode = {a}")
    print(f"s4_inb_inj_ps = {ps['s4_inj'].mean():.2f}")
    print(f"s4_inb_free_ps = {ps['s4_free'].mean():.2f}")
    print(f"s4_inb_diff_ps = {(ps['s4_inj'] - ps['s4_free']).mean():.2f}")
    print(f"in_y1_inj_ps = {ps['y1_inj'].mean():.2f}")
    print(f"in_y1_free_ps = {ps['y1_free'].mean():.2f}")
    print(f"in_y1_diff_ps = {(ps['y1_inj'] - ps['y1_free']).mean():.2f}")
    print(f"front_diff_ps = {(ps['s4_inj'] - ps['s4_free'] + ps['y1_inj'] - ps['y1_free']).mean():.2f}")
    print(f"ring_inj_ps = {ps['ring_inj'].mean():.2f}")
    print(f"ring_free_ps = {ps['ring_free'].mean():.2f}")
    print(f"ring_diff_ps = {(ps['ring_inj'] - ps['ring_free']).mean():.2f}")
    print(f"free_spread_ps = {ps['spread'].max():.2f}")
    print(f"sel_fall_ps = {ps['sel'].mean():.2f}")
    print(f"selb_rise_ps = {ps['selb'].mean():.2f}")
    print(f"selb_margin_ps = {ps['margin'].min():.2f}")
    print(f"selb_settle_margin_ps = {ps['settle'].min():.2f}")
    print(f"selb_open_ps = {ps['open'].min():.2f}")
    print(f"first_free_excess_ps = {ps['excess'].mean():.2f}")


if __name__ == "__main__":
    dg.main(body)
