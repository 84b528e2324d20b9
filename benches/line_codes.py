"""line_codes: the transistor line's code sweep at one corner, every band in one ngspice session.

The line runs as a free ring (SEL low, REF held low so REFB sits high), biased by bias_beta at each band, with
the loop's loads (review R10): a 10 fF standard load on every tap output and the phase detector on mux_front's
inverter outputs. For every band b it
measures the running ring's period T(b, A) at A = 0 (all codes 0), A = 1 (one edge code 1, the steepest step)
and A = 504 (all codes 63): the ring's own period, averaged over at least 8 cycles, so no summing of edge delays
is used. At A = 252 in bands 0, 16 and 31 it also measures each stage's rising and falling delay from the taps.

Prints: cover_margin_pct, overlap_min_pct, fine_range_min_ps (the specification's definitions), and, as
figures of its own, fine_step_a0_max_ps (largest T(b,0) - T(b,1)), t_min_ps / t_max_ps (the line's period span),
stageK_skew_ps (t_R - t_F of each stage at band 16, review R6), stage_delay_ps, and stage 1 (mux_front + dcell)
against a plain stage at A = 252 in bands 0, 16 and 31 (bandBB_stage1_minus_plain_ps, and the largest magnitude,
stage1_mismatch_max_ps: review case 'stage 1 cannot match the plain stages'); nonstarved_edge_ps and
starved_edge_b16_ps from a fit T(b,0) = T0 + K/(12 + b) over the bands (review R7; the spread between corners
is read across the corners' runs).
Not measured here (rows left unmeasured on purpose, listed as pending): fine_step over every A and the
monotonic count, which need T(b, A) at all 505 codes of every band.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
import mdll_meas as mm  # noqa: E402
import numpy as np  # noqa: E402

BANDS = range(32)
MID_BANDS = (0, 16, 31)
POINTS = {"a0": 0, "a1": 1, "a504": 504}
TSTOP_NS = 45.0        # band 0's A = 0 run: settling plus >= 8 cycles of the slowest band at every corner
SETTLE_NS = 6.0
CYCLES = 8
STOP_PERIODS = 11      # each later run: settling plus 11 periods of the band's A = 0 run (8 measured, 1 cut
                       # off at the end for the stage delays, 2 spare)
TAP_LOAD = "10f"


def deck(e):
    vdd = e["vdd"]
    L = ["* line_codes: free-running line, bands and codes swept"] + dg.includes(e, parents=("line",))
    L += [f"VDD VDD 0 {vdd}", "VREF REF 0 0", "VSEL SEL 0 0", f"VEN EN 0 {vdd}",
          "Xref REF REFB VDD 0 ref_buf"]
    L += [f"VB{j} B{j} 0 0" for j in range(5)]
    L += dg.code_sources([0] * 8, vdd)
    L += dg.bias_and_line([f"B{j}" for j in range(5)], "EN", "REFB", "SEL", dg.CODE_NODES, dg.TAPS)
    L += [f"CT{t} {t} 0 {TAP_LOAD}" for t in dg.TAPS]
    # the phase detector on mux_front's inverter outputs, as in the loop: its input buffers load the ring
    L.append("Xpd INA INB EARLY VDD 0 bbpd_sa")
    # a defined start for the ring: stage outputs alternate, so it starts at once and the same way every run
    L.append(".ic v(xline.s1)=0 v(xline.s2)=0 v(xline.s3)=0 v(xline.s4)=0")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"set tnext = {TSTOP_NS}n"]
    runs = []
    for b in BANDS:
        for j in range(5):
            L.append(f"alter VB{j} dc = {vdd * ((b >> j) & 1):g}")
        for tag, a in POINTS.items():
            L += set_codes(a, vdd)
            name = f"b{b:02d}_{tag}"
            L.append("tran 20p $tnext 0 20p")
            vecs = "v(p0)" if (b, tag) != (16, "a504") else "v(p0) v(p45) v(p90) v(p135)"
            L.append(f"wrdata {name}.txt {vecs}")
            if tag == "a0":
                L += next_stop(vdd)
            L.append("destroy all")
            runs.append((b, tag, name))
        # stage delays at A = 252, from all four taps, in bands 0, 16 and 31
        if b in MID_BANDS:
            L += set_codes(252, vdd)
            L.append("tran 20p $tnext 0 5p")
            L.append(f"wrdata mid{b:02d}.txt v(p0) v(p45) v(p90) v(p135)")
            L.append("destroy all")
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", runs


def set_codes(a, vdd):
    return [f"alter V{edge}_{j} dc = {vdd * ((c >> j) & 1):g}"
            for edge, c in zip(dg.EDGES, dg.spread(a)) for j in range(6)]


def next_stop(vdd):
    """Control lines, after a band's A = 0 run: the stop time of the runs that follow (this band's A = 1, A = 504
    and A = 252, and the next band's A = 0, all faster or as fast) is SETTLE_NS plus STOP_PERIODS of the period
    just run, counted from P0's rising edges after SETTLE_NS (an over-estimate of the period by at most one part
    in the count). With fewer than 3 edges the full TSTOP_NS stands. The measurement itself still counts its
    cycles and fails a run that holds too few."""
    return [f"let lc_h = (v(p0) gt {vdd / 2:g}) * (time gt {SETTLE_NS}n)",
            "let lc_n = length(lc_h)",
            "let lc_n1 = lc_n - 1",
            "let lc_n2 = lc_n - 2",
            "let lc_rises = mean((lc_h[1,$&lc_n1] - lc_h[0,$&lc_n2]) gt 0.5) * lc_n1",
            f"let lc_next = {TSTOP_NS}n",
            "if lc_rises >= 3",
            f"  let lc_next = {SETTLE_NS}n + {STOP_PERIODS} * (time[lc_n1] - {SETTLE_NS}n) / lc_rises",
            "end",
            "set tnext = $&lc_next"]


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    text, runs = deck(e)
    dg.run_ngspice(text, wd, "line_codes")
    vdd = e["vdd"]
    T = {}
    for b, tag, name in runs:
        tab = mm.read_wrdata(os.path.join(wd, name + ".txt"))
        p = mm.period(tab["time"], tab["v(p0)"], vdd, CYCLES, start=SETTLE_NS * 1e-9)
        T[(b, tag)] = p.mean_s
    ends = [(T[(b, "a0")], T[(b, "a504")]) for b in BANDS]
    cover = min(mm.cover_margin_pct(ends, 1250e-12), mm.cover_margin_pct(ends, 1666.7e-12))
    print(f"cover_margin_pct = {cover:.3f}")
    print(f"overlap_min_pct = {mm.overlap_min_pct(ends):.3f}")
    print(f"fine_range_min_ps = {min(t0 - t5 for t0, t5 in ends) * 1e12:.3f}")
    print(f"fine_step_a0_max_ps = {max(abs(T[(b, 'a0')] - T[(b, 'a1')]) for b in BANDS) * 1e12:.3f}")
    print(f"t_max_ps = {max(t0 for t0, _ in ends) * 1e12:.2f}")
    print(f"t_min_ps = {min(t5 for _, t5 in ends) * 1e12:.2f}")
    # non-starved and starved parts (review R7): T(b, 0) = T0 + K / (12 + b), the band current being (12 + b)
    # units; a least-squares fit over the 32 bands of this corner. T0 / 8 is the non-starved delay of an edge.
    x = np.array([1.0 / (12 + b) for b in BANDS])
    y = np.array([T[(b, "a0")] for b in BANDS])
    slope, t0 = np.polyfit(x, y, 1)
    fit_err = np.abs(y - (t0 + slope * x)).max()
    print(f"nonstarved_edge_ps = {t0 / 8 * 1e12:.2f}")
    print(f"starved_edge_b16_ps = {slope / 28 / 8 * 1e12:.2f}")
    print(f"starved_fit_err_ps = {fit_err * 1e12:.2f}")
    for b in (0, 8, 16, 24, 31):
        print(f"band{b:02d}_t0_ps = {T[(b, 'a0')] * 1e12:.2f}")
        print(f"band{b:02d}_t504_ps = {T[(b, 'a504')] * 1e12:.2f}")
    mism = []
    for b in MID_BANDS:
        d = stage_delays(os.path.join(wd, f"mid{b:02d}.txt"), vdd)
        plain = sum(d["rise"][1:] + d["fall"][1:]) / 6
        stage1 = (d["rise"][0] + d["fall"][0]) / 2
        mism.append(abs(stage1 - plain))
        if b == 16:
            for k in range(4):
                print(f"stage{k + 1}_skew_ps = {(d['rise'][k] - d['fall'][k]) * 1e12:.3f}")
            print(f"stage_delay_ps = {plain * 1e12:.3f}")
            print(f"mid_period_ps = {d['period'] * 1e12:.3f}")
        print(f"band{b:02d}_stage1_minus_plain_ps = {(stage1 - plain) * 1e12:.3f}")
    print(f"stage1_mismatch_max_ps = {max(mism) * 1e12:.3f}")


def stage_delays(path, vdd):
    """Rising and falling delay of each stage at A = 252, from the taps (equal tap buffers, so their delay
    cancels). Stage 1 (mux_front + dcell) turns stage 4's falling output into its rising one and the other way."""
    tab = mm.read_wrdata(path)
    t = tab["time"]
    start = SETTLE_NS * 1e-9
    per = mm.period(t, tab["v(p0)"], vdd, CYCLES, start=start)
    tend = t[-1] - per.mean_s

    def delay(a, ea, b, eb, name):
        ref = mm.crossings(t, tab[a], vdd, ea, start=start)
        ref = ref[ref < tend]
        return mm.mean_delay(ref, mm.crossings(t, tab[b], vdd, eb, start=start), per.mean_s, CYCLES, name)[0]

    taps = ["v(p135)", "v(p0)", "v(p45)", "v(p90)", "v(p135)"]
    rise = [delay("v(p135)", "fall", "v(p0)", "rise", "stage1 rise")]
    fall = [delay("v(p135)", "rise", "v(p0)", "fall", "stage1 fall")]
    for k in range(2, 5):
        rise.append(delay(taps[k - 1], "rise", taps[k], "rise", f"stage{k} rise"))
        fall.append(delay(taps[k - 1], "fall", taps[k], "fall", f"stage{k} fall"))
    return {"rise": rise, "fall": fall, "period": per.mean_s}


if __name__ == "__main__":
    dg.main(body)
