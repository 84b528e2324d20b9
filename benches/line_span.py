import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import line_codes as lcod  # noqa: E402
import mdll_meas as mm  # noqa: E402

UNIT = "@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]"
FIRST_STOP_NS = 48.0    # band 0's A = 0 run: 11.5 cycles of 4.2 ns, past ss at -40 C


def unit_deck(e):
    """bias_beta's unit current at band 31 (DC, the ring held open by SEL)."""
    L = ["* line_span: the bias unit current"] + lcod.circuit(e, dg.code_sources([63] * 8, e["vdd"]), e["vdd"])
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"save {UNIT}"] + lcod.band_lines(31, e["vdd"])
    L += ["dc VREF 0 0 1", f"wrdata unit.txt {UNIT}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def body():
    e = dg.env()
    wd, vdd = e["SIGNOFF_DIR"], e["vdd"]
    with dg.phase("unit"):
        dg.run_ngspice(unit_deck(e), wd, "line_unit")
    tab = mm.read_table(os.path.join(wd, "unit.txt"))
    if len(tab) != 1:
        raise mm.MeasError(f"unit.txt: {len(tab)} rows, one expected")
    unit = abs(float(tab[UNIT][0]))

    # line_codes' period session alone: every band at A = 0 and 504, no code steps
    text, names = lcod.tran_deck(e, [(b, lcod.band_runs(b)) for b in lcod.BANDS],
                                 first_stop_ns=FIRST_STOP_NS)
    with dg.phase("periods"):
        dg.run_ngspice(text, wd, "line_span")
    rings = {(b, name): lcod.read_ring(wd, f"b{b:02d}_{name}", vdd)[1] for b, name, _, _ in names}
    ends = [tuple(mm.window_mean(rings[(b, name)], *lcod.LONG)[0] for name in ("a0", "a504")) for b in lcod.BANDS]

    # each target apart, then the row's figure
    cover = {n: mm.cover_margin_pct(ends, t) for n, t in lcod.TARGETS.items()}
    print(f"cover_n8_pct = {cover[8]:.3f}")
    print(f"cover_n6_pct = {cover[6]:.3f}")
    print(f"cover_margin_pct = {min(cover.values()):.3f}")
    print(f"overlap_min_pct = {mm.overlap_min_pct(ends):.3f}")
    print(f"fine_range_min_ps = {min(t0 - t5 for t0, t5 in ends) * 1e12:.3f}")
    print(f"t_min_ps = {min(t5 for _, t5 in ends) * 1e12:.2f}")
    print(f"t_max_ps = {max(t0 for t0, _ in ends) * 1e12:.2f}")
    print(f"unit_ua = {unit * 1e6:.3f}")


if __name__ == "__main__":
    dg.main(body)
