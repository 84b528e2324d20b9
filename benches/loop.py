"""loop: the whole MDLL on transistors at one corner and N, with the logic co-simulated (d_cosim on Icarus).

The model (benches/model.py) runs first at the corner: the blocks measured, the line fitted from its block runs
alone, and the injection excess measured. It finds where the count search leaves the loop (the search's band and
the code at which the free ring runs at the target period, search_band and search_a) and pulls in from there with
the trim held at 0 (model_lock_*; model_spe_ps and model_replaced_pp_ps over its 32 REF cycles after the lock
flag, read as spe_ps and dj_pp_ps below). At a PULL_IN corner (tt) mdll_core (every analog block as transistors)
starts in that band at the code where the search's worst accepted count leaves it, on the slow side (review R32:
handover_period_ps, handover_lsb from the search's code), with a phase error of its own (START_PHASE_PS), so that
the transistor loop must pull in and lock within the run; at the other corners it starts at the model's lock
code, with the model's INB - INA as its phase (the specification's two runs: the model's pull-in, the transistors
started at the lock code). The DC
operating point holds the bias up and the start codes on the blocks' inputs, the ring is launched from its stage
nodes, and the logic (mdll_ctrl) starts warm from the same codes (no bias settle, the band search skipped, the trim
held at 0 by the straps). The deck hands the blocks' inputs to the logic once its reset has ended, and the logic
reads the divider's state and sel_gen's INJ from the core, so the count and the count's loss of lock are live.
The divider and the select window start on a REF rising edge; from there the logic acquires as after a search:
1 LSB steps until the first sign alternation, then the locked gear, and the lock flag rises after its own count
of injected REF cycles.
lock_a (the window's mean of A + frac/16) is the transistors' lock code; lock_code_diff_ps is the fitted line's
period at the model's lock code less its period there, in magnitude; step_traj_diff_lsb is the largest difference
of the accumulator after the step, transistors against the model, each against its own mean before the step, over
the step_traj_cycles REF cycles both records hold.

The measuring window is those 32 REF cycles, ending at the flag's rise. At the first step-clock edge after the
rise (the middle of REF's high time, when INA is steady) the detector's reference input is delayed by a 50 ps
step: the detector reads INA through a switch from a direct copy to a copy through an ideal 50 ps line, while INA
keeps its load (a second bbpd_sa on its own supply); the injected edge is not moved. The run ends a count of REF
cycles after the flag's rise: the model's settling after the same step, 1.3 times, and the 32 cycles the settling
must hold (model/settle.py), at most STEP_CYCLES. Without a rise the run ends at LOCK_MAX_US.

Prints, over the window: spe_ps (mean period of the replaced cycles minus the mean of the others, magnitude),
dj_pp_ps (largest minus smallest cycle period at P0), power_mw (mean supply power of the transistor blocks) and
power_NAME_mw for each of mdll_core's blocks (each fed by a supply source of its own),
a_mean, period_ps, dither_err_ps (largest cycle's deviation from the window's mean period, only where an edge code
crossed a binary boundary in the window), trim_code (the largest difference between an edge code and the plain
spread of A, at the window's end and at the run's end: 0 while the duty trim is held at 0), locked, lock_drops
(falls of the lock flag from its first rise to the run's end, the step included); after the step settle_ns (time
from the step until the accumulator, A + frac/16 sampled once a REF cycle, stays within +-2 LSB of its new mean
for 32 cycles; the new mean is that of the run's last 32 cycles: model/settle.py, the model's own definition),
step_a_shift (new mean minus the window's), settle_model_ns (the model's settling after the same step) and
settle_mismatch_pct (abs(model - transistors) / transistors). A record in which the accumulator does not settle
gives settle_least_ns instead of settle_ns: the least settling it allows, from the first cycle after which the
accumulator stays within the band to the record's end. Where that reaches the model's settling SETTLE_MARGIN
times (every record not cut at STEP_CYCLES) settle_mismatch_pct is the least mismatch it allows, a lower bound
(a note says so) that fails the agreement row; a record cut shorter gives no figure. Then short_pulses (P0
pulses under 40% of the period in force from the first select window on) and min_pulse_pct; the start point
(start_band, start_a, start_frac, start_phase_ps). locked is 1 only when the lock flag rose, the window holds
enough edges, the select window was open when REFB's edge reached mux_front in every REF cycle of it (else the
ring's own edge or SEL's rise, not REF, makes the edge), and the flag never fell to the run's end. Otherwise the
bench prints locked = 0 and the pulse figures, with the reason on stderr, and no window figures.
"""
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from model import settle as ms  # noqa: E402
import mdll_meas as mm  # noqa: E402

REF_PERIOD = 10e-9
RSTN_NS = 1.0
WINDOW_CYCLES = 32     # the lock flag's count (the logic's GEAR register at reset)
LOCK_MAX_US = 1.5      # the run ends here when the lock flag has not risen ('Design failures': the pull-in at ss)
STEP_PS = 50.0
STEP_AT_NS = 4.5       # step-clock edge after REF's rising edge at 50% duty: the middle of INA's high time
REF_EDGE_PS = 50.0     # REF's rise and fall at ref_buf's input
STEP_CYCLES = 100      # at most this many REF cycles from the lock flag's rise to the run's end
SETTLE_MARGIN = 1.3    # the run after the step covers the model's settling times this
HAND_NS = 1.0          # the blocks' inputs go to the logic this long after its reset ends
PULL_IN = ("tt",)      # corners whose transistor loop starts where the count search leaves it
START_PHASE_PS = 100.0 # the pull-in start's own phase error: the ring's edge this much later than in lock
HANDOVER_COUNTS = {8: 2, 6: 1}  # the search hands injection a count this close to 32 N (band_search, review R32)


HANDED = ["nsel", "bias_en"] + [f"band{j}" for j in range(5)] + \
    [f"{edge}_{j}" for k in range(1, 5) for edge in (f"r{k}", f"f{k}") for j in range(6)]


def start_values(start, nmul):
    """The logic's outputs that the blocks see at the operating point, from the start point: bias up, the start
    band and the plain spread of A (trim 0)."""
    v = {"nsel": int(nmul == 8), "bias_en": 1}
    v.update({f"band{j}": (start["band"] >> j) & 1 for j in range(5)})
    for edge, c in zip(dg.EDGES, dg.spread(start["a"])):
        v.update({f"{edge.lower()}_{j}": (c >> j) & 1 for j in range(6)})
    return v


def cosim_lines(e, start, t_ref_ns):
    vvp = os.path.join(dg.ROOT, "build", "rtl", "mdll_cosim.vvp")
    if not os.path.isfile(vvp):
        raise dg.BenchError(f"{vvp} is missing: run 'make rtl' first")
    # ngspice lowercases d_cosim's sim_args, so a path with capitals (a clone in a folder named by mktemp) is not
    # found: the image is copied into this run's own folder under a lowercase name
    shutil.copyfile(vvp, os.path.join(e["SIGNOFF_DIR"], "mdll_cosim.vvp"))
    vdd = e["vdd"]
    band, a, frac = start["band"], start["a"], start["frac"]
    # trim_run and duty_hi tied low: trim held at 0; the divider's Q and Johnson state and sel_gen's INJ from the
    # core, so that the count's loss of lock is live
    ties = ["trim_run", "duty_hi_in"]
    ins = ["inj"] + [f"pw{j}" for j in range(4, -1, -1)] + ties + ["dj3", "dj2", "dj1", "dj0", "divq"] + \
        [f"pa{j}" for j in range(8, -1, -1)] + [f"pb{j}" for j in range(4, -1, -1)] + \
        ["nsel_in", "rstn", "early", "ref"]
    outs = ["frac3", "frac2", "frac1", "frac0"] + [f"a{j}" for j in range(8, -1, -1)] + \
           ["end_stop", "gear_fast", "lock", "bias_en", "div_rstb", "sel_en", "nsel"]
    for k in range(4, 0, -1):
        outs += [f"f{k}_{j}" for j in range(5, -1, -1)] + [f"r{k}_{j}" for j in range(5, -1, -1)]
    outs += [f"band{j}" for j in range(4, -1, -1)]
    L = [f"VPA{j} pa{j} 0 {vdd * ((a >> j) & 1):g}" for j in range(9)]
    L += [f"VPB{j} pb{j} 0 {vdd * ((band >> j) & 1):g}" for j in range(5)]
    # warm start: bit 0, then the fraction in bits 1 to 4
    warm = 1 | (frac << 1)
    L += [f"VPW{j} pw{j} 0 {vdd * ((warm >> j) & 1):g}" for j in range(5)]
    L.append("VTIE tie_lo 0 0")
    L += [f"VNS nsel_in 0 {vdd if e['nmul'] == 8 else 0:g}",
          f"VRST rstn 0 PWL(0 0 {RSTN_NS}n 0 {RSTN_NS + 0.05}n {vdd})"]
    L.append("abr_in [" + " ".join("tie_lo" if n in ties else n for n in ins) + "] [" +
             " ".join(n + "_d" for n in ins) + "] adc_vdd2")
    L.append("alogic [" + " ".join(n + "_d" for n in ins) + "] [" + " ".join(n + "_d" for n in outs) +
             "] mdll_logic")
    L.append("abr_out [" + " ".join(n + "_d" for n in outs) + "] [" +
             " ".join(n + "_l" if n in HANDED else n for n in outs) + "] dac_vdd")
    # HAND OVER
    # d_cosim's outputs read 0 at the operating point and the bias is off until the logic's reset ends (its second
    # REF edge), so the blocks see the start values until HAND_NS after that edge and the logic's own outputs from
    # then on; the two agree there (the logic holds the same straps)
    t_hand = t_ref_ns + REF_PERIOD * 1e9 + HAND_NS
    L.append(f"VHAND hand 0 PWL(0 0 {t_hand:.4f}n 0 {t_hand + 0.05:.4f}n 1)")
    for n, bit in start_values(start, e["nmul"]).items():
        L.append(f"B_{n} {n} 0 V = v(hand) * v({n}_l) + (1 - v(hand)) * {vdd * bit:g}")
    L.append(f".model adc_vdd2 adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)")
    L.append(f".model dac_vdd dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1f "
             "t_rise=20p t_fall=20p)")
    L.append('.model mdll_logic d_cosim(simulation="ivlng" sim_args=["mdll_cosim.vvp"] delay=20p)')
    return L, t_hand


def core_with_pd_step(wd):
    """mdll_core's netlist with the detector's reference input brought out: a copy named mdll_core_pdstep in the
    run folder, with INA and PDREF added to its ports and the detector's INA pin on PDREF, and the VDD port split
    into one port a block, VDD_NAME in the order of SUPPLY_BLOCKS."""
    path = os.path.join(dg.ROOT, "build", "netlist", "mdll_core.spice")
    if not os.path.isfile(path):
        raise dg.BenchError(f"{path} is missing: run 'make netlist' first")
    lines = []
    with open(path) as f:
        for line in f.read().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    head = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt mdll_core ")]
    pd = [i for i, l in enumerate(lines) if l.split()[:3] == ["xpd", "INA", "INB"]]
    if len(head) != 1 or len(pd) != 1:
        raise dg.BenchError("mdll_core's netlist has no single .subckt line and detector 'xpd INA INB'")
    lines[pd[0]] = lines[pd[0]].replace("xpd INA INB", "xpd PDREF INB", 1)
    # each block on a supply port of its own, for the power by block
    blocks = []
    for i, l in enumerate(lines):
        tok = l.split()
        if tok and tok[0].lower().startswith("x") and len(tok) > 3 and tok[-3] == "VDD":
            name = tok[0][1:].lower()
            lines[i] = " ".join(tok[:-3] + [f"VDD_{name}"] + tok[-2:])
            blocks.append(name)
    if sorted(blocks) != sorted(SUPPLY_BLOCKS):
        raise dg.BenchError(f"mdll_core's blocks on VDD are {sorted(blocks)}, not {sorted(SUPPLY_BLOCKS)}")
    ports = lines[head[0]].split()
    if ports.count("VDD") != 1:
        raise dg.BenchError("mdll_core's ports hold no single VDD")
    ports[ports.index("VDD"):ports.index("VDD") + 1] = [f"VDD_{name}" for name in SUPPLY_BLOCKS]
    lines[head[0]] = " ".join([".subckt", "mdll_core_pdstep"] + ports[2:] + ["INA", "PDREF"])
    out = os.path.join(wd, "mdll_core_pdstep.spice")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out


def pd_step_lines(vdd, t_ref_ns, duty=50.0):
    """The detector's reference path: INA (loaded by a second bbpd_sa on its own supply, so its load is the
    detector's) copied to PDREF directly, or through an ideal 50 ps line from the step on. The step is set once,
    at the first step-clock edge (STEP_AT_NS after REF's rise, scaled with REF's duty) after the lock flag rose."""
    t_ck = t_ref_ns + STEP_AT_NS * duty / 50
    return [
        f"VDDL vddl 0 {vdd}",
        "Xpdload ina 0 pdload_early vddl 0 bbpd_sa",
        "Eina ina_c 0 ina 0 1",
        "Rina ina_c ina_t 50",
        f"Tina ina_t 0 ina_d 0 Z0=50 TD={STEP_PS:g}p",
        "Rinad ina_d 0 50",
        "Bpdref pdref 0 V = (1 - v(ustep)) * v(ina) + v(ustep) * 2 * v(ina_d)",
        f"VCKS cks 0 PULSE(0 {vdd} {t_ck}n 50p 50p 4.95n 10n)",
        f"VONE one 0 {vdd}",
        "abr_step [lock cks one] [lock_s cks_s one_s] adc_vdd2",
        "astep1 lock_s cks_s NULL NULL q1_s NULL dff_step",
        "astep2 one_s q1_s NULL NULL q2_s NULL dff_step",
        "abr_ustep [q2_s] [ustep] dac_step",
        ".model dff_step d_dff(clk_delay=10p rise_delay=10p fall_delay=10p)",
        ".model dac_step dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)",
    ]


def ref_delay_ns(start, refbuf_ps):
    """REF's first rising edge: the ring is launched at t = 0 from its stage nodes (stage 1's input high, every
    stage output low), its own edge at the mux; in lock that edge comes the start point's INB - INA after REFB's,
    which follows REF by the REF buffer's delay. REF's edges are placed there, one REF period on."""
    return REF_PERIOD * 1e9 - (start["phase_ps"] + refbuf_ps) * 1e-3


# mdll_core's blocks, each fed by a supply source of its own for the power by block. A 0 V source in series with
# each block instead ran the deck 9% slower (the first 300 ns at tt, N = 8, the same iterations); separate sources
# cost 1%.
SUPPLY_BLOCKS = ["ref", "bias", "line", "div", "sel", "pd", "dqs", "duty"]
SUPPLY_CURRENTS = [f"i(vdd_{name})" for name in SUPPLY_BLOCKS]

# the multiplexer's select inverter output in the drawn line's extraction (layout/mux_front.tcl)
SELB = "xcore.xline.xmux_selb"


def ref_duty():
    """REF's duty cycle in percent at its mid-swing, from SIGNOFF_REF_DUTY (--at ref_duty=D, default 50: the
    sign-off's); 45 and 55 are the review's runs (R34)."""
    raw = os.environ.get("SIGNOFF_REF_DUTY") or "50"
    try:
        duty = float(raw)
    except ValueError:
        duty = None
    if duty is None or not 30 <= duty <= 70:
        raise dg.BenchError(f"SIGNOFF_REF_DUTY = {raw}: a duty cycle of 30 to 70% expected")
    return duty


def ref_source(vdd, t_ref_ns, duty):
    """REF at ref_buf's input: finite edges, high for duty % of the period between its mid-swing points."""
    high_ns = duty / 100 * REF_PERIOD * 1e9 - REF_EDGE_PS * 1e-3
    return f"VREF REF 0 PULSE(0 {vdd} {t_ref_ns:.4f}n {REF_EDGE_PS:g}p {REF_EDGE_PS:g}p {high_ns:.4g}n 10n)"


def deck(e, start, t_ref_ns, step_cycles, supply=None):
    """The loop deck; supply is the supply sources' value (default the corner's VDD)."""
    vdd = e["vdd"]
    wd = e["SIGNOFF_DIR"]
    duty = ref_duty()
    L = [f"* loop: transistor MDLL, {e['SIGNOFF_CORNER']}, N = {e['nmul']}"]
    L += dg.includes(e, parents=("line",))
    L.append(f".include {core_with_pd_step(wd)}")
    L += [f"VDD_{name} vdd_{name} 0 {supply or vdd}" for name in SUPPLY_BLOCKS]
    L.append(ref_source(vdd, t_ref_ns, duty))
    logic, t_hand = cosim_lines(e, start, t_ref_ns)
    L += logic
    L += pd_step_lines(vdd, t_ref_ns, duty)
    codes = [f"{edge}_{j}" for k in range(1, 5) for edge in (f"r{k}", f"f{k}") for j in range(6)]
    L.append("Xcore REF nsel div_rstb sel_en bias_en " + " ".join(f"band{j}" for j in range(5)) + " " +
             " ".join(codes) + " early duty_hi dj0 dj1 dj2 dj3 divq inj dqs dqsb " + " ".join(dg.TAPS) +
             " " + " ".join(f"vdd_{name}" for name in SUPPLY_BLOCKS) + " 0 ina pdref mdll_core_pdstep")
    # the operating point with the stage outputs held low (stage 1's input high), released at t = 0
    L.append(".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0")
    # The run ends by counts of REF cycles: at the lock flag's first rise the transient halts and resumes for
    # step_cycles more; without a rise it ends at LOCK_MAX_US.
    t_more = step_cycles * REF_PERIOD
    # the default solver, not KLU: KLU's time step collapsed at ss with the ring stalled in a select window
    # ('Design failures')
    # trtol stays at the 1 that ngspice sets with XSPICE devices. On the first 300 ns at tt, N = 8, xtrtol=7 cut
    # the CPU by 35% but put P0's edges 4.5 ps late on average, and xtrtol=2 changed the detector's decisions
    # from REF cycle 13 on ('Design failures', faster time-step options)
    kept = ["v(ref)", "v(p0)", "v(lock)", "v(sel_en)", "v(xcore.sel)", f"v({SELB})", "v(xcore.refb)",
            "v(ustep)", "v(hand)"] + [f"v(a{j})" for j in range(9)] + [f"v(frac{j})" for j in range(4)]
    kept += SUPPLY_CURRENTS
    # Only the vectors read are saved. With every node kept, a run held about 4 GB by the lock flag's rise, and
    # the CI's parallel loop runs ran the machine out of memory ('Design failures').
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "save " + " ".join(kept + [f"v({n})" for n in codes]),
          # the transient's end leaves room for the step's cycles after a lock as late as LOCK_MAX_US; without
          # a rise it halts at LOCK_MAX_US and ends there
          f"stop when v(lock) > {vdd / 2:g}",
          f"stop when time > {LOCK_MAX_US * 1e-6:g}",
          f"tran 20p {LOCK_MAX_US * 1e-6 + t_more + 1e-8:g} 0 20p",
          "let t_halt = time[length(time) - 1]",
          # the transient's CPU seconds to the flag's rise (or the run's halt), for the bench's minutes
          "rusage trantime",
          f"if t_halt < {LOCK_MAX_US * 1e-6 - 1e-9:g}",
          "  delete all",
          f"  let t_end = t_halt + {t_more:g}",
          "  stop when time > $&t_end",
          "  resume",
          "end",
          "wrdata loop.txt " + " ".join(kept),
          # time points and CPU seconds into loop.log, for the bench's minutes
          "rusage all",
          # the edge codes 5 ns before the lock flag's rise and before the run's end (they change only on
          # REF's rising edge), printed one bit a line for trim_code; a failed measure prints -1
          "let t_c1 = t_halt - 5e-9",
          "let t_c2 = time[length(time) - 1] - 5e-9",
          f"foreach n {' '.join(codes)}",
          "  let cv1 = -1",
          "  let cv2 = -1",
          "  meas tran cv1 find v($n) at=$&t_c1",
          "  meas tran cv2 find v($n) at=$&t_c2",
          "  echo codebit 1 $n $&cv1",
          "  echo codebit 2 $n $&cv2",
          "end",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def print_deck_minutes(log):
    """The transistor deck's analysis minutes to the lock flag's rise and after it (the step's record), from the
    two 'Transient analysis time' lines of the deck's log; a log without both is an error."""
    with open(log) as f:
        times = [float(l.split("=")[1]) for l in f if l.startswith("Transient analysis time")]
    if len(times) < 2:
        raise dg.BenchError(f"{log}: {len(times)} 'Transient analysis time' lines, 2 expected")
    print(f"cpu_min_deck_to_flag = {times[0] / 60:.2f}")
    print(f"cpu_min_deck_record = {(times[-1] - times[0]) / 60:.2f}")


def codes_from_log(log):
    """{1: [8 codes], 2: [8 codes]}: the edge codes at the window's end (1) and the run's end (2), from the
    deck's 'codebit' lines; a missing or failed bit is a BenchError."""
    bits = {}
    with open(log) as f:
        for line in f:
            w = line.split()
            if len(w) == 4 and w[0] == "codebit":
                bits[(int(w[1]), w[2].upper())] = float(w[3])
    out = {}
    for k in (1, 2):
        codes = []
        for edge in dg.EDGES:
            c = 0
            for j in range(6):
                v = bits.get((k, f"{edge}_{j}"))
                if v is None or v < 0:
                    raise dg.BenchError(f"code bit {edge}_{j} not measured at sample {k} (loop.log)")
                c |= (v > 0.5) << j
            codes.append(c)
        out[k] = codes
    return out


def accumulator(t, tab, vdd):
    """A + frac/16 as a function of time (the logic's outputs through the bridges)."""
    a = sum((tab[f"v(a{j})"] > vdd / 2).astype(int) << j for j in range(9))
    frac = sum((tab[f"v(frac{j})"] > vdd / 2).astype(int) << j for j in range(4))
    return a, a + frac / 16.0


def per_cycle(t, acc, refs):
    """The accumulator once a REF cycle, half a cycle after REF's rise, dated at that rise."""
    refs = refs[refs + REF_PERIOD / 2 < t[-1]]
    return refs, acc[np.searchsorted(t, refs + REF_PERIOD / 2)]


def settling(t, acc, refs, t_step):
    """Settling after the step by the one definition the model uses (model/settle.py), on the accumulator
    sampled once a REF cycle (half a cycle after REF's rise, dated at that rise). Returns (settle_s, new mean);
    a record that cannot give it raises MeasError."""
    refs, x = per_cycle(t, acc, refs)
    try:
        settle = ms.settle_time(refs, x, t_step)
    except ms.SettleError as err:
        raise mm.MeasError(str(err))
    return settle, x[-ms.TAIL:].mean()


def trajectory_diff(t, acc, refs, t_step, model_step):
    """Largest difference (LSB) between the transistors' and the model's accumulator over the REF cycles after
    the step that both records hold, each taken against its own mean over the HOLD cycles before the step, and the
    number of cycles compared. model_step is (t_s, acc, t_step_s) of the model's run, one sample a REF cycle."""
    refs, x = per_cycle(t, acc, refs)
    t_m, x_m, t_step_m = (np.asarray(v, dtype=float) for v in model_step)
    pairs = []
    for tt, xx, ts in ((refs, x, t_step), (t_m, x_m, t_step_m)):
        before = np.flatnonzero(tt < ts)[-ms.HOLD:]
        after = np.flatnonzero(tt >= ts)
        if before.size < ms.HOLD or after.size == 0:
            raise mm.MeasError(f"{before.size} REF cycles before the step and {after.size} after it in a record")
        pairs.append(xx[after] - xx[before].mean())
    n = min(p.size for p in pairs)
    return float(np.abs(pairs[0][:n] - pairs[1][:n]).max()), n


def least_settling(t, acc, refs, t_step):
    """The least settling time (s) that a record showing none allows: from the first REF cycle after the step
    from which the accumulator stays within the band of the record's new mean to the record's end (a hold that
    runs past the end counted as held), or from the cycle after the end. A longer record with the same new mean
    cannot settle earlier. Raises MeasError when the record is too short for a new mean."""
    refs, x = per_cycle(t, acc, refs)
    after = np.flatnonzero(refs >= t_step)
    if after.size < ms.TAIL + ms.HOLD:
        raise mm.MeasError(f"{after.size} REF cycles after the step, {ms.TAIL + ms.HOLD} needed for a bound")
    outside = np.flatnonzero(np.abs(x - x[-ms.TAIL:].mean()) > ms.BAND_LSB)
    last_out = outside[-1] if outside.size else after[0] - 1
    if last_out + 1 < x.size:
        return refs[max(last_out + 1, after[0])] - t_step
    return refs[-1] + REF_PERIOD - t_step


def mismatch_bound_pct(model_ns, least_ns):
    """The least settle mismatch (%) against the model that a transistor settling of at least least_ns allows,
    or None when the record is too short to tell: least_ns must reach the model's settling SETTLE_MARGIN times,
    as every record not cut at STEP_CYCLES does."""
    if least_ns < model_ns * SETTLE_MARGIN:
        return None
    return (least_ns - model_ns) / least_ns * 100


def settle_bound(t, acc, refs, t_step, model_ns):
    """Prints the least settling and, where it tells, the least mismatch as settle_mismatch_pct, for a record in
    which the accumulator did not settle."""
    try:
        least_ns = least_settling(t, acc, refs, t_step) * 1e9
    except mm.MeasError as err:
        print(f"note: settle_mismatch_pct not measured: {err}", file=sys.stderr)
        return
    print(f"settle_least_ns = {least_ns:.1f}")
    if model_ns is None:
        print("note: settle_mismatch_pct not measured: the model gave no settling", file=sys.stderr)
        return
    print(f"settle_model_ns = {model_ns:.1f}")
    bound = mismatch_bound_pct(model_ns, least_ns)
    if bound is None:
        print(f"note: settle_mismatch_pct not measured: the record, cut at {STEP_CYCLES} REF cycles, allows a "
              f"settling of {least_ns:.1f} ns, within {SETTLE_MARGIN} times the model's", file=sys.stderr)
        return
    print(f"settle_mismatch_pct = {bound:.2f}")
    print(f"note: settle_mismatch_pct is a lower bound: the transistors settled no earlier than {least_ns:.1f} ns "
          "after the step (settle_least_ns), if the accumulator's new mean is that of the record's last "
          f"{ms.TAIL} cycles", file=sys.stderr)


def model_runs(e):
    """The model at this corner and N (benches/model.py, which measures the blocks at the corner first): where the
    count search leaves the loop, the model's pull-in and lock from there, the transistors' start (the search's
    start with a phase error of its own at a PULL_IN corner, the model's lock code elsewhere) and the model's step
    run from the transistors' start. Returns (ctx, search, lock, start, step), step being (settle_ns, t_s, acc,
    t_step_s) or None with the reason printed."""
    from benches import model as mb
    from model import fit, run as mr
    nmul = e["nmul"]
    errors = (dg.BenchError, fit.FitError, mr.ModelError, ms.SettleError, mm.MeasError)
    try:
        with dg.phase("model_fit"):
            ctx = mb.Context(e, [nmul])
        with dg.phase("model_start"):
            search = mb.search_start(ctx, nmul)
        with dg.phase("model_runs"):
            lock = mb.model_lock(ctx, nmul, search)
    except errors as err:
        raise dg.BenchError(f"the model's pull-in: {err}")
    if e["SIGNOFF_CORNER"] in PULL_IN:
        start = {"band": search["band"], "a": handover_code(ctx, nmul, search), "frac": int(search["frac"]),
                 "phase_ps": lock["phase_ps"] + START_PHASE_PS}
    else:
        start = {"band": lock["band"], "a": lock["a_int"], "frac": lock["frac"], "phase_ps": lock["phase_ps"]}
    try:
        with dg.phase("model_runs"):
            step = mb.settle_run(ctx, nmul, start)
    except errors as err:
        step = None
        print(f"note: the model's settling not measured: {err}", file=sys.stderr)
    return ctx, search, lock, start, step


def handover_code(ctx, nmul, search):
    """The code at which the search's worst accepted count leaves the loop on the slow side: the line alone's
    code for REF / N in the search's band (search['a']) moved by the fitted line's codes between that period and
    32 REF periods over (32 N - HANDOVER_COUNTS), the longest period such a count allows."""
    band = search["band"]
    slow = 32 * REF_PERIOD / (32 * nmul - HANDOVER_COUNTS[nmul])
    a_target, a_slow = ctx.line.lock_code(band, REF_PERIOD / nmul), ctx.line.lock_code(band, slow)
    if a_target is None or a_slow is None:
        raise dg.BenchError(f"the fitted line holds no code for {slow * 1e12:.2f} ps in band {band}: "
                            "no hand-over start")
    a = int(round(search["a"] + a_slow - a_target))
    if not 0 <= a <= 504:
        raise dg.BenchError(f"the hand-over start A = {a} lies outside band {band}'s codes")
    print(f"handover_period_ps = {slow * 1e12:.2f}")
    print(f"handover_lsb = {a - int(search['a'])}")
    return a


def step_cycles_for(settle_model_ns):
    """REF cycles from the lock flag's rise to the run's end: the model's settling SETTLE_MARGIN times and the
    cycles the settling must hold, at most STEP_CYCLES."""
    if settle_model_ns is None:
        return STEP_CYCLES
    n = int(np.ceil(settle_model_ns * 1e-9 * SETTLE_MARGIN / REF_PERIOD)) + ms.HOLD + 2
    return min(STEP_CYCLES, n)


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    from benches import model as mb
    ctx, search, lock, start, step = model_runs(e)
    model_ns = step[0] if step else None
    refbuf_ps = ctx.blocks["REFBUF_PS"]
    print(f"search_band = {search['band']}")
    print(f"search_a = {search['a']}")
    print(f"model_inj_excess_ps = {mb.excess_ps(ctx, e['nmul']):.2f}")
    print(f"model_lock_band = {lock['band']}")
    print(f"model_lock_a = {lock['a']:.2f}")
    print(f"model_lock_ns = {lock['lock_ns']:.1f}")
    print(f"model_lock_phase_ps = {lock['phase_ps']:.2f}")
    print(f"model_spe_ps = {lock['spe_ps']:.3f}")
    print(f"model_replaced_pp_ps = {lock['replaced_pp_ps']:.3f}")
    print(f"pull_in = {int(e['SIGNOFF_CORNER'] in PULL_IN)}")
    print(f"start_band = {start['band']}")
    print(f"start_a = {start['a']}")
    print(f"start_frac = {start['frac']}")
    print(f"start_phase_ps = {start['phase_ps']:.2f}")
    step_cycles = step_cycles_for(model_ns)
    print(f"step_cycles = {step_cycles}")
    print(f"ref_duty_pct = {ref_duty():g}")
    t_ref = ref_delay_ns(start, refbuf_ps)
    with dg.phase("deck"):
        log = dg.run_ngspice(deck(e, start, t_ref, step_cycles), wd, "loop", stops=True)
    print_deck_minutes(log)
    with open(log) as f:
        if "co-simulator input counts" in f.read():
            raise dg.BenchError("the logic was not loaded by d_cosim (see loop.log)")
    vdd = e["vdd"]
    tab = mm.read_wrdata(os.path.join(wd, "loop.txt"))
    t = tab["time"]
    failed = lock_failure(e, t, tab, step_cycles)
    short_pulses(e, t, tab)
    if failed:
        print(f"note: not locked: {failed}", file=sys.stderr)
        print("locked = 0")
        return
    t1 = mm.crossings(t, tab["v(lock)"], vdd, "rise")[0]
    t0 = t1 - WINDOW_CYCLES * REF_PERIOD
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t0, window=t1 - t0)
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t0, window=t1 - t0)
    periods = np.diff(rises)
    replaced = replaced_cycles(rises[1:], refs, periods.mean())
    spe = abs(periods[replaced].mean() - periods[~replaced].mean())
    i = np.flatnonzero((t >= t0) & (t <= t1))
    span = t[i[-1]] - t[i[0]]
    by_block = {name: -np.trapezoid(tab[cur][i], t[i]) / span * vdd for name, cur in
                zip(SUPPLY_BLOCKS, SUPPLY_CURRENTS)}
    power = sum(by_block.values())
    a_all, acc = accumulator(t, tab, vdd)
    a_val = a_all[i]
    codes = codes_from_log(log)
    trim = max(abs(c - s) for k in (1, 2) for c, s in
               zip(codes[k], dg.spread(int(a_all[np.searchsorted(t, t1 - 5e-9 if k == 1 else t[-1] - 5e-9)]))))
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"dj_pp_ps = {(periods.max() - periods.min()) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    for name, value in by_block.items():
        print(f"power_{name}_mw = {value * 1e3:.3f}")
    print("locked = 1")
    print(f"lock_time_ns = {t1 * 1e9:.1f}")
    print(f"a_mean = {a_val.mean():.2f}")
    # the transistors' lock code against the model's, as periods of the fitted line
    lock_a = acc[i].mean()
    print(f"lock_a = {lock_a:.2f}")
    diff = abs(mb.period_ps(ctx, lock["band"], lock["a"]) - mb.period_ps(ctx, start["band"], lock_a))
    print(f"lock_code_diff_ps = {diff:.3f}")
    print(f"period_ps = {periods.mean() * 1e12:.3f}")
    print(f"trim_code = {trim}")
    # binary boundary: an edge code of the spread crossed a 6-bit carry (e.g. 31 <-> 32) inside the window; the
    # codes are the logic's registered spread of A (the spread is checked bit for bit by the logic's own bench)
    spread = np.array([dg.spread(int(x)) for x in a_val])
    carried = any((((spread[1:, k] ^ spread[:-1, k]) & ~1) != 0).any() for k in range(8))
    if carried:
        print(f"dither_err_ps = {np.abs(periods - periods.mean()).max() * 1e12:.3f}")
    else:
        print("note: no code crossed a binary boundary in the window; dither_err_ps not measured",
              file=sys.stderr)
    # the step in the detector's reference path and the accumulator's settling
    up = mm.crossings(t, tab["v(ustep)"], 1.0, "rise", start=t1)
    if up.size != 1:
        raise dg.BenchError(f"the 50 ps step was applied {up.size} times after the lock flag rose, once expected")
    t_step = up[0]
    all_refs = mm.crossings(t, tab["v(ref)"], vdd, "rise")
    print(f"step_at_ns = {t_step * 1e9:.2f}")
    if step is None:
        print("note: step_traj_diff_lsb not measured: the model gave no step run", file=sys.stderr)
    else:
        try:
            worst, cycles = trajectory_diff(t, acc, all_refs, t_step, step[1:])
            print(f"step_traj_diff_lsb = {worst:.2f}")
            print(f"step_traj_cycles = {cycles}")
        except mm.MeasError as err:
            print(f"note: step_traj_diff_lsb not measured: {err}", file=sys.stderr)
    try:
        settle_s, new = settling(t, acc, all_refs, t_step)
    except mm.MeasError as err:
        print(f"note: settle_ns not measured: {err}", file=sys.stderr)
        settle_bound(t, acc, all_refs, t_step, model_ns)
        return
    print(f"settle_ns = {settle_s * 1e9:.1f}")
    print(f"step_a_shift = {new - acc[i].mean():.2f}")
    if model_ns is None:
        print("note: settle_mismatch_pct not measured: the model gave no settling", file=sys.stderr)
        return
    print(f"settle_model_ns = {model_ns:.1f}")
    print(f"settle_mismatch_pct = {abs(model_ns - settle_s * 1e9) / (settle_s * 1e9) * 100:.2f}")


def replaced_cycles(ends, refs, period):
    """Which cycles are replaced, from their end times: a replaced cycle ends at the P0 edge injected from REF,
    the first P0 edge after a REF rising edge and less than a period after it. A REF edge whose injected edge
    falls past the last end (the window closing in between) marks no cycle."""
    replaced = np.zeros(ends.size, dtype=bool)
    for r in refs:
        k = np.searchsorted(ends, r)
        if k < ends.size and ends[k] - r < period:
            replaced[k] = True
    return replaced


def injection_misses(t, tab, vdd, t0, t1):
    """(REFB's edges between t0 and t1, how many of them found the multiplexer not switched to INA)."""
    refb_edges = mm.crossings(t, tab["v(xcore.refb)"], vdd, "fall", start=t0, window=t1 - t0)
    sel_up = mm.crossings(t, tab["v(xcore.sel)"], vdd, "rise")
    selb_down = mm.crossings(t, tab[f"v({SELB})"], vdd, "fall")
    late = 0
    for r in refb_edges:
        k = np.searchsorted(t, r)
        opened = all(((x < r) & (x > r - REF_PERIOD / 2)).any() for x in (sel_up, selb_down))
        if not opened or tab["v(xcore.sel)"][k] < vdd / 2 or tab[f"v({SELB})"][k] > vdd / 2:
            late += 1
    return refb_edges, late


def lock_failure(e, t, tab, step_cycles):
    """Why the run is not locked, or '' when it is: the lock flag rose, the window (the lock flag's own 32 REF
    cycles before its rise) holds enough edges, the select window was open at REFB's edge in every REF cycle of
    it, and the flag never fell from its first rise to the run's end."""
    vdd = e["vdd"]
    lock_up = mm.crossings(t, tab["v(lock)"], vdd, "rise")
    if lock_up.size == 0:
        return "no rise of the lock flag"
    t1 = lock_up[0]
    t0 = t1 - WINDOW_CYCLES * REF_PERIOD
    if t[-1] < t1 + (step_cycles - 1) * REF_PERIOD:
        return f"the run ended {(t[-1] - t1) * 1e9:.0f} ns after the lock flag rose, short of the step's cycles"
    drops = mm.crossings(t, tab["v(lock)"], vdd, "fall", start=t1).size
    print(f"lock_drops = {drops}")
    rises = mm.crossings(t, tab["v(p0)"], vdd, "rise", start=t0, window=t1 - t0)
    refs = mm.crossings(t, tab["v(ref)"], vdd, "rise", start=t0, window=t1 - t0)
    if refs.size < WINDOW_CYCLES - 1 or rises.size < e["nmul"] * (WINDOW_CYCLES - 1):
        return "too few REF or P0 edges in the locked window"
    # injection: in every REF cycle of the window the multiplexer must have switched to INA when REFB's edge
    # (REF's rising edge through ref_buf) reaches it: SEL high and the multiplexer's own selb, 83 to 95 ps behind
    # SEL through its inverter and drawn wire (review R34), low, each having moved within the half period before.
    # A window that opens after it, or not at all, lets the ring's own edge or SEL's rise make P0's edge instead,
    # and the loop is not injection-locked
    refb_edges, late = injection_misses(t, tab, vdd, t0, t1)
    if refb_edges.size < WINDOW_CYCLES - 1:
        return f"too few REFB edges ({refb_edges.size}) in the locked window for the injection check"
    if late:
        return (f"not injection-locked: in {late} of {refb_edges.size} REF cycles of the lock flag's window the "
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
