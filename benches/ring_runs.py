"""Free-ring runs on the 20 ps grid that the model's fit takes from the first line bench:
code setting, a stop time counted from the run just made, and the stages' delays from the taps."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
import mdll_meas as mm  # noqa: E402

MID_BANDS = (0, 16, 31)
TSTOP_NS = 45.0        # band 0's A = 0 run: settling plus >= 8 cycles of the slowest band at every corner
SETTLE_NS = 6.0
CYCLES = 8
STOP_PERIODS = 11      # settling plus 11 periods of the run before
TAP_LOAD = "10f"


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
