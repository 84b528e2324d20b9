"""The free-running core and the search of its band and code for a target period, in one ngspice session.

The core (mdll_core, every block as in the loop, so every tap carries the loop's own load) runs as a free ring:
SEL_EN low holds SEL low, REF low leaves REFB high. The search is a control script: a bisection over the 32
bands at A = 252, then a secant search of A in the band whose period at A = 252 lies nearest the target. Its
periods are read in the script from short runs and serve only to choose the code; a bench measures the period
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
CODE_CYCLES = 8        # cycles a code trial
CODE_TRIALS = 8
SLOWEST_PS = 2600      # longest period of any band at A = 252 and any corner (line_codes: 2250 ps at ss, band 0)
STEP_GUESS_PS = 0.35   # period step of one code, for the secant's first step (fine range about 175 ps / 504)
TOL_PS = 0.25          # the search on the 20 ps step stops within this
# measuring runs: the error control acts at the edges (20 ps step otherwise); at tt this gave the period and the
# tap error within 0.05 ps of a run on a 2.5 ps step, with fewer points than a plain 5 ps step
ACCURATE = "trtol=1 reltol=1e-4"
PLAIN = "trtol=7 reltol=1e-3"
FINAL_TOL_PS = 0.45    # the measuring runs stop within this; line_taps' own limit is 0.5 ps
FINAL_RUNS = 2

# ports of mdll_core that a free-running core leaves open (its own outputs)
OPEN_PORTS = ("EARLY", "DUTY_HI", "DQSB", "DJ0", "DJ1", "DJ2", "DJ3", "Q")


def core_ports():
    """Port names of mdll_core, in order, from its generated netlist."""
    path = os.path.join(dg.ROOT, "build", "netlist", "mdll_core.spice")
    if not os.path.isfile(path):
        raise dg.BenchError(f"{path} is missing: run 'make netlist' first")
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+mdll_core\s+(.*)$", text, re.M | re.I)
    if not m:
        raise dg.BenchError(f"{path} holds no .subckt mdll_core")
    return m.group(1).split()


def core_instance(nets):
    """Instance line of mdll_core with its ports connected by name: nets maps a port to a node, codes
    (R1_0 .. F4_5), bands (BAND0..4), taps and supplies default to nodes of their own name, the open outputs
    to nodes of their own; any other port left unnamed is an error, never a floating input."""
    own = set(dg.CODE_NODES) | {f"BAND{j}" for j in range(5)} | set(dg.TAPS) | {"DQS", "VDD"} | set(OPEN_PORTS)
    out = []
    for p in core_ports():
        if p in nets:
            out.append(nets[p])
        elif p == "VSS":
            out.append("0")
        elif p in own:
            out.append(p)
        else:
            raise dg.BenchError(f"mdll_core port {p} has no connection in this bench")
    return "Xcore " + " ".join(out) + " mdll_core"


def free_core(e, nsel, code_sources=True):
    """Circuit lines: supply, REF low, free-running core with constant band and code sources (altered by the
    search), the ring's stage outputs started alternating."""
    vdd = e["vdd"]
    L = [f"VDD VDD 0 {vdd}", "VREF REF 0 0", f"VNSEL NSEL 0 {vdd if nsel else 0:g}", f"VRSTB RSTB 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.05:g}n {vdd})",
         "VSELEN SELEN 0 0", f"VBIASEN BIASEN 0 {vdd}"]
    L += [f"VB{j} BAND{j} 0 0" for j in range(5)]
    if code_sources:
        L += dg.code_sources([0] * 8, vdd)
    L.append(core_instance({"REF": "REF", "NSEL": "NSEL", "DIV_RSTB": "RSTB", "SEL_EN": "SELEN",
                            "BIAS_EN": "BIASEN"}))
    L.append(CORE_IC)
    return L


CORE_IC = ".ic v(xcore.xline.s1)=0 v(xcore.xline.s2)=0 v(xcore.xline.s3)=0 v(xcore.xline.s4)=0"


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


def trial(vdd, cycles, result, step_ps=20, settle_ns=None, save=None):
    """Control lines: one run of the free ring for settle_ns plus `cycles` periods of the bound in ls_tmax, its
    P0 period into the vector `result` (1 s when fewer than four rising edges were seen), the waveforms `save`
    (file, vectors) written, then the plot freed."""
    h = vdd / 2
    settle = SETTLE_NS if settle_ns is None else settle_ns
    L = [f"let ls_stop = {settle}n + ({cycles} + 1.5) * ls_tmax",
         "set ls_stop = $&ls_stop",
         f"tran {step_ps}p $ls_stop 0 {step_ps}p",
         "let ls_v = v(p0)",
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
         "if ls_count >= 4",
         "  let ls_first = vecmin(ls_m * ls_tc + (1 - ls_m))",
         "  let ls_last = vecmax(ls_m * ls_tc)",
         f"  let {result} = (ls_last - ls_first) / (ls_count - 1)",
         "end"]
    if save:
        L.append(f"wrdata {save[0]} " + " ".join(save[1]))
    return L + ["destroy all"]


def search(e, target_s, final=None):
    """Control lines of the search; at the end the vectors ls_band and ls_code hold the code found and
    ls_tfound its period, and the code sources are set to it. Each trial is echoed to the log.

    The search runs on the 20 ps step. With final = (cycles, file, vectors, settle_ns) it goes on to measuring
    runs of `cycles` periods under ACCURATE, which write their waveforms: the period there is 1 to 3 ps shorter
    than on the plain 20 ps step (1247.6 against 1249.9 ps at tt, band 18, A = 261; 1247.55 ps on a 2.5 ps
    step). A short run under ACCURATE first moves the 20 ps search's goal by that offset; while a measuring run
    is off the target by more than FINAL_TOL_PS, the goal moves again (at most FINAL_RUNS measuring runs)."""
    vdd = e["vdd"]
    L = ["let ls_lo = 0", "let ls_hi = 31", "let ls_tb = vector(32) * 0", f"let ls_target = {target_s:g}",
         "let ls_goal = ls_target", f"let ls_tmax = {SLOWEST_PS}p", f"let ls_acode = {SEARCH_A}",
         "let ls_tp = 0", "let ls_bb = 0", "let ls_band = 0", "let ls_code = 0", "let ls_tfound = 0",
         "let ls_tcoarse = 0", "let ls_a1 = 0", "let ls_t1 = 0", "let ls_next = 0", "let ls_k = 0",
         "let ls_up = 0", "let ls_dn = 0", "let ls_alo = 0", "let ls_ahi = 0", "let ls_tlo = 0", "let ls_thi = 0",
         "let ls_has_lo = 0", "let ls_has_hi = 0", "let ls_k2 = 0", "let ls_prev = 0"]
    L += set_code("ls_acode", vdd)
    # bands: bisection for the slowest band not slower than the target at A = 252; the period scales about as
    # 1 / (12 + band), which bounds the next trial's length from the last one's
    L += ["while ls_lo < ls_hi",
          "  let ls_bb = floor((ls_lo + ls_hi) / 2)"]
    L += ["  " + x for x in set_band("ls_bb", vdd)]
    L += ["  " + x for x in trial(vdd, BAND_CYCLES, "ls_tp")]
    L += ["  let ls_tb[ls_bb] = ls_tp",
          "  echo search band $&ls_bb period $&ls_tp",
          "  if ls_tp le ls_target",
          "    let ls_hi = ls_bb",
          "  else",
          "    let ls_lo = ls_bb + 1",
          "  end",
          f"  let ls_tmax = {SLOWEST_PS}p",
          "  if ls_tp lt 1",
          "    let ls_tmax = 1.3 * ls_tp * (12 + ls_bb) / (12 + ls_lo)",
          "  end",
          "end"]
    # the bracketing pair (lo - 1 slower, lo faster); a band not yet run is run now; the nearer is kept
    L += ["let ls_up = ls_lo", "let ls_dn = ls_lo - 1", "if ls_dn lt 0", "  let ls_dn = 0", "end"]
    for band in ("ls_up", "ls_dn"):
        L += [f"if ls_tb[{band}] eq 0"]
        L += ["  " + x for x in set_band(band, vdd)]
        L += [f"  let ls_tmax = {SLOWEST_PS}p"]
        L += ["  " + x for x in trial(vdd, BAND_CYCLES, "ls_tp")]
        L += [f"  let ls_tb[{band}] = ls_tp", f"  echo search band $&{band} period $&ls_tp", "end"]
    L += ["let ls_band = ls_up",
          "let ls_other = ls_dn",
          "if abs(ls_tb[ls_dn] - ls_target) lt abs(ls_tb[ls_up] - ls_target)",
          "  let ls_band = ls_dn",
          "  let ls_other = ls_up",
          "end"]
    if not final:
        L += set_band("ls_band", vdd)
        L += [f"let ls_code = {SEARCH_A}", "let ls_tcoarse = ls_tb[ls_band]"]
        L += codes(vdd)
        L += ["let ls_tfound = ls_tcoarse"]
    else:
        # each band of the pair in turn, the nearer first: a code step of several ps (a carry under mismatch)
        # can leave no code of a band within the tolerance
        cycles, path, vectors, settle = final
        body = set_band("ls_band", vdd)
        body += [f"let ls_code = {SEARCH_A}", "let ls_tcoarse = ls_tb[ls_band]", "let ls_goal = ls_target - ls_off"]
        body += codes(vdd)
        # a short run under ACCURATE gives the offset from the 20 ps step; the search moves its goal by it
        body += set_code("ls_code", vdd)
        body += ["let ls_tmax = 1.05 * ls_target", f"option {ACCURATE}"]
        body += trial(vdd, CODE_CYCLES, "ls_tfound")
        body += [f"option {PLAIN}",
                 "echo search accurate band $&ls_band code $&ls_code period $&ls_tfound",
                 f"if abs(ls_tfound - ls_target) ge {FINAL_TOL_PS}p",
                 "  let ls_off = ls_tfound - ls_tcoarse",
                 "  let ls_goal = ls_target - ls_off"]
        body += ["  " + x for x in codes(vdd)]
        body += ["end",
                 "let ls_k2 = 0",
                 f"while ls_k2 < {FINAL_RUNS}"]
        body += ["  " + x for x in set_code("ls_code", vdd)]
        body += ["  let ls_tmax = 1.05 * ls_target", f"  option {ACCURATE}"]
        body += ["  " + x for x in trial(vdd, cycles, "ls_tfound", settle_ns=settle, save=(path, vectors))]
        body += [f"  option {PLAIN}",
                 "  echo search measured band $&ls_band code $&ls_code period $&ls_tfound",
                 f"  if abs(ls_tfound - ls_target) lt {FINAL_TOL_PS}p",
                 "    let ls_done = 1",
                 "    break",
                 "  end",
                 "  let ls_off = ls_tfound - ls_tcoarse",
                 "  let ls_goal = ls_target - ls_off",
                 "  let ls_k2 = ls_k2 + 1",
                 "  let ls_prev = ls_code",
                 f"  if ls_k2 lt {FINAL_RUNS}"]
        body += ["    " + x for x in codes(vdd)]
        # the same code again: no code of this band comes nearer
        body += ["    if ls_code eq ls_prev",
                 "      break",
                 "    end",
                 "  end",
                 "end"]
        L += ["let ls_try = 0", "let ls_done = 0", "let ls_off = 0",
              "while ls_try lt 2"]
        L += ["  " + x for x in body]
        L += ["  if ls_done",
              "    break",
              "  end",
              "  let ls_band = ls_other",
              "  let ls_try = ls_try + 1",
              "end"]
    L += set_code("ls_code", vdd)
    L.append("echo search found band $&ls_band code $&ls_code period $&ls_tfound")
    return L


def codes(vdd):
    """Control lines: the code search on the 20 ps step for the period ls_goal, from ls_code whose period
    ls_tcoarse is known. Codes that run slower and faster than the goal bracket it; the next code is
    interpolated between them, or stepped by a typical slope until both are found. A code step of the line can be
    far from the typical one (about 1.3 ps at a mid-code carry under mismatch), so the bracket, not a slope,
    ends the search: within TOL_PS, or two adjacent codes. ls_code, ls_tcoarse: the nearest code to the goal."""
    L = ["let ls_has_lo = 0", "let ls_has_hi = 0", "let ls_a1 = ls_code", "let ls_t1 = ls_tcoarse",
         "let ls_k = 0",
         f"while ls_k < {CODE_TRIALS}",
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
         f"    let ls_next = floor(ls_a1 + (ls_t1 - ls_goal) / {STEP_GUESS_PS}p + 0.5)",
         "    if ls_next eq ls_a1",
         "      let ls_next = ls_a1 + 1 - 2 * (ls_t1 lt ls_goal)",
         "    end"]
    L += ["    " + x for x in clamp("ls_next")]
    L += ["    if ls_next eq ls_a1",
          "      break",
          "    end",
          "  end",
          "  let ls_a1 = ls_next"]
    L += ["  " + x for x in set_code("ls_a1", vdd)]
    L += ["  let ls_tmax = 1.05 * ls_target"]
    L += ["  " + x for x in trial(vdd, CODE_CYCLES, "ls_t1")]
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
