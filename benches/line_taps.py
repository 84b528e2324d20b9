"""line_taps: the 90-degree tap's error at 800 MHz, untrimmed, with the loop's loads, one mismatch sample a run.

The whole core runs as a free ring (no injection, trim 0), so every tap carries exactly the load it has in the
loop (divider, select generator, DQS buffer into 0.5 pF, dummies). The run first searches its own code, band and
A for a period of 1250 ps (benches/lockcode.py), and measures on the fine step of its last run,
over at least 16 cycles, t(P90) - t(P0) - T/4 for rising and falling edges apart.

Prints tap90_error_ps (the larger magnitude), tap90_rise_error_ps, tap90_fall_error_ps, period_ps of the final run
(within 0.5 ps of 1250 ps, else the run fails), and the code used: band, code (A), and search_period_ps.

Each edge's error is then split into parts that add up to it, from the stage outputs' edges over the same cycles
(mdll_meas.tap90_split): tap90_EDGE_stage1_ps (stage 1's mean delay against the plain stages' mean, as it enters),
tap90_EDGE_skew_ps (stages 2 and 3's t_R - t_F) and tap90_EDGE_rest_ps, which is tap90_EDGE_spread_ps (the plain
stages' spread) plus tap90_EDGE_taps_ps (P90's tap buffer against P0's). Then stage1_offset_ps (stage 1's mean
delay less the plain stages') and stage1_skew_ps .. stage4_skew_ps (t_R - t_F), over the rising edges' cycles.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import lockcode as lc  # noqa: E402
import mdll_meas as mm  # noqa: E402

TARGET_S = 1250e-12
TOL_S = 0.5e-12
CYCLES = 16
SETTLE_NS = 3.0
STAGES = [f"v(xcore.xline.s{k})" for k in range(1, 5)]


def deck(e, title="line_taps", includes=None, circuit=None):
    """The search and measuring deck; title, includes and circuit default to the free-running core."""
    L = [f"* {title}: free-running ring at 1250 ps, {e['SIGNOFF_CORNER']}"]
    L += includes if includes is not None else dg.includes(e, parents=("line", "mdll_core"))
    L += circuit if circuit is not None else lc.free_core(e, nsel=True)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    L += lc.search(e, TARGET_S, final=(CYCLES, "taps.txt", ["v(p0)", "v(p90)"] + STAGES, SETTLE_NS))
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def measure(e, text, name):
    """Runs the deck, checks the code's period and prints the tap figures; a miss of the target is an error."""
    wd = e["SIGNOFF_DIR"]
    log = dg.run_ngspice(text, wd, name, stops=True)
    band, code, t_search = lc.found(log)
    # a run slower than the tolerance holds fewer than 16 periods: the search's reading of it tells by how much
    if abs(t_search - TARGET_S) > TOL_S:
        raise dg.BenchError(f"the code found (band {band}, A = {code}) runs at {t_search * 1e12:.2f} ps, not "
                            f"within {TOL_S * 1e12:g} ps of {TARGET_S * 1e12:g} ps")
    vdd = e["vdd"]
    tab = mm.read_wrdata(os.path.join(wd, "taps.txt"))
    t = tab["time"]
    start = SETTLE_NS * 1e-9
    per = mm.period(t, tab["v(p0)"], vdd, CYCLES, start=start)
    if abs(per.mean_s - TARGET_S) > TOL_S:
        raise dg.BenchError(f"the code found (band {band}, A = {code}) runs at {per.mean_s * 1e12:.2f} ps, not "
                            f"within {TOL_S * 1e12:g} ps of {TARGET_S * 1e12:g} ps")
    rise, fall, worst = mm.tap90_error(t, tab["v(p0)"], tab["v(p90)"], vdd, CYCLES, start=start)
    print(f"tap90_error_ps = {worst * 1e12:.3f}")
    print(f"tap90_rise_error_ps = {rise * 1e12:.3f}")
    print(f"tap90_fall_error_ps = {fall * 1e12:.3f}")
    print(f"period_ps = {per.mean_s * 1e12:.3f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"search_period_ps = {t_search * 1e12:.3f}")

    split = mm.tap90_split(t, [tab[x] for x in STAGES], tab["v(p0)"], tab["v(p90)"], vdd, CYCLES, start=start)
    for edge, error in (("rise", rise), ("fall", fall)):
        s = split[edge]
        if abs(s.error_s - error) > 1e-15:
            raise dg.BenchError(f"the split's {edge} error {s.error_s * 1e12:.4f} ps is not the bench's "
                                f"{error * 1e12:.4f} ps")
        for part in ("stage1", "skew", "rest", "spread", "taps"):
            print(f"tap90_{edge}_{part}_ps = {getattr(s, part + '_s') * 1e12:.3f}")
    d = split["rise"].delays_s
    mean = [(d[f"R{k}"] + d[f"F{k}"]) / 2 for k in range(1, 5)]
    print(f"stage1_offset_ps = {(mean[0] - sum(mean[1:]) / 3) * 1e12:.3f}")
    for k in range(1, 5):
        print(f"stage{k}_skew_ps = {(d[f'R{k}'] - d[f'F{k}']) * 1e12:.3f}")


def body():
    e = dg.env()
    measure(e, deck(e), "line_taps")


if __name__ == "__main__":
    dg.main(body)
