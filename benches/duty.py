"""duty: DQS duty cycle before and after the duty trim, the trim logic co-simulated, one mismatch sample a run.

The core runs as a free ring (no injection) with REF at 100 MHz clocking duty_cmp; DQS drives 0.5 pF from
the 90-degree tap through dqs_buf. The divider, the select generator and the phase detector, which the row does
not name, are left out (lockcode's duty core): they load P0, P135, P180 and the line's INA and INB, not P90.
With the same mismatch draws and code, DQS duty moved by 0.013% at tt (scratch runs, 2026-12-22). The draws follow
the device order, so dqs_buf and duty_cmp here take other draws than in mdll_core under the same sample number.
A first ngspice run searches the code for the period REF / N (benches/lockcode.py, on the 20 ps step). The
second holds that band and A, and the logic's duty_trim and spread (rtl/
duty_cosim.sv, d_cosim on Icarus) set the 48 edge codes. The five-step search on DUTY_HI starts on
REF's first low phase and holds d = 0 for its first step's wait, where settling and the untrimmed window lie; the
trimmed window starts one REF cycle after the search's done (the codes take the last d at the next REF edge).
duty_cmp's averages start at VDD/2 (settled, the duty near 50%).

A code whose period the search reads more than 1% from REF / N (a line that cannot reach it) is an error.
SIGNOFF_ACODE (--at acode=A, 0 to 504) holds A: the search compares the bands at that A, so it keeps the band
whose period there lies nearest REF / N, and the trim run runs at the held A, off the target period by what that
band's code for it lies from A. A lock code near 128 or 376 leaves R1 and F4 too little room for the trim's 2d,
which R2 and R3 then take.

Prints duty_untrimmed_pct and duty_trimmed_pct (DQS high time / period, mean over 32 cycles or more), trim_code
(d), band, code (A, the held one where A is held), period_ps (P0 in the trimmed window), trimmed_period_shift_ps
(its change from the untrimmed window: the trim holds the period) and trim_done_ns; with A held, also
search_code, the code the search found for REF / N in that band.
"""
import math
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import lockcode as lc  # noqa: E402
import mdll_meas as mm  # noqa: E402

REF_PERIOD = 10e-9
CYCLES = 32
SETTLE_NS = 12.0       # the first REF edge loads the codes at 1 ns; the fine bias settles after it
TRIM_CYCLES = 48       # REF cycles allowed for the search: five steps of the logic's eight, and spare
WAIT = 8               # duty_trim's REF cycles a step (its parameter's default, as mdll_ctrl uses it)
START_NS = 8.0         # the trim's start, on REF's first low phase (REF rises at 1 ns)
CMP_SETTLE_NS = 60.0   # duty_cmp's settling to 0.1% (its budget)
# the searched code's period against REF / N: the search on the 20 ps step reads a few ps long, one band is
# about 2% of the period, and a line that cannot reach the target is off by more
PERIOD_TOL = 0.01


def core_lines(e):
    """The include of the duty core, written into the run's folder, and its (name, ports)."""
    ports, text = lc.duty_core()
    path = os.path.join(e["SIGNOFF_DIR"], lc.DUTY_CORE + ".spice")
    with open(path, "w") as f:
        f.write(text)
    return [f".include {path}"], (lc.DUTY_CORE, ports)


def held_code(e):
    """The held A from SIGNOFF_ACODE, or None; a value that is not a whole number within 0..504 is an error."""
    text = os.environ.get("SIGNOFF_ACODE")
    if not text:
        return None
    try:
        value = float(text)   # '128.0' when set by signoff's --at
    except ValueError:
        raise dg.BenchError(f"SIGNOFF_ACODE = {text}: not a number") from None
    if value != int(value) or not 0 <= value <= 504:
        raise dg.BenchError(f"SIGNOFF_ACODE = {text}: A is a whole number within 0..504")
    return int(value)


def check_search(band, code, t_search, target):
    """A searched code whose period lies more than PERIOD_TOL from the target is an error."""
    if not abs(t_search / target - 1) <= PERIOD_TOL:
        raise dg.BenchError(f"the code found (band {band}, A = {code}) runs at {t_search * 1e12:.2f} ps, not "
                            f"within {PERIOD_TOL:.0%} of {target * 1e12:.1f} ps")


def search_deck(e, acode=None):
    L = [f"* duty: code search at N = {e['nmul']}, {e['SIGNOFF_CORNER']}"]
    L += dg.includes(e, parents=("line",))
    inc, core = core_lines(e)
    L += inc
    L += lc.free_core(e, nsel=e["nmul"] == 8, core=core)
    L += [".control", "set num_threads=1", "option noinit"]
    L += lc.search(e, REF_PERIOD / e["nmul"], acode=lc.SEARCH_A if acode is None else acode)
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def cosim_lines(e, code):
    vvp = os.path.join(dg.ROOT, "build", "rtl", "duty_cosim.vvp")
    if not os.path.isfile(vvp):
        raise dg.BenchError(f"{vvp} is missing: run 'make rtl' first")
    # d_cosim lowercases its sim_args: the image goes into the run's folder under a lowercase name
    shutil.copyfile(vvp, os.path.join(e["SIGNOFF_DIR"], "duty_cosim.vvp"))
    vdd = e["vdd"]
    ins = [f"a{j}" for j in range(8, -1, -1)] + ["start", "rstn", "duty_hi", "ref"]
    outs = ["done", "busy"] + [f"d{j}" for j in range(5, -1, -1)]
    outs += [f"{dg.EDGES[k]}_{j}" for k in range(7, -1, -1) for j in range(5, -1, -1)]
    L = [f"VA{j} a{j} 0 {vdd * ((code >> j) & 1):g}" for j in range(9)]
    L.append("abr_in [" + " ".join(ins) + "] [" + " ".join(n + "_d" for n in ins) + "] adc_vdd2")
    L.append("alogic [" + " ".join(n + "_d" for n in ins) + "] [" + " ".join(n + "_d" for n in outs) +
             "] duty_logic")
    L.append("abr_out [" + " ".join(n + "_d" for n in outs) + "] [" + " ".join(outs) + "] dac_vdd")
    L.append(f".model adc_vdd2 adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)")
    L.append(f".model dac_vdd dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f "
             "t_rise=20p t_fall=20p)")
    L.append('.model duty_logic d_cosim(simulation="ivlng" sim_args=["duty_cosim.vvp"] delay=20p)')
    return L


def t_start(e):
    """Start of the trim, on REF's first low phase. The search holds d = 0 for its first WAIT REF cycles, over
    the settling and the untrimmed window, and its first decision comes CMP_SETTLE_NS after settling or later."""
    ts = START_NS * 1e-9
    first = (math.floor((ts - 1e-9) / REF_PERIOD) + 1) * REF_PERIOD + 1e-9 + (WAIT - 1) * REF_PERIOD
    if first < (SETTLE_NS + CMP_SETTLE_NS) * 1e-9:
        raise dg.BenchError("the trim's first decision comes before duty_cmp has settled")
    return ts


def untrimmed_window(e):
    """(start, length) of the untrimmed window: CYCLES + 1 periods from settling, before the first step."""
    length = (CYCLES + 1.5) * REF_PERIOD / e["nmul"]
    if SETTLE_NS * 1e-9 + length > t_start(e) + WAIT * REF_PERIOD:
        raise dg.BenchError("the untrimmed window does not end before the trim's first step")
    return SETTLE_NS * 1e-9, length


def trim_deck(e, band, code):
    vdd = e["vdd"]
    L = [f"* duty: trim run at N = {e['nmul']}, {e['SIGNOFF_CORNER']}, band {band}, A = {code}"]
    L += dg.includes(e, parents=("line",))
    inc, core = core_lines(e)
    L += inc
    L += [f"VDD VDD 0 {vdd}", f"VREF ref 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)",
          f"VNSEL NSEL 0 {vdd if e['nmul'] == 8 else 0:g}",
          f"VRSTB RSTB 0 PWL(0 0 {lc.RESET_NS}n 0 {lc.RESET_NS + 0.05:g}n {vdd})",
          "VSELEN SELEN 0 0", f"VBIASEN BIASEN 0 {vdd}",
          f"VRSTN rstn 0 PWL(0 0 0.5n 0 0.55n {vdd})"]
    ts = t_start(e)
    L.append(f"VSTART start 0 PWL(0 0 {ts:.4g} 0 {ts + 50e-12:.4g} {vdd})")
    L += [f"VB{j} BAND{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    L += cosim_lines(e, code)
    L.append(lc.core_instance({"REF": "ref", "NSEL": "NSEL", "DIV_RSTB": "RSTB", "SEL_EN": "SELEN",
                               "BIAS_EN": "BIASEN", "DUTY_HI": "duty_hi", "DQS": "dqs"}, core))
    L += [lc.CORE_IC, lc.duty_cmp_ic(vdd)]
    t_max = ts + TRIM_CYCLES * REF_PERIOD
    t_more = 2 * REF_PERIOD + (CYCLES + 3) * REF_PERIOD / e["nmul"]
    kept = ["v(dqs)", "v(p0)", "v(done)", "v(ref)"] + [f"v(d{j})" for j in range(6)]
    # only the vectors read are saved; the run keeps the simulator's trtol = 1 (set with XSPICE devices present)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(kept),
          f"stop when v(done) > {vdd / 2:g}",
          f"tran 20p {t_max:.4g} 0 20p",
          "let t_halt = time[length(time) - 1]",
          f"if t_halt < {t_max - 1e-9:.4g}",
          "  delete all",
          f"  let t_end = t_halt + {t_more:.4g}",
          "  stop when time > $&t_end",
          "  resume",
          "end",
          "wrdata duty.txt " + " ".join(kept),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", ts


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    vdd = e["vdd"]
    held = held_code(e)
    log = dg.run_ngspice(search_deck(e, held), wd, "duty_search")
    band, found, t_search = lc.found(log)
    if held is None:
        check_search(band, found, t_search, REF_PERIOD / e["nmul"])
    code = found if held is None else held
    text, ts = trim_deck(e, band, code)
    dg.run_ngspice(text, wd, "duty", stops=True)
    with open(os.path.join(wd, "duty.log")) as f:
        if "co-simulator input counts" in f.read():
            raise dg.BenchError("the logic was not loaded by d_cosim (see duty.log)")
    tab = mm.read_wrdata(os.path.join(wd, "duty.txt"))
    t = tab["time"]
    done = mm.crossings(t, tab["v(done)"], vdd, "rise", start=ts)
    if done.size == 0:
        raise dg.BenchError(f"the trim did not finish within {TRIM_CYCLES} REF cycles")
    # the codes take the last d one REF edge after done; one more REF cycle for the bias
    t_trim = done[0] + 1.5 * REF_PERIOD
    t0, length = untrimmed_window(e)
    untrimmed = mm.duty(t, tab["v(dqs)"], vdd, CYCLES, start=t0, window=length)
    trimmed = mm.duty(t, tab["v(dqs)"], vdd, CYCLES, start=t_trim)
    p_un = mm.period(t, tab["v(p0)"], vdd, CYCLES, start=t0, window=length)
    p_tr = mm.period(t, tab["v(p0)"], vdd, CYCLES, start=t_trim)
    i = t.size - 1
    bits = [int(tab[f"v(d{j})"][i] > vdd / 2) for j in range(6)]
    d = sum(b << j for j, b in enumerate(bits)) - (64 if bits[5] else 0)
    print(f"duty_untrimmed_pct = {untrimmed.mean_pct:.3f}")
    print(f"duty_trimmed_pct = {trimmed.mean_pct:.3f}")
    print(f"trim_code = {d}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"period_ps = {p_tr.mean_s * 1e12:.3f}")
    print(f"trimmed_period_shift_ps = {(p_tr.mean_s - p_un.mean_s) * 1e12:.3f}")
    print(f"trim_done_ns = {done[0] * 1e9:.1f}")
    if held is not None:
        print(f"search_code = {found}")


if __name__ == "__main__":
    dg.main(body)
