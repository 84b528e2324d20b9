"""line_taps: the 90-degree tap's error at 800 MHz, untrimmed, with the loop's loads, one mismatch sample a run.

The whole core runs as a free ring (no injection, trim 0), so every tap carries exactly the load it has in the
loop (divider, select generator, DQS buffer into 0.5 pF, dummies). The run first searches its own code, band and
A for a period of 1250 ps (benches/lockcode.py), and measures on the fine step of its last run,
over at least 16 cycles, t(P90) - t(P0) - T/4 for rising and falling edges apart.

Prints tap90_error_ps (the larger magnitude), tap90_rise_error_ps, tap90_fall_error_ps, period_ps of the final run
(within 0.5 ps of 1250 ps, else the run fails), and the code used: band, code (A), and search_period_ps.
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


def deck(e, title="line_taps", includes=None, circuit=None):
    """The search and measuring deck; title, includes and circuit default to the free-running core."""
    L = [f"* {title}: free-running ring at 1250 ps, {e['SIGNOFF_CORNER']}"]
    L += includes if includes is not None else dg.includes(e, parents=("line", "mdll_core"))
    L += circuit if circuit is not None else lc.free_core(e, nsel=True)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    L += lc.search(e, TARGET_S, final=(CYCLES, "taps.txt", ["v(p0)", "v(p90)"], SETTLE_NS))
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


def body():
    e = dg.env()
    measure(e, deck(e), "line_taps")


if __name__ == "__main__":
    dg.main(body)
