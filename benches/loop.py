"""loop: the whole MDLL on transistors at one corner and N, with the logic co-simulated (d_cosim on Icarus).

mdll_core (every analog block as transistors) with REF at 100 MHz, the accumulator and its registered spread in
SystemVerilog, started from preset codes (band and A below, for each corner from the line bench's runs). The
logic holds the ring in free run for 20 REF cycles, restarts the divider on a REF rising edge with injection
enabled, acquires in the 1 LSB gear and locks in the 1/16 LSB gear. The run ends by a count of REF cycles: 160 at
most, or the measuring window and two cycles more after the lock flag's first rise.

Prints, over a window of >= 32 REF cycles after the lock flag rose: spe_ps (mean period of the replaced cycles minus
the mean of the others, magnitude), dj_pp_ps (largest minus smallest cycle period at P0), power_mw (mean supply
power of the transistor blocks over the window, >= 20 REF cycles), locked, lock_drops (falls of the lock flag
from its first rise to the run's end), a_mean (accumulator's mean in the window), and dither_err_ps (largest
cycle's deviation from the window's mean period) only where an edge code crossed a binary boundary (a 6-bit
carry) in the window; short_pulses (P0 pulses under 40% of the period in force from the first select window on)
and min_pulse_pct.
locked is 1 only when the lock flag rose, the window after its first rise holds enough edges, the select window
was open when REFB's edge reached mux_front in every REF cycle of it (else the ring's own edge or SEL's rise, not
REF, makes the edge), and the flag never fell to the run's end. Otherwise the bench prints locked = 0 and the
pulse figures, with the reason on stderr, and no window figures.
"""
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
import mdll_meas as mm  # noqa: E402

# Preset band and start code A for each corner and N, in place of the band search (not built yet): printed by
# benches/presets.py from the line_codes run folders named in the README: the band whose lock code is nearest
# mid-range, and a start code that runs the ring 1% fast (at most 40 codes above the lock code), so that the first
# select windows open before REF's edge (review R1).
PRESET = {
    "tt": {8: (13, 299), 6: (4, 271)},   # lock codes 268 and 235
    "ss": {8: (20, 289), 6: (6, 256)},   # lock codes 251 and 220
    "ff": {8: (10, 275), 6: (3, 234)},   # lock codes 247 and 199
    "sf": {8: (25, 295), 6: (11, 246)},   # lock codes 267 and 218
    "fs": {8: (28, 258), 6: (10, 329)},   # lock codes 218 and 289
}
REF_PERIOD = 10e-9
RSTN_NS = 20.0
WINDOW_CYCLES = 32
TSTOP_US = 1.6


def cosim_lines(e):
    vvp = os.path.join(dg.ROOT, "build", "rtl", "mdll_cosim.vvp")
    if not os.path.isfile(vvp):
        raise dg.BenchError(f"{vvp} is missing: run 'make rtl' first")
    # ngspice lowercases d_cosim's sim_args, so a path with capitals (a clone in a folder named by mktemp) is not
    # found: the image is copied into this run's own folder under a lowercase name
    shutil.copyfile(vvp, os.path.join(e["SIGNOFF_DIR"], "mdll_cosim.vvp"))
    corner = e["SIGNOFF_CORNER"]
    if corner not in PRESET or e["nmul"] not in PRESET[corner]:
        raise dg.BenchError(f"no preset band and code for corner {corner}, N = {e['nmul']}")
    band, a = PRESET[corner][e["nmul"]]
    vdd = e["vdd"]
    # trim_run, duty_hi, the divider's Johnson state and Q tied low: the preset path, trim held at 0
    ties = ["trim_run", "duty_hi_in", "ds3", "ds2", "ds1", "ds0", "div_q"]
    ins = ties + [f"pa{j}" for j in range(8, -1, -1)] + [f"pb{j}" for j in range(4, -1, -1)] + \
          ["nsel_in", "rstn", "early", "ref"]
    outs = ["frac3", "frac2", "frac1", "frac0"] + [f"a{j}" for j in range(8, -1, -1)] + \
           ["end_stop", "gear_fast", "lock", "bias_en", "div_rstb", "sel_en", "nsel"]
    for k in range(4, 0, -1):
        outs += [f"f{k}_{j}" for j in range(5, -1, -1)] + [f"r{k}_{j}" for j in range(5, -1, -1)]
    outs += [f"band{j}" for j in range(4, -1, -1)]
    L = [f"VPA{j} pa{j} 0 {vdd * ((a >> j) & 1):g}" for j in range(9)]
    L += [f"VPB{j} pb{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    L.append("VTIE tie_lo 0 0")
    L += [f"VNS nsel_in 0 {vdd if e['nmul'] == 8 else 0:g}",
          f"VRST rstn 0 PWL(0 0 {RSTN_NS}n 0 {RSTN_NS + 0.05}n {vdd})"]
    L.append("abr_in [" + " ".join("tie_lo" if n in ties else n for n in ins) + "] [" +
             " ".join(n + "_d" for n in ins) + "] adc_vdd2")
    L.append("alogic [" + " ".join(n + "_d" for n in ins) + "] [" + " ".join(n + "_d" for n in outs) +
             "] mdll_logic")
    L.append("abr_out [" + " ".join(n + "_d" for n in outs) + "] [" + " ".join(outs) + "] dac_vdd")
    L.append(f".model adc_vdd2 adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)")
    L.append(f".model dac_vdd dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f "
             "t_rise=20p t_fall=20p)")
    L.append('.model mdll_logic d_cosim(simulation="ivlng" sim_args=["mdll_cosim.vvp"] delay=20p)')
    return L


def deck(e):
    vdd = e["vdd"]
    L = [f"* loop: transistor MDLL, {e['SIGNOFF_CORNER']}, N = {e['nmul']}"]
    L += dg.includes(e, parents=("line", "mdll_core"))
    L += [f"VDD VDD 0 {vdd}", f"VREF REF 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)"]
    L += cosim_lines(e)
    codes = [f"{edge}_{j}" for k in range(1, 5) for edge in (f"r{k}", f"f{k}") for j in range(6)]
    L.append("Xcore REF nsel div_rstb sel_en bias_en " + " ".join(f"band{j}" for j in range(5)) + " " +
             " ".join(codes) + " early duty_hi dqs dqsb " + " ".join(dg.TAPS) + " VDD 0 mdll_core")
    L.append(".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0")
    # The run ends by counts of REF cycles: at most TSTOP_US (160 cycles); once the lock flag first rises, the
    # transient halts there and resumes for the measuring window and two cycles more, then stops.
    t_more = (WINDOW_CYCLES + 2) * REF_PERIOD
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"stop when v(lock) > {vdd / 2:g}",
          f"tran 20p {TSTOP_US}u 0 20p uic",
          "let t_halt = time[length(time) - 1]",
          f"if t_halt < {TSTOP_US * 1e-6 - 1e-9:g}",
          "  delete all",
          f"  let t_end = t_halt + {t_more:g}",
          "  stop when time > $&t_end",
          "  resume",
          "end",
          "wrdata loop.txt v(ref) v(p0) v(lock) v(sel_en) i(VDD) v(xcore.sel) v(xcore.refb) " +
          " ".join(f"v(a{j})" for j in range(9)),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    dg.run_ngspice(deck(e), wd, "loop", stops=True)
    with open(os.path.join(wd, "loop.log")) as f:
        if "co-simulator input counts" in f.read():
            raise dg.BenchError("the logic was not loaded by d_cosim (see loop.log)")
    vdd = e["vdd"]
    tab = mm.read_wrdata(os.path.join(wd, "loop.txt"))
    t = tab["time"]
    failed = lock_failure(e, t, tab)
    short_pulses(e, t, tab)
    if failed:
        print(f"note: not locked: {failed}", file=sys.stderr)
        print("locked = 0")
        return
    t0 = mm.crossings(t, tab["v(lock)"], vdd, "rise")[0]
    t1 = t0 + WINDOW_CYCLES * REF_PERIOD
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t0, window=t1 - t0)
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t0, window=t1 - t0)
    periods = np.diff(rises)
    ends = rises[1:]
    # the replaced cycle ends at the P0 edge injected from REF: the one nearest each REF rising edge
    replaced = np.zeros(periods.size, dtype=bool)
    for r in refs:
        replaced[np.argmin(np.abs(ends - r))] = True
    spe = abs(periods[replaced].mean() - periods[~replaced].mean())
    i = np.flatnonzero((t >= t0) & (t <= t1))
    power = -np.trapezoid(tab["i(vdd)"][i], t[i]) / (t[i[-1]] - t[i[0]]) * vdd
    abits = np.array([tab[f"v(a{j})"][i] > vdd / 2 for j in range(9)])
    a_val = sum(abits[j].astype(int) << j for j in range(9))
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"dj_pp_ps = {(periods.max() - periods.min()) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print("locked = 1")
    print(f"lock_time_ns = {t0 * 1e9:.1f}")
    print(f"a_mean = {a_val.mean():.2f}")
    print(f"period_ps = {periods.mean() * 1e12:.3f}")
    # binary boundary: an edge code of the spread crossed a 6-bit carry (e.g. 31 <-> 32) inside the window; the
    # codes are the logic's registered spread of A (the spread is checked bit for bit by the logic's own bench)
    codes = np.array([dg.spread(int(x)) for x in a_val])
    carried = any((((codes[1:, k] ^ codes[:-1, k]) & ~1) != 0).any() for k in range(8))
    if carried:
        print(f"dither_err_ps = {np.abs(periods - periods.mean()).max() * 1e12:.3f}")
    else:
        print("note: no code crossed a binary boundary in the window; dither_err_ps not measured",
              file=sys.stderr)


def lock_failure(e, t, tab):
    """Why the run is not locked, or '' when it is: the lock flag rose, the window after its first rise holds
    enough edges, the select window was open at REFB's edge in every REF cycle of it, and the flag never fell
    from its first rise to the run's end."""
    vdd = e["vdd"]
    lock_up = mm.crossings(t, tab["v(lock)"], vdd, "rise")
    if lock_up.size == 0:
        return "no rise of the lock flag"
    t0 = lock_up[0]
    t1 = t0 + WINDOW_CYCLES * REF_PERIOD
    if t1 > t[-1]:
        return f"lock at {t0 * 1e9:.1f} ns leaves less than {WINDOW_CYCLES} REF cycles"
    drops = mm.crossings(t, tab["v(lock)"], vdd, "fall", start=t0).size
    print(f"lock_drops = {drops}")
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t0, window=t1 - t0)
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t0, window=t1 - t0)
    if refs.size < WINDOW_CYCLES - 1 or rises.size < e["nmul"] * (WINDOW_CYCLES - 1):
        return "too few REF or P0 edges in the locked window"
    # injection: in every REF cycle of the window the select window must be open (SEL high) when REFB's edge
    # (REF's rising edge through ref_buf) reaches mux_front; a window that opens after it, or not at all, lets the
    # ring's own edge or SEL's rise make P0's edge instead, and the loop is not injection-locked
    refb_edges = mm.crossings(t, tab["v(xcore.refb)"], vdd, "fall", start=t0, window=t1 - t0)
    sel_up = mm.crossings(t, tab["v(xcore.sel)"], vdd, "rise")
    if refb_edges.size < WINDOW_CYCLES - 1:
        return f"too few REFB edges ({refb_edges.size}) in the locked window for the injection check"
    late = 0
    for r in refb_edges:
        before = sel_up[(sel_up < r) & (sel_up > r - REF_PERIOD / 2)]
        if before.size == 0 or tab["v(xcore.sel)"][np.searchsorted(t, r)] < vdd / 2:
            late += 1
    if late:
        return (f"not injection-locked: in {late} of {refb_edges.size} REF cycles after the lock flag rose the "
                "select window was not open at REFB's edge")
    if drops:
        return f"the lock flag fell {drops} times after its first rise"
    return ""


def short_pulses(e, t, tab):
    """Review case 'injection starts at an arbitrary phase': P0 pulses (high or low) shorter than 40% of the
    period in force, from the first select window on (SEL_EN's rise) to the end of the run."""
    vdd = e["vdd"]
    t_en = mm.crossings(t, tab["v(sel_en)"], vdd, "rise")
    if t_en.size == 0:
        raise dg.BenchError("SEL_EN never rose")
    up = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t_en[0])
    dn = mm.crossings(t, tab["v(p0)"], vdd, "fall", start=t_en[0])
    widths = np.diff(np.sort(np.concatenate([up, dn])))
    if widths.size == 0:
        raise dg.BenchError("no P0 edges after SEL_EN rose")
    t_target = REF_PERIOD / e["nmul"]
    print(f"short_pulses = {int((widths < 0.4 * t_target).sum())}")
    print(f"min_pulse_pct = {widths.min() / t_target * 100:.2f}")


if __name__ == "__main__":
    dg.main(body)
