"""The free-running core and the search of its band and code for a target period, in one ngspice session.

The core (mdll_core, every block as in the loop, so every tap carries the loop's own load) runs as a free ring:
SEL_EN low holds SEL low, REF low leaves REFB high. The search is a control script: an interpolating search over
the 32 bands at A = 252 (or an A that the bench holds), then a secant search of A in the band whose period at
that A lies nearest the target.
Its periods are read in the script from short runs and serve only to choose the code; a bench measures the period
of its own final run again with mdll_meas and fails when it is off the target.
"""
import os
import re

from benches import deckgen as dg

RESET_NS = 2.5         # divider held in reset at the start: Q low keeps SEL low whatever state the select
                       # generator's latch takes at the DC point (with mismatch it took EN high once)
SEARCH_A = 252         # mid code: the band search compares the bands there
SETTLE_NS = 3.0        # ring start-up from the stage outputs' initial condition; the bias starts at its DC point
BAND_CYCLES = 4        # cycles a band trial: 1% is enough to pick the band
FIRST_BAND = 15
FIRST_TMAX = 1.6       # bound of the first band trial's period, times the target; a slower band reads as slow
BAND_SLOPE = 0.02      # relative period step of one band near the targets (1.9 to 2.2% at tt under mismatch)
BAND_LEAP = 6          # bands stepped from a band too slow to read
BAND_TRIALS = 8
PLAIN_CYCLES = 4       # cycles a code trial on the 20 ps step
PLAIN_TRIALS = 3
SHORT_CYCLES = 3       # cycles a code trial under ACCURATE: the ring's period holds within 0.05 ps from 4 ns on
CODE_TRIALS = 6
SLOWEST_PS = 2600      # longest period of any band at A = 252 and any corner (line_codes: 2250 ps at ss, band 0)
STEP_GUESS_PS = 0.35   # period step of one code, for the secant's first step (fine range about 175 ps / 504)
MIN_SLOPE_PS = 0.15    # least slope taken from two trials: a flat pair would send the next trial far off
PLAIN_LONG = 0.002     # the 20 ps step's usual lengthening of the period (2.3 ps at tt, band 18, A = 261)
TOL_PS = 0.25          # a code search stops within this
# measuring runs: the error control acts at the edges (20 ps step otherwise); at tt this gave the period and the
# tap error within 0.05 ps of a run on a 2.5 ps step, with fewer points than a plain 5 ps step
ACCURATE = "trtol=1 reltol=1e-4"
PLAIN = "trtol=7 reltol=1e-3"
FINAL_TOL_PS = 0.45    # the measuring runs stop within this; line_taps' own limit is 0.5 ps
FINAL_RUNS = 2
# searches with measuring runs: every period of the free ring holds each of the eight edges once, and from 3 ns on
# one period reads within 0.07 ps of the later ones, so one period resolves a code trial
FINAL_BAND_CYCLES = 2
HELD_CYCLES = 1
HELD_MIN_SLOPE_PS = 0.02   # a held trial reads within about 0.02 ps; the fine step falls to 0.03 ps at fs, band 27
EDGE_MARGIN_NS = 0.1   # past the last edge a run needs: the crossing's far threshold

# ports of mdll_core that a free-running core leaves open (its own outputs)
OPEN_PORTS = ("EARLY", "DUTY_HI", "DQSB", "DJ0", "DJ1", "DJ2", "DJ3", "DIVQ", "INJ", "Q")


def core_ports():
    """Port names of mdll_core, in order, from its generated netlist."""
    return _core_subckt()[0]


def _core_subckt():
    """(ports, body lines) of mdll_core from its generated netlist, continuation lines joined."""
    path = os.path.join(dg.ROOT, "build", "netlist", "mdll_core.spice")
    if not os.path.isfile(path):
        raise dg.BenchError(f"{path} is missing: run 'make netlist' first")
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+mdll_core\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise dg.BenchError(f"{path} holds no .subckt mdll_core")
    return m.group(1).split(), [x for x in m.group(2).splitlines() if x.strip() and not x.startswith("*")]


# the duty row's core: line, bias, REF buffer, tap buffers and their dummies, dqs_buf into 0.5 pF and duty_cmp;
# the divider, the select generator and the phase detector are left out, SEL is held low as SEL_EN low holds it
DUTY_CORE = "duty_core"
DUTY_LEFT_OUT = {"xdiv": ("DJ0", "DJ1", "DJ2", "DJ3", "DIVQ"), "xsel": ("INJ",), "xpd": ("EARLY",)}


def duty_core():
    """(ports, subckt text) of DUTY_CORE, cut from mdll_core's netlist: the instances of DUTY_LEFT_OUT and the
    ports they alone drove are removed, and SEL is tied to VSS. An instance not found is an error."""
    ports, body = _core_subckt()
    found = set()
    keep = []
    for line in body:
        name = line.split()[0].lower()
        if name in DUTY_LEFT_OUT:
            found.add(name)
        else:
            keep.append(line)
    missing = sorted(set(DUTY_LEFT_OUT) - found)
    if missing:
        raise dg.BenchError("mdll_core holds no instance " + ", ".join(missing) + ": the duty core cannot be cut")
    dropped = {p for v in DUTY_LEFT_OUT.values() for p in v}
    ports = [p for p in ports if p not in dropped]
    text = "\n".join([f".subckt {DUTY_CORE} " + " ".join(ports)] + keep + ["VSELLOW SEL VSS 0", ".ends"])
    return ports, text + "\n"


def core_instance(nets, core=None):
    """Instance line of mdll_core (or of core = (name, ports)) with its ports connected by name: nets maps a port
    to a node, codes (R1_0 .. F4_5), bands (BAND0..4), taps and supplies default to nodes of their own name, the
    open outputs to nodes of their own; any other port left unnamed is an error, never a floating input."""
    name, ports = core if core else ("mdll_core", None)
    own = set(dg.CODE_NODES) | {f"BAND{j}" for j in range(5)} | set(dg.TAPS) | {"DQS", "VDD"} | set(OPEN_PORTS)
    out = []
    for p in ports or core_ports():
        if p in nets:
            out.append(nets[p])
        elif p == "VSS":
            out.append("0")
        elif p in own:
            out.append(p)
        else:
            raise dg.BenchError(f"mdll_core port {p} has no connection in this bench")
    return "Xcore " + " ".join(out) + " " + name


def free_core(e, nsel, code_sources=True, core=None):
    """Circuit lines: supply, REF low, free-running core with constant band and code sources (altered by the
    search), the ring's stage outputs started alternating."""
    vdd = e["vdd"]
    L = [f"VDD VDD 0 {vdd}", "VREF REF 0 0", f"VNSEL NSEL 0 {vdd if nsel else 0:g}", f"VRSTB RSTB 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.05:g}n {vdd})",
         "VSELEN SELEN 0 0", f"VBIASEN BIASEN 0 {vdd}"]
    L += [f"VB{j} BAND{j} 0 0" for j in range(5)]
    if code_sources:
        L += dg.code_sources([0] * 8, vdd)
    L.append(core_instance({"REF": "REF", "NSEL": "NSEL", "DIV_RSTB": "RSTB", "SEL_EN": "SELEN",
                            "BIAS_EN": "BIASEN"}, core))
    L.append(CORE_IC)
    if core is None or core[0] == DUTY_CORE:
        L.append(duty_cmp_ic(vdd))
    return L


CORE_IC = ".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0"
DUTY_CMP_NODES = ("n1a", "va", "n1b", "vb")


def duty_cmp_ic(vdd):
    """duty_cmp's averages started at VDD/2. Without them one mismatch sample's operating point (line_taps, tt,
    sample 1) went through gmin stepping with an overflow in the ladder's poly resistor, an ngspice error."""
    return ".ic " + " ".join(f"v(xcore.xduty.{n})={vdd / 2:g}" for n in DUTY_CMP_NODES)


def set_band(var, vdd):
    """Control lines: the band sources from the vector var."""
    L = []
    for j in range(5):
        L.append(f"let ls_bit = {vdd:g} * (floor({var} / {1 << j}) - 2 * floor({var} / {2 << j}))")
        L.append(f"alter VB{j} dc = $&ls_bit")
    return L


def set_code(var, vdd, sources=True):
    """Control lines: the 48 code sources from the accumulator value in the vector var, spread round-robin
    (R1, F1, ..., F4) as the logic's spread does."""
    L = [f"let ls_base = floor({var} / 8)", f"let ls_extra = {var} - 8 * ls_base"]
    for k, edge in enumerate(dg.EDGES):
        L.append(f"let ls_c = ls_base + (ls_extra gt {k})")
        for j in range(6):
            L.append(f"let ls_bit = {vdd:g} * (floor(ls_c / {1 << j}) - 2 * floor(ls_c / {2 << j}))")
            L.append(f"alter V{edge}_{j} dc = $&ls_bit")
    return L


def trial(vdd, cycles, result, step_ps=20, settle_ns=None, save=None, edges=4):
    """Control lines: one run of the free ring for settle_ns plus `cycles` periods of the bound in ls_tmax, its
    P0 period into the vector `result` (1 s when fewer than `edges` rising edges were seen), the waveforms `save`
    (file, vectors) written, then the plot freed."""
    settle = SETTLE_NS if settle_ns is None else settle_ns
    L = [f"let ls_stop = {settle}n + ({cycles} + 1.5) * ls_tmax",
         "set ls_stop = $&ls_stop",
         f"tran {step_ps}p $ls_stop 0 {step_ps}p"]
    L += read_period(vdd, result, settle, edges)
    if save:
        L.append(f"wrdata {save[0]} " + " ".join(save[1]))
    return L + ["destroy all"]


def read_period(vdd, result, settle, edges=4):
    """Control lines: the mean P0 period of the current plot from its rising edges after settle (ns) into the
    vector `result`, 1 s when fewer than `edges` were seen."""
    h = vdd / 2
    return ["let ls_v = v(p0)",
            "let ls_n = length(ls_v)",
            "let ls_n1 = ls_n - 1",
            "let ls_n2 = ls_n - 2",
            "let ls_a = ls_v[0,$&ls_n2]",
            "let ls_b = ls_v[1,$&ls_n1]",
            "let ls_ua = time[0,$&ls_n2]",
            "let ls_ub = time[1,$&ls_n1]",
            f"let ls_m = (ls_a lt {h:g}) * (ls_b ge {h:g}) * (ls_ua ge {settle}n)",
            f"let ls_tc = ls_ua + ({h:g} - ls_a) * (ls_ub - ls_ua) / (ls_b - ls_a + (ls_b eq ls_a))",
            "let ls_count = floor(mean(ls_m) * ls_n1 + 0.5)",
            f"let {result} = 1",
            f"if ls_count >= {edges}",
            "  let ls_first = vecmin(ls_m * ls_tc + (1 - ls_m))",
            "  let ls_last = vecmax(ls_m * ls_tc)",
            f"  let {result} = (ls_last - ls_first) / (ls_count - 1)",
            "end"]


def held_trial(vdd, cycles, result, settle, step_ps=20):
    """Control lines: a run from the operating point to the measuring length $ls_end, halted after settle (ns)
    plus `cycles` periods of the bound in ls_tmax, its P0 period into `result` (1 s when fewer than cycles + 1
    rising edges were seen). The halted run stays the current plot: measure() resumes it when its code is kept.
    The plot before it is freed first. ngspice warns of a breakpoint in the past when the run before went past
    ls_stop (the circuit keeps its time until the next tran); the stop still acts."""
    return ["destroy all",
            "delete all",
            f"let ls_stop = {settle}n + ({cycles} + 1) * ls_tmax + {EDGE_MARGIN_NS}n",
            "set ls_stop = $&ls_stop",
            "stop when time > $ls_stop",
            f"tran {step_ps}p $ls_end 0 {step_ps}p"] + read_period(vdd, result, settle, cycles + 1)


def held_code(vdd, settle):
    """Control lines: the held trial of code ls_a1 in band ls_band into ls_t1, or its period from ls_seen when
    that code ran before (a run from the operating point repeats)."""
    L = ["let ls_idx = 505 * ls_band + ls_a1",
         "if ls_seen[ls_idx] gt 0",
         "  let ls_t1 = ls_seen[ls_idx]",
         "else"]
    L += ["  " + x for x in set_code("ls_a1", vdd)]
    L += ["  " + x for x in held_trial(vdd, HELD_CYCLES, "ls_t1", settle)]
    L += ["  let ls_seen[ls_idx] = ls_t1",
          "  let ls_live = ls_a1",
          "end"]
    return L


def measure(vdd, settle, save, step_ps=20):
    """Control lines: the measuring run of ls_code, the held trial resumed when it ran that code, else a run from
    the operating point, to $ls_end; its period into ls_tfound and its waveforms `save` (file, vectors) written."""
    L = ["if ls_live eq ls_code",
         "  delete all",
         "  resume",
         "else"]
    L += ["  " + x for x in set_code("ls_code", vdd)]
    L += ["  destroy all",
          "  delete all",
          f"  tran {step_ps}p $ls_end 0 {step_ps}p",
          "end",
          "let ls_live = -1"]
    L += read_period(vdd, "ls_tfound", settle)
    return L + [f"wrdata {save[0]} " + " ".join(save[1])]


def search(e, target_s, final=None, acode=SEARCH_A):
    """Control lines of the search; at the end the vectors ls_band and ls_code hold the code found and
    ls_tfound its period, and the code sources are set to it. Each trial is echoed to the log. The bands are
    compared at A = acode, and the code search starts there: a bench that holds A gets the band whose period at
    that A lies nearest the target.

    The band search runs on the 20 ps step. Without final the code search does too, in at most PLAIN_TRIALS
    short runs: the 20 ps step reads periods 1 to 3 ps long and scatters them by about 1 ps from code to code
    (failures note), which the duty runs do not need to resolve. With final = (cycles, file, vectors, settle_ns)
    the band trials read FINAL_BAND_CYCLES periods, every code trial runs under ACCURATE, short, and the code found
    goes on to measuring runs of `cycles` periods, which write their waveforms (final_search). A measuring run
    within FINAL_TOL_PS of the target stands; one further off starts the code search again from its own period
    (at most FINAL_RUNS in a band, then the other band of the pair)."""
    vdd = e["vdd"]
    L = ["let ls_tb = vector(32) * 0", f"let ls_target = {target_s:g}",
         "let ls_goal = ls_target", f"let ls_tmax = {SLOWEST_PS}p", f"let ls_acode = {acode}",
         "let ls_tp = 0", "let ls_bb = 0", "let ls_band = 0", "let ls_code = 0", "let ls_tfound = 0",
         "let ls_tcoarse = 0", "let ls_a1 = 0", "let ls_t1 = 0", "let ls_next = 0", "let ls_k = 0",
         "let ls_up = 0", "let ls_dn = 0", "let ls_alo = 0", "let ls_ahi = 0", "let ls_tlo = 0", "let ls_thi = 0",
         "let ls_has_lo = 0", "let ls_has_hi = 0", "let ls_k2 = 0", "let ls_prev = 0", "let ls_lo = 0"]
    L += set_code("ls_acode", vdd)
    band_cycles, band_edges = (FINAL_BAND_CYCLES, FINAL_BAND_CYCLES + 1) if final else (BAND_CYCLES, 4)
    L += bands(vdd, target_s, band_cycles, band_edges, secant=bool(final))
    # the bracketing pair (lo - 1 slower, lo faster); a band not yet run is run now; the nearer is kept
    L += ["let ls_up = ls_lo", "let ls_dn = ls_lo - 1", "if ls_dn lt 0", "  let ls_dn = 0", "end"]
    for band in ("ls_up", "ls_dn"):
        L += [f"if ls_tb[{band}] eq 0"]
        L += ["  " + x for x in set_band(band, vdd)]
        L += [f"  let ls_tmax = {SLOWEST_PS}p"]
        L += ["  " + x for x in trial(vdd, band_cycles, "ls_tp", edges=band_edges)]
        L += [f"  let ls_tb[{band}] = ls_tp", f"  echo search band $&{band} period $&ls_tp", "end"]
    L += ["let ls_band = ls_up",
          "let ls_other = ls_dn",
          "if abs(ls_tb[ls_dn] - ls_target) lt abs(ls_tb[ls_up] - ls_target)",
          "  let ls_band = ls_dn",
          "  let ls_other = ls_up",
          "end"]
    if not final:
        L += set_band("ls_band", vdd)
        L += [f"let ls_code = {acode}", "let ls_tcoarse = ls_tb[ls_band]"]
        L += codes(vdd, PLAIN_CYCLES, PLAIN_TRIALS)
        L += ["let ls_tfound = ls_tcoarse"]
    else:
        L += final_search(vdd, *final, acode)
    L += set_code("ls_code", vdd)
    L.append("echo search found band $&ls_band code $&ls_code period $&ls_tfound")
    return L


def final_search(vdd, cycles, path, vectors, settle, acode=SEARCH_A):
    """Control lines: the code search with measuring runs, in each band of the pair in turn, the nearer first (a
    code step of several ps, a carry under mismatch, can leave no code of a band within the tolerance).

    Every code trial is a held trial under ACCURATE: a run from the operating point towards the measuring length,
    halted after one period. A run from the operating point repeats its waveform, so the measuring run of a code
    is its held trial resumed when that trial is the last one run, and a code run before is not run again
    (ls_seen). The measuring run reads within about 0.05 ps of its trial, so one within FINAL_TOL_PS stands: a
    search again would only try the codes next to it. A code change inside a run does not serve: the fine bias takes tens of ns to settle after it. The
    measuring run lasts cycles + 1 periods of the target plus the tolerance after settle (ns), enough for
    `cycles` periods and as many edge pairs whatever the ring's phase at settle."""
    L = ["let ls_seen = vector(32 * 505) * 0", "let ls_idx = 0", "let ls_live = -1", "let ls_range_end = 0",
         "let ls_ap = 0", "let ls_tpv = 0", "let ls_slope = 0",
         f"let ls_end = {settle}n + ({cycles} + 1) * (ls_target + {FINAL_TOL_PS}p) + {EDGE_MARGIN_NS}n",
         "set ls_end = $&ls_end"]
    body = set_band("ls_band", vdd)
    body += ["let ls_live = -1"]
    # first code from the band's period at A = acode on the 20 ps step, less that step's usual lengthening
    body += [f"let ls_a1 = floor({acode} + (ls_tb[ls_band] * {1 - PLAIN_LONG:g} - ls_target) / "
             f"{STEP_GUESS_PS}p + 0.5)"]
    body += clamp("ls_a1")
    body += ["let ls_tmax = 1.1 * ls_tb[ls_band]", "if ls_tmax lt 1.1 * ls_target",
             "  let ls_tmax = 1.1 * ls_target", "end", f"option {ACCURATE}"]
    body += held_code(vdd, settle)
    body += ["echo search code $&ls_a1 period $&ls_t1",
             "let ls_code = ls_a1", "let ls_tcoarse = ls_t1"]
    run = ["let ls_tmax = 1.05 * ls_target"] + held_code(vdd, settle)
    body += codes(vdd, HELD_CYCLES, CODE_TRIALS, run, HELD_MIN_SLOPE_PS)
    # the band ends short of the target on the side of the other band: the other cannot reach it either, and the
    # measuring run of this one tells by how much
    body += ["let ls_range_end = (ls_code eq 504) * (ls_tcoarse gt ls_target) * (ls_other lt ls_band)"
             " + (ls_code eq 0) * (ls_tcoarse lt ls_target) * (ls_other gt ls_band)"]
    # the first band's best trial already misses: its measuring run would too (a carry step)
    body += ["let ls_k2 = 0",
             f"if (ls_try eq 0) * (abs(ls_tcoarse - ls_target) ge {FINAL_TOL_PS}p) * (ls_range_end eq 0)",
             f"  let ls_k2 = {FINAL_RUNS}",
             "  echo search band $&ls_band has no code within the tolerance",
             "end",
             f"while ls_k2 < {FINAL_RUNS}"]
    body += ["  " + x for x in measure(vdd, settle, (path, vectors))]
    body += ["  echo search measured band $&ls_band code $&ls_code period $&ls_tfound",
             "  let ls_k2 = ls_k2 + 1",
             f"  if abs(ls_tfound - ls_target) lt {FINAL_TOL_PS}p",
             "    let ls_done = 1",
             "    break",
             "  end",
             f"  if ls_k2 ge {FINAL_RUNS}",
             f"    let ls_done = abs(ls_tfound - ls_target) lt {FINAL_TOL_PS}p",
             "    break",
             "  end",
             "  let ls_prev = ls_code",
             "  let ls_tcoarse = ls_tfound"]
    body += ["  " + x for x in codes(vdd, HELD_CYCLES, CODE_TRIALS, run, HELD_MIN_SLOPE_PS)]
    # the same code again: no code of this band comes nearer, and the run just made is the measuring run
    body += ["  if ls_code eq ls_prev",
             f"    let ls_done = abs(ls_tfound - ls_target) lt {FINAL_TOL_PS}p",
             "    break",
             "  end",
             "end",
             "if ls_range_end",
             "  echo search band $&ls_band ends at code $&ls_code short of the target",
             "  let ls_done = 1",
             "end",
             f"option {PLAIN}"]
    L += ["let ls_try = 0", "let ls_done = 0",
          "while ls_try lt 2"]
    L += ["  " + x for x in body]
    L += ["  if ls_done",
          "    break",
          "  end",
          "  let ls_band = ls_other",
          "  let ls_try = ls_try + 1",
          "end"]
    return L


def bands(vdd, target_s, cycles=BAND_CYCLES, edges=4, secant=False):
    """Control lines: ls_lo, the slowest band not slower than the target at A = 252 (31 when none
    is), as a bisection would find it, in fewer runs: each trial's band is interpolated between the nearest
    slower and faster bands run so far, or stepped from one of them by BAND_SLOPE until both are known. The
    search ends when they are adjacent. ls_tb holds every period read.

    With secant, a step from one side takes its slope from the last two bands read on that side, when both
    read: the band step falls from about 2% to 0.6% of the period in the upper bands at ss, where steps of 2%
    walked one band a trial (8 trials, all of BAND_TRIALS, ss sample 1)."""
    first = min(SLOWEST_PS * 1e-12, FIRST_TMAX * target_s)
    L = ["let ls_bs = -1", "let ls_ts = 0", "let ls_bf = 32", "let ls_tf = 0", f"let ls_bb = {FIRST_BAND}",
         f"let ls_tmax = {first:g}", "let ls_k = 0", "let ls_step = 0"]
    if secant:
        L += ["let ls_bs2 = -1", "let ls_ts2 = 0", "let ls_bf2 = 32", "let ls_tf2 = 0", "let ls_sb = 0"]
    L += [f"while ls_k < {BAND_TRIALS}"]
    L += ["  " + x for x in set_band("ls_bb", vdd)]
    L += ["  " + x for x in trial(vdd, cycles, "ls_tp", edges=edges)]
    L += ["  let ls_tb[ls_bb] = ls_tp",
          "  echo search band $&ls_bb period $&ls_tp",
          "  if ls_tp le ls_target",
          "    if ls_bb lt ls_bf"]
    if secant:
        L += ["      let ls_bf2 = ls_bf", "      let ls_tf2 = ls_tf"]
    L += ["      let ls_bf = ls_bb",
          "      let ls_tf = ls_tp",
          "    end",
          "  else",
          "    if ls_bb gt ls_bs"]
    if secant:
        L += ["      let ls_bs2 = ls_bs", "      let ls_ts2 = ls_ts"]
    L += ["      let ls_bs = ls_bb",
          "      let ls_ts = ls_tp",
          "    end",
          "  end",
          "  if ls_bf - ls_bs le 1",
          "    break",
          "  end",
          f"  let ls_tmax = {SLOWEST_PS}p",
          "  if ls_ts lt 1",
          "    if ls_ts gt 0",
          "      let ls_tmax = 1.1 * ls_ts",
          "    end",
          "  end",
          "  if (ls_bs ge 0) * (ls_bf le 31)",
          "    let ls_next = floor((ls_bs + ls_bf) / 2)",
          "    if ls_ts lt 1",
          "      let ls_next = floor(ls_bs + (ls_ts - ls_target) / (ls_ts - ls_tf) * (ls_bf - ls_bs) + 0.5)",
          "    end",
          "    if ls_next le ls_bs",
          "      let ls_next = ls_bs + 1",
          "    end",
          "    if ls_next ge ls_bf",
          "      let ls_next = ls_bf - 1",
          "    end",
          "  else",
          "    if ls_bs ge 0",
          f"      let ls_step = {BAND_LEAP}",
          "      if ls_ts lt 1",
          f"        let ls_step = floor((ls_ts - ls_target) / ({BAND_SLOPE:g} * ls_ts) + 0.5)",
          "      end"]
    if secant:
        L += ["      if (ls_bs2 ge 0) * (ls_ts lt 1) * (ls_ts2 lt 1) * (ls_ts2 gt ls_ts)",
              "        let ls_sb = (ls_ts2 - ls_ts) / (ls_bs - ls_bs2)",
              "        let ls_step = floor((ls_ts - ls_target) / ls_sb + 0.5)",
              "      end"]
    L += ["      if ls_step lt 1",
          "        let ls_step = 1",
          "      end",
          "      let ls_next = ls_bs + ls_step",
          "      if ls_next gt 31",
          "        let ls_next = 31",
          "      end",
          "    else",
          f"      let ls_step = floor((ls_target - ls_tf) / ({BAND_SLOPE:g} * ls_tf) + 0.5)"]
    if secant:
        L += ["      if (ls_bf2 le 31) * (ls_tf gt ls_tf2)",
              "        let ls_sb = (ls_tf - ls_tf2) / (ls_bf2 - ls_bf)",
              "        let ls_step = floor((ls_target - ls_tf) / ls_sb + 0.5)",
              "      end"]
    L += ["      if ls_step lt 1",
          "        let ls_step = 1",
          "      end",
          "      let ls_next = ls_bf - ls_step",
          "      if ls_next lt 0",
          "        let ls_next = 0",
          "      end",
          f"      let ls_tmax = 1.3 * ls_tf * (1 + {2 * BAND_SLOPE:g} * (ls_bf - ls_next))",
          "      if ls_tmax lt 1.3 * ls_target",
          "        let ls_tmax = 1.3 * ls_target",
          "      end",
          "    end",
          "  end",
          "  let ls_bb = ls_next",
          "  let ls_k = ls_k + 1",
          "end",
          "let ls_lo = ls_bf",
          "if ls_lo gt 31",
          "  let ls_lo = 31",
          "end"]
    return L


def codes(vdd, cycles, trials, run=None, min_slope_ps=MIN_SLOPE_PS):
    """Control lines: the code search for the period ls_goal in runs of `cycles` periods under the options set,
    from ls_code whose period ls_tcoarse is known. Codes that run slower and faster than the goal bracket it; the next code is
    interpolated between them, or stepped by a typical slope until both are found. A code step of the line can be
    far from the typical one (about 1.3 ps at a mid-code carry under mismatch), so the bracket, not a slope,
    ends the search: within TOL_PS, or two adjacent codes. ls_code, ls_tcoarse: the nearest code to the goal."""
    L = ["let ls_has_lo = 0", "let ls_has_hi = 0", "let ls_a1 = ls_code", "let ls_t1 = ls_tcoarse",
         "let ls_ap = ls_code", "let ls_tpv = ls_tcoarse", "let ls_slope = 0",
         "let ls_k = 0",
         f"while ls_k < {trials}",
         "  if ls_t1 gt ls_goal",
         "    let ls_alo = ls_a1",
         "    let ls_tlo = ls_t1",
         "    let ls_has_lo = 1",
         "  else",
         "    let ls_ahi = ls_a1",
         "    let ls_thi = ls_t1",
         "    let ls_has_hi = 1",
         "  end",
         "  if abs(ls_t1 - ls_goal) lt abs(ls_tcoarse - ls_goal)",
         "    let ls_code = ls_a1",
         "    let ls_tcoarse = ls_t1",
         "  end",
         f"  if abs(ls_t1 - ls_goal) lt {TOL_PS}p",
         "    break",
         "  end",
         "  if ls_has_lo * ls_has_hi",
         "    if abs(ls_ahi - ls_alo) le 1",
         "      break",
         "    end",
         "    let ls_next = floor(ls_alo + (ls_tlo - ls_goal) / (ls_tlo - ls_thi) * (ls_ahi - ls_alo) + 0.5)",
         "    if ls_next le ls_alo",
         "      let ls_next = ls_alo + 1",
         "    end",
         "    if ls_next ge ls_ahi",
         "      let ls_next = ls_ahi - 1",
         "    end",
         "  else",
         # one side only: the slope of the last two trials, else the typical one
         f"    let ls_slope = {STEP_GUESS_PS}p",
         "    if ls_k gt 0",
         "      let ls_slope = (ls_tpv - ls_t1) / (ls_a1 - ls_ap)",
         f"      if ls_slope lt {min_slope_ps}p",
         f"        let ls_slope = {min_slope_ps}p",
         "      end",
         "    end",
         "    let ls_next = floor(ls_a1 + (ls_t1 - ls_goal) / ls_slope + 0.5)",
         "    if ls_next eq ls_a1",
         "      let ls_next = ls_a1 + 1 - 2 * (ls_t1 lt ls_goal)",
         "    end"]
    L += ["    " + x for x in clamp("ls_next")]
    L += ["    if ls_next eq ls_a1",
          "      break",
          "    end",
          "  end",
          "  let ls_ap = ls_a1",
          "  let ls_tpv = ls_t1",
          "  let ls_a1 = ls_next"]
    if run is None:
        run = set_code("ls_a1", vdd) + ["let ls_tmax = 1.05 * ls_target"] + trial(vdd, cycles, "ls_t1")
    L += ["  " + x for x in run]
    L += ["  echo search code $&ls_a1 period $&ls_t1",
          "  let ls_k = ls_k + 1",
          "end",
          "echo search coarse band $&ls_band code $&ls_code period $&ls_tcoarse goal $&ls_goal"]
    return L


def clamp(var):
    return [f"if {var} lt 0", f"  let {var} = 0", "end", f"if {var} gt 504", f"  let {var} = 504", "end"]


def found(log):
    """(band, code, period in s) from the search's last line in an ngspice log; BenchError when absent."""
    m = None
    for m in re.finditer(r"^search found band (\S+) code (\S+) period (\S+)", open(log).read(), re.M):
        pass
    if m is None:
        raise dg.BenchError(f"{log}: the code search did not finish")
    return int(float(m.group(1))), int(float(m.group(2))), float(m.group(3))
