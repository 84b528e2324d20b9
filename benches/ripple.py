"""ripple: the locked transistor loop's period under supply ripple, 20 mV at 1 MHz on VDD (a stretch row).

The loop bench's own deck (benches/loop.py: mdll_core with the logic co-simulated, from the corner's preset
codes), with a sine of 20 mV amplitude (40 mV peak to peak) at 1 MHz on VDD from time 0, so the loop also
acquires under ripple. The run halts at the lock flag's first rise and goes on for two ripple periods and two
REF cycles more.

Prints period_dev_pp_ps (largest minus smallest cycle period at P0 over the two ripple periods from the lock
flag's first rise), period_dev_pp_other_ps (the same without the replaced cycles, the ones ending at an edge
injected from REF), period_ps, lock_drops and locked (1 when the flag never fell and the select window was
open at REFB's edge in the first 32 REF cycles, as the loop bench requires); an unlocked run prints locked = 0
and no period figures.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import loop  # noqa: E402
import mdll_meas as mm  # noqa: E402

AMPLITUDE = 0.02
FREQUENCY = 1e6
WINDOW = 2 / FREQUENCY


def deck(e):
    vdd = e["vdd"]
    text = loop.deck(e)
    supply = f"VDD VDD 0 {vdd}\n"
    if text.count(supply) != 1 or text.count("\n.control\n") != 1:
        raise dg.BenchError("the loop bench's deck has changed: its supply or control lines are not found")
    text = text.replace(supply, f"VDD VDD 0 SIN({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 0)\n")
    text = text[:text.index("\n.control\n") + 1]
    t_more = WINDOW + 2 * loop.REF_PERIOD
    # the transient's own stop leaves room for the window after the latest lock; without a lock by the loop
    # bench's TSTOP_US the run halts there and is not resumed
    t_acq = loop.TSTOP_US * 1e-6
    L = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         f"stop when v(lock) > {vdd / 2:g}",
         f"stop when time > {t_acq:g}",
         f"tran 20p {t_acq + t_more + 10e-9:g} 0 20p uic",
         "let t_halt = time[length(time) - 1]",
         f"if t_halt < {t_acq - 1e-9:g}",
         "  delete all",
         f"  let t_end = t_halt + {t_more:g}",
         "  stop when time > $&t_end",
         "  resume",
         "end",
         "wrdata ripple.txt v(ref) v(p0) v(lock) v(sel_en) v(xcore.sel) v(xcore.refb)",
         "quit", ".endc", ".end"]
    return text + "\n".join(L) + "\n"


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    dg.run_ngspice(deck(e), wd, "ripple", stops=True)
    with open(os.path.join(wd, "ripple.log")) as f:
        if "co-simulator input counts" in f.read():
            raise dg.BenchError("the logic was not loaded by d_cosim (see ripple.log)")
    vdd = e["vdd"]
    tab = mm.read_wrdata(os.path.join(wd, "ripple.txt"))
    t = tab["time"]
    failed = loop.lock_failure(e, t, tab)
    if not failed:
        t0 = mm.crossings(t, tab["v(lock)"], vdd, "rise")[0]
        if t0 + WINDOW > t[-1]:
            failed = f"the run ends {(t0 + WINDOW - t[-1]) * 1e9:.1f} ns short of two ripple periods after lock"
    if failed:
        print(f"note: not locked: {failed}", file=sys.stderr)
        print("locked = 0")
        return
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t0, window=WINDOW)
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t0, window=WINDOW)
    per = mm.period_from_edges(rises, int(WINDOW / loop.REF_PERIOD) * e["nmul"] - 2)
    ends = rises[1:]
    replaced = np.zeros(per.periods_s.size, dtype=bool)
    for r in refs:
        replaced[np.argmin(np.abs(ends - r))] = True
    other = per.periods_s[~replaced]
    print(f"period_dev_pp_ps = {per.pp_s * 1e12:.3f}")
    print(f"period_dev_pp_other_ps = {(other.max() - other.min()) * 1e12:.3f}")
    print(f"period_ps = {per.mean_s * 1e12:.3f}")
    print("locked = 1")


if __name__ == "__main__":
    dg.main(body)
