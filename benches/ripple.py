"""ripple: the locked transistor loop's period under supply ripple, 20 mV at 1 MHz on VDD (a stretch row).

The loop bench's own deck (benches/loop.py: mdll_core with the logic co-simulated, started as that bench starts it
at the corner), with a sine of 20 mV amplitude (40 mV peak to peak) at 1 MHz on VDD from time 0, so the loop also
acquires under ripple, and without the loop bench's 50 ps step. The run halts at the lock flag's
first rise and goes on for two ripple periods and two REF cycles more.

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
RUN_CYCLES = int(round(WINDOW / loop.REF_PERIOD)) + 2


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise dg.BenchError(f"the loop bench's deck has changed: its {what} is not found once")
    return text.replace(old, new)


def deck(e, start, t_ref_ns):
    """The loop bench's deck run RUN_CYCLES REF cycles past the lock flag's rise, with the ripple on VDD from
    time 0 and the detector's reference path held at INA (no 50 ps step)."""
    vdd = e["vdd"]
    text = loop.deck(e, start, t_ref_ns, RUN_CYCLES, supply=f"SIN({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 0)")
    return replace_once(text, "Bpdref pdref 0 V = (1 - v(ustep)) * v(ina) + v(ustep) * 2 * v(ina_d)",
                        "Bpdref pdref 0 V = v(ina)", "step")


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    ctx, _, _, start, _ = loop.model_runs(e)
    log = dg.run_ngspice(deck(e, start, loop.ref_delay_ns(start, ctx.blocks["REFBUF_PS"])), wd, "ripple",
                         stops=True)
    with open(log) as f:
        if "co-simulator input counts" in f.read():
            raise dg.BenchError("the logic was not loaded by d_cosim (see ripple.log)")
    vdd = e["vdd"]
    tab = mm.read_wrdata(os.path.join(wd, "loop.txt"))
    t = tab["time"]
    failed = loop.lock_failure(e, t, tab, RUN_CYCLES)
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
    replaced = loop.replaced_cycles(rises[1:], refs, per.mean_s)
    other = per.periods_s[~replaced]
    print(f"period_dev_pp_ps = {per.pp_s * 1e12:.3f}")
    print(f"period_dev_pp_other_ps = {(other.max() - other.min()) * 1e12:.3f}")
    print(f"period_ps = {per.mean_s * 1e12:.3f}")
    print("locked = 1")


if __name__ == "__main__":
    dg.main(body)
