"""line_codes: the transistor line's bands and codes at one corner, in its own ngspice sessions.

The line runs as a free ring (SEL low, REF held low so REFB sits high), biased by bias_beta at each band, with
the loop's loads (review R10): a 10 fF standard load on every tap output and the phase detector on mux_front's
inverter outputs. Edge times are taken on the stage outputs. Periods are read with the error control acting at
the edges (reltol 1e-4): at band 16, tt, cycles scatter by 0.15 ps and the mean of 8 lies within 0.1 ps of a
run at a 0.5 ps step. Steps are read at a fixed 3 ps step (reltol 1e-5) on copies of the line in one deck, so
that they share one time grid: separate runs started alike repeat to about 0.015 ps, copies on one grid to about
0.005 ps at ss and 0.01 ps at fs.

1. Currents (DC, ring held open by SEL): each edge's current, the drain current of its mirror diode, at every
   code 0..63 in every band (all eight edges at the same code).
2. Codes (transient, each run started alike): in every band T(b, 0) and T(b, 504), each the ring's own period
   over 8 cycles after 2. Then the step runs, compared cycle by cycle (cycles 1 and 2) on the edge delays in
   place: each edge's period step alone, its own delay change plus the change it makes in the next edge of the
   ring. The step runs of a band share one deck of copies of the line on one time grid, each copy with its own
   reference buffer, bias and loads: copy a at all codes c, copy b with stages 1 and 3 at c + 1, copy c with
   stages 2 and 4 at c + 1; c = 0 in every band, and every binary carry c = 2^m - 1 (m = 1..5) in the carry
   bands. The sum check: the ring at all codes c + 1 against the ring at all codes c less the eight steps
   measured at c, at c = 0, 15 and 31 (A = 0, 120 and 248) in the sum bands; a run at all codes c + 1 that no
   step set holds runs alone (separate runs started alike repeat to about 0.015 ps). A sum that misses by more
   than 0.1 ps stops the bench before it prints any figure. By default (the sign-off's plan) band 16 has the
   carries and three sum codes, bands 0 and 31 the sum at code 0; with SIGNOFF_EVERY_BAND = 1 (--at every_band=1)
   every band has both. SIGNOFF_STEP_SESSIONS step decks run at once (default 1): each set is its own
   transient from its own operating point, and a set's waveform file is the same to the byte whichever set ran
   before it in its session.
3. Lock points: the band and A whose period is 1250 ps and 1666.7 ps (of the bands that hold it, the one whose
   A lies nearest mid, A from its own sweep), where it measures the eight tap phases against k T / 8, INB's
   delay and stage 1 against a plain stage.

Steps at every other code. A step of A moves one edge by one code. An edge's delay falls as 1 / I with its
current I, so its step at code c is s(r) dI(c) / dI(r) * I(r) I(r + 1) / (I(c) I(c + 1)), r the measured code
whose step switches the same legs (the carry with the same trailing ones, else code 0). The DC table holds
dI(c) exactly at every code: where it is positive the step is positive (monotonic), and since I(c) >= I(r)
for codes with the same trailing ones as a measured carry, the measured carry bounds them. In bands without
measured carries the scale comes from code 0, whose step is the largest where the legs are binary.

Stage 1 (band current times KF) has the smallest steps: about 0.003 ps at ss in the upper bands, and at fs
in the upper bands its rising edge is not starved, so that all 63 codes move the period by less than 0.005 ps.
Separate runs one code apart repeat to about 0.015 ps; copies one code apart on one grid to about 0.005 ps at
ss and 0.01 ps at fs. A step measured over a wider range of codes is no cure: in one copy, stage 1 moved over its
whole range changed the edges two stages on as well (stage 3's step at band 0, ss, read 0.42 against 0.34 ps
in runs one code apart).

The figures fine_step_max_ps and nonmonotonic_steps cover all 504 steps of every band: fine_step_bound = 1
says that the largest step is a scaled one, nonmonotonic_scaled_steps how many of the counted steps are scaled
ones; bandBB_steps_simulated, steps_simulated and steps_scaled say how many steps were simulated and how many
rest on the scaling; step_sum_err_max_pct (the summed steps against T(b, 0) - T(b, 504)) and
carry_scale_err_max_ps (code-0 scaling against the measured carries) show how well the scaling holds. The
measured carries: bandBB_carry_min_ps and bandBB_carry_max_ps in each carry band, carry_step_min_ps and
carry_step_max_ps over all; the sum check: sum_checks, sum_check_bands and sum_check_err_max_ps with its band
and code. A measured step no larger than its spread over the two cycles does not show its sign: all the steps
of that edge in that band count as non-monotonic, and unresolved_steps says how many. stage1_step_min_ps is the
least of stage 1's steps at code 0.

Prints cover_margin_pct, overlap_min_pct, fine_range_min_ps, fine_step_max_ps, nonmonotonic_steps (the
specification's definitions), tap_phase_err_max_ps (largest |P_k - P0 - k T / 8|, rising and falling edges,
at both lock points), and figures of its own: the line's period span, the non-starved and starved delay of an
edge from a fit T(b, 0) = T0 + K / (12 + b) (review R7), INB's delay, stage 1 against a plain stage and each
stage's t_R - t_F at the lock points (stageK_skew_ps at N = 8).
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
import mdll_meas as mm  # noqa: E402
import numpy as np  # noqa: E402

# CELL-SPECIFIC NAMES: stage outputs in ring order, the ring's inverted node, each edge's current
STAGES = ["xline.s1", "xline.s2", "xline.s3", "xline.s4"]
INB = "inb"
EDGE_CURRENT = {f"{e}{k}": f"@m.xline.xd{k}.{dev}.msky130_fd_pr__{fet}_01v8[id]"
                for k in range(1, 5) for e, dev, fet in (("R", "xdr", "nfet"), ("F", "xdpf", "pfet"))}

BANDS = range(32)
CARRIES = range(1, 6)          # codes 2^m - 1 -> 2^m
SUM_CODES = (0, 15, 31)        # the sum check: all codes c against all codes c + 1
# steps measured: 'band16' (the sign-off's, for its time) carries in band 16 and the sum check at its three codes
# there and at code 0 in bands 0 and 31; 'every' (make sweeps) carries and all three sum codes in every band
STEP_PLANS = {"band16": ((16,), {0: (0,), 16: SUM_CODES, 31: (0,)}),
              "every": (tuple(BANDS), {b: SUM_CODES for b in BANDS})}
SUM_TOL = 0.1e-12              # the specification's bound on the summed steps against the running ring
TARGETS = {8: 1250e-12, 6: 1666.7e-12}
STAGE_ODD = ["R1", "F1", "R3", "F3"]
STAGE1 = ["R1", "F1"]
STAGE_EVEN = ["R2", "F2", "R4", "F4"]
# periods: error control at the edges; steps: a fixed step, so that runs started alike stay comparable
TRAN = {"period": ("reltol=1e-4", "20p"), "step": ("reltol=1e-5", "3p")}
LONG = (2, 8)                  # cycles skipped, cycles averaged
SHORT = (1, 2)
LOCK = (2, 9)
MIN_CYCLES = 8                 # the specification's least count of cycles to average
SETTLE_TOL = 0.1e-12           # a step's spread over its two cycles
NO_STEP = 1e-18                # a step below 1e-6 ps is rounding, not a step
FIRST_STOP_NS = 36.0           # band 0's A = 0 run: 11.5 cycles of the slowest corner's 2.8 ns
TAP_LOAD = "10f"
MIN_GAP = 20e-12
# the step decks: copies of the line in one deck, each with its own reference buffer, bias and loads; these
# nodes and their sources are shared
SHARED_NODES = {"0", "VDD", "REF", "SEL", "EN"} | {f"B{j}" for j in range(5)}
COPY_TAGS = "abcd"


def circuit(e, code_lines, sel, schematic=False):
    vdd = e["vdd"]
    if schematic:
        L, line = dg.schematic_line(e)
    else:
        L, line = dg.includes(e, parents=("line",)), "line"
    L += [f"VDD VDD 0 {vdd}", "VREF REF 0 0", f"VSEL SEL 0 {sel}", f"VEN EN 0 {vdd}",
          "Xref REF REFB VDD 0 ref_buf"]
    L += [f"VB{j} B{j} 0 0" for j in range(5)]
    L += code_lines
    L += dg.bias_and_line([f"B{j}" for j in range(5)], "EN", "REFB", "SEL", dg.CODE_NODES, dg.TAPS, line=line)
    L += [f"CT{t} {t} 0 {TAP_LOAD}" for t in dg.TAPS]
    # the phase detector on mux_front's inverter outputs, as in the loop: its input buffers load the ring
    L.append("Xpd INA INB EARLY VDD 0 bbpd_sa")
    return L


def band_lines(b, vdd):
    return [f"alter VB{j} dc = {vdd * ((b >> j) & 1):g}" for j in range(5)]


def dc_deck(e):
    """Edge currents at codes 0..63 in every band: a swept source sets every edge's code (bit j of v(code))."""
    vdd = e["vdd"]
    codes = ["VC code 0 0"]
    for node in dg.CODE_NODES:
        j = int(node[-1])
        codes.append(f"B{node} {node} 0 V = {vdd:g} * (floor(v(code) / {2 ** j} + 1e-6) - "
                     f"2 * floor(v(code) / {2 ** (j + 1)} + 1e-6))")
    L = ["* line_codes: edge currents at every code and band"] + circuit(e, codes, vdd, schematic=True)
    cur = " ".join(EDGE_CURRENT[x] for x in dg.EDGES)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"save {cur}"]
    for b in BANDS:
        L += band_lines(b, vdd) + ["dc VC 0 63 1", f"wrdata dc{b:02d}.txt {cur}", "destroy all"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def code_lines(codes, vdd):
    return [f"alter V{edge}_{j} dc = {vdd * ((c >> j) & 1):g}" for edge, c in zip(dg.EDGES, codes) for j in range(6)]


def uniform(c, moved=(), step=1):
    return [c + step if edge in moved else c for edge in dg.EDGES]


def band_runs(b):
    """(name, codes) of the single runs of band b: A = 0, whose period sets the others' stops, and A = 504."""
    runs = [("a0", uniform(0), LONG), ("a504", uniform(63), LONG)]
    return [(name, codes, cycles, None, "period") for name, codes, cycles in runs]


def step_plan():
    """(carry bands, {band: sum codes}, sessions) from the run's settings: SIGNOFF_EVERY_BAND 1 takes the plan
    'every', 0 or unset 'band16'; SIGNOFF_STEP_SESSIONS says how many step decks run at once (default 1). Both
    come from signoff's --at, which writes them into the deck's header as numbers."""
    sessions, every = (whole(os.environ.get(name) or default, name, least)
                       for name, default, least in (("SIGNOFF_STEP_SESSIONS", "1", 1), ("SIGNOFF_EVERY_BAND", "0", 0)))
    if every > 1:
        raise dg.BenchError(f"SIGNOFF_EVERY_BAND = {every}: 0 or 1 expected")
    return STEP_PLANS["every" if every else "band16"] + (sessions,)


def whole(raw, name, least):
    try:
        value = float(raw)
    except ValueError:
        value = None
    if value is None or value != int(value) or value < least:
        raise dg.BenchError(f"{name} = {raw}: a whole number of at least {least} expected")
    return int(value)


def base_name(c):
    return "base" if c == 0 else f"c{c}"


def measured_codes(b, plan):
    return [0] + ([2 ** m - 1 for m in CARRIES] if b in plan[0] else [])


def band_sets(b, plan=STEP_PLANS["band16"]):
    """The step runs of band b, each set [(name, codes), ...] one deck of copies, copy a first: the base,
    stages 1 and 3 one code up, stages 2 and 4 one code up; at code 0, and in the plan's carry bands at each
    carry."""
    sets = []
    for c in measured_codes(b, plan):
        prefix = "" if c == 0 else base_name(c)
        sets.append([(base_name(c), uniform(c)), (f"{prefix}odd", uniform(c, STAGE_ODD)),
                     (f"{prefix}even", uniform(c, STAGE_EVEN))])
    return sets


def sum_runs(b, plan=STEP_PLANS["band16"]):
    """The runs the sum check of band b needs beyond its step sets: all codes at c + 1 for each sum code c, where
    that is not a set's base. A sum code whose steps the plan does not measure is an error."""
    measured = measured_codes(b, plan)
    runs = []
    for c in plan[1].get(b, ()):
        if c not in measured:
            raise dg.BenchError(f"band {b}: the sum check at code {c} needs the steps measured there")
        if c + 1 not in measured:
            runs.append((f"u{c + 1}", uniform(c + 1)))
    return runs


def period_lines(var, vdd, default):
    """Control lines: the mean period of stage 1's rising edges in the run just made, into the vector `var`
    (an over-estimate by at most a sample step a cycle; with fewer than 3 edges, `default`)."""
    s1 = f"v({STAGES[0]})"
    return [f"let lc_v = {s1}",
            "let lc_n1 = length(lc_v) - 1",
            "let lc_n2 = length(lc_v) - 2",
            f"let lc_up = (lc_v[1,$&lc_n1] gt {vdd / 2:g}) * (lc_v[0,$&lc_n2] le {vdd / 2:g})",
            "let lc_t = time[1,$&lc_n1]",
            "let lc_cnt = mean(lc_up) * length(lc_up)",
            f"let {var} = {default}",
            "if lc_cnt >= 3",
            f"  let {var} = (vecmax(lc_up * lc_t) - vecmin(lc_up * lc_t + (1 - lc_up))) / (lc_cnt - 1)",
            "end"]


def tran_deck(e, bands_runs, extra_vecs=(), first_stop_ns=FIRST_STOP_NS):
    """One session: each run starts alike (DC bias, the ring's stage outputs at 0) and stops after its count of
    cycles of the band's A = 0 period (A = 504: scaled by the previous band's ratio), or of its own estimate.
    bands_runs: [(band, [(name, codes, (skip, count), period estimate or None, kind), ...]), ...], kind a key
    of TRAN."""
    vdd = e["vdd"]
    first = first_stop_ns * 1e-9 / 11.5
    L = ["* line_codes: free-running line, bands and codes"] + circuit(e, dg.code_sources([0] * 8, vdd), 0)
    L.append(".ic " + " ".join(f"v({s})=0" for s in STAGES))
    vecs = " ".join(f"v({s})" for s in STAGES) + "".join(f" {v}" for v in extra_vecs)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"set t0_est = {first:.6e}", "set t0_new = 0", "set r504 = 1"]
    names = []
    for b, runs in bands_runs:
        L += band_lines(b, vdd)
        for name, codes, (skip, count), est, kind in runs:
            options, step = TRAN[kind]
            L += code_lines(codes, vdd)
            if est is not None:
                L.append(f"let lc_stop = {est * (skip + count + 0.5):.6e}")
            else:
                stretch = " * $r504" if name == "a504" else ""
                L.append(f"let lc_stop = $t0_est{stretch} * {skip + count + 0.6}")
            L += [f"option {options}", "set tnext = $&lc_stop", f"tran {step} $tnext 0 {step}",
                  f"wrdata b{b:02d}_{name}.txt {vecs}"]
            if name == "a0":
                L += period_lines("lc_t0", vdd, "$t0_est") + ["set t0_new = $&lc_t0"]
            if name == "a504":
                L += period_lines("lc_t504", vdd, 0) + ["if lc_t504 > 0", "  let lc_r = 1.03 * lc_t504 / $t0_new",
                                                       "  set r504 = $&lc_r", "end"]
            L.append("destroy all")
            if name == "a0":
                L.append("set t0_est = $t0_new")
            names.append((b, name, skip, count))
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", names


def copy_of(lines, tag):
    """One copy of the circuit's elements: instances and nodes renamed with `tag`, the shared nodes kept and
    the sources that drive them left out (the deck holds them once)."""
    out = []
    for line in lines:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "X":
            rest = [t for t in tok[1:] if "=" not in t]
            nodes = rest[:-1]
        elif kind in "VCR":
            nodes = tok[1:3]
        else:
            raise dg.BenchError(f"copy_of: no rule for the element '{tok[0]}'")
        if kind == "V" and nodes[0] in SHARED_NODES:
            continue
        renamed = [n if n in SHARED_NODES else f"{n}_{tag}" for n in nodes]
        out.append(" ".join([f"{tok[0]}_{tag}"] + renamed + tok[1 + len(nodes):]))
    return out


def copy_node(node, tag):
    """A node of the line in copy `tag`: xline.s1 -> xline_a.s1."""
    head, _, tail = node.partition(".")
    return f"{head}_{tag}.{tail}" if tail else f"{node}_{tag}"


def copies_deck(e, bands_sets, steps=True):
    """One session with copies of the line on one time grid, as many as each set holds: in a step deck every
    copy after the first one code above copy a in the codes it moves, every other code alike (steps=False: the
    sum check's runs, any codes). Each set starts alike and stops after SHORT of the band's A = 0 period.
    bands_sets: [(band, period, [(name, codes), ...]), ...]."""
    vdd = e["vdd"]
    count = len(bands_sets[0][2])
    least = 2 if steps else 1
    if not least <= count <= len(COPY_TAGS):
        raise dg.BenchError(f"copies_deck: {count} copies, {least} to {len(COPY_TAGS)} expected")
    tags = COPY_TAGS[:count]
    lines = circuit(e, dg.code_sources([0] * 8, vdd), 0)
    own = [x for x in lines if not x.startswith(".")]
    L = ["* line_codes: copies of the line, code steps on one time grid"]
    L += [x for x in lines if x.startswith(".")]
    L += [x for x in own if x.split()[0][0].upper() == "V" and x.split()[1] in SHARED_NODES]
    for tag in tags:
        L += copy_of(own, tag)
    L.append(".ic " + " ".join(f"v({copy_node(s, t)})=0" for t in tags for s in STAGES))
    vecs = " ".join(f"v({copy_node(s, t)})" for t in tags for s in STAGES)
    options, step = TRAN["step"]
    skip, count_cycles = SHORT
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"option {options}"]
    names = []
    for b, period, runs in bands_sets:
        if len(runs) != count:
            raise dg.BenchError(f"band {b}: a set of {len(runs)} runs in a deck of {count} copies")
        base = runs[0][1]
        for name, codes in runs[1:] if steps else []:
            moved = [x - y for x, y in zip(codes, base)]
            if any(d not in (0, 1) for d in moved) or not any(moved):
                raise dg.BenchError(f"run {name}: each copy must lie one code above copy a in the codes it "
                                    f"moves, got {moved}")
        L += band_lines(b, vdd)
        for tag, (_, codes) in zip(tags, runs):
            L += [f"alter V{edge}_{j}_{tag} dc = {vdd * ((c >> j) & 1):g}"
                  for edge, c in zip(dg.EDGES, codes) for j in range(6)]
        L += [f"tran {step} {period * (skip + count_cycles + 0.5):.6e} 0 {step}",
              f"wrdata b{b:02d}_{runs[0][0]}.txt {vecs}", "destroy all"]
        names.append((b, [name for name, _ in runs]))
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", names


def read_copies(path, vdd, count):
    """RingCycles of each copy from a deck's waveform file, copy a first."""
    tab = mm.read_wrdata(path)
    return [mm.ring_cycles(tab["time"], [tab[f"v({copy_node(s, t)})"] for s in STAGES], vdd, min_gap=MIN_GAP)
            for t in COPY_TAGS[:count]]


def read_ring(wd, name, vdd):
    tab = mm.read_wrdata(os.path.join(wd, name + ".txt"))
    return tab, mm.ring_cycles(tab["time"], [tab[f"v({s})"] for s in STAGES], vdd, min_gap=MIN_GAP)


def run_step_decks(e, plan, T0, rings):
    """The step sets and the sum check's runs of every band, grouped into decks by their copy count, each group
    split over the plan's sessions, which run at once; their rings go into `rings`."""
    wd, vdd = e["SIGNOFF_DIR"], e["vdd"]
    sessions = plan[2]
    groups = {}
    for b in BANDS:
        for runs in band_sets(b, plan):
            groups.setdefault(("steps", len(runs)), []).append((b, T0[b], runs))
        extra = sum_runs(b, plan)
        if extra:
            groups.setdefault(("sums", len(extra)), []).append((b, T0[b], extra))
    decks = []
    for (kind, count), sets in sorted(groups.items()):
        parts = [sets[i::sessions] for i in range(min(sessions, len(sets)))]
        for i, part in enumerate(parts):
            name = f"line_{kind}{count}" + (f"_{i + 1}" if len(parts) > 1 else "")
            text, names = copies_deck(e, part, steps=kind == "steps")
            decks.append((text, name, count, names))
    with ThreadPoolExecutor(max_workers=sessions) as pool:
        list(pool.map(lambda d: dg.run_ngspice(d[0], wd, d[1]), decks))
    for _, _, count, names in decks:
        for b, run_names in names:
            found = read_copies(os.path.join(wd, f"b{b:02d}_{run_names[0]}.txt"), vdd, count)
            rings.update({(b, name): r for name, r in zip(run_names, found)})


def body():
    e = dg.env()
    wd = e["SIGNOFF_DIR"]
    vdd = e["vdd"]

    # 1. edge currents
    with dg.phase("currents"):
        dg.run_ngspice(dc_deck(e), wd, "line_currents")
    current = {}
    for b in BANDS:
        tab = mm.read_table(os.path.join(wd, f"dc{b:02d}.txt"))
        if len(tab) != 64:
            raise mm.MeasError(f"dc{b:02d}.txt: {len(tab)} codes, 64 expected")
        for edge in dg.EDGES:
            current[(b, edge)] = np.abs(tab[EDGE_CURRENT[edge]])

    # 2. codes
    text, names = tran_deck(e, [(b, band_runs(b)) for b in BANDS])
    with dg.phase("periods"):
        dg.run_ngspice(text, wd, "line_codes")
    rings = {(b, name): read_ring(wd, f"b{b:02d}_{name}", vdd)[1] for b, name, _, _ in names}
    T0 = {b: mm.window_mean(rings[(b, "a0")], *LONG)[0] for b in BANDS}
    T504 = {b: mm.window_mean(rings[(b, "a504")], *LONG)[0] for b in BANDS}
    plan = step_plan()
    with dg.phase("steps"):
        run_step_decks(e, plan, T0, rings)
    steps, measured_all, blind, sums, sum_err, carry_err = step_table(rings, current, T0, T504, plan)
    check_sums(sums)

    ends = [(T0[b], T504[b]) for b in BANDS]
    cover = min(mm.cover_margin_pct(ends, t) for t in TARGETS.values())
    print(f"cover_margin_pct = {cover:.3f}")
    print(f"overlap_min_pct = {mm.overlap_min_pct(ends):.3f}")
    print(f"fine_range_min_ps = {min(t0 - t5 for t0, t5 in ends) * 1e12:.3f}")
    print(f"t_max_ps = {max(T0.values()) * 1e12:.2f}")
    print(f"t_min_ps = {min(T504.values()) * 1e12:.2f}")

    worst = max(steps, key=lambda k: abs(steps[k][0]).max())
    s, bound = steps[worst]
    c = int(np.argmax(np.abs(s)))
    print(f"fine_step_max_ps = {abs(s[c]) * 1e12:.4f}")
    # a step whose sign the runs do not show counts against the row, like a negative one
    counted = {k: v.size if k in blind else int(np.sum(v < 0)) for k, (v, _) in steps.items()}
    counted_scaled = {k: int(np.sum(bd)) if k in blind else int(np.sum((v < 0) & bd))
                      for k, (v, bd) in steps.items()}
    print(f"nonmonotonic_steps = {sum(counted.values())}")
    print(f"nonmonotonic_scaled_steps = {sum(counted_scaled.values())}")
    print(f"unresolved_steps = {sum(steps[k][0].size for k in blind)}")
    print(f"fine_step_bound = {int(bound[c])}")
    print(f"fine_step_max_band = {worst[0]}")
    print(f"fine_step_max_code = {c}")
    print(f"fine_step_max_edge = {dg.EDGES.index(worst[1])}")
    print(f"fine_step_measured_max_ps = {max(abs(x) for x in measured_all.values()) * 1e12:.4f}")
    print(f"fine_step_measured_min_ps = {min(measured_all.values()) * 1e12:.4f}")
    first = {(b, x): steps[(b, x)][0][0] for b in BANDS for x in STAGE1}
    low = min(first, key=first.get)
    print(f"stage1_step_min_ps = {first[low] * 1e12:.4f}")
    print(f"stage1_step_min_band = {low[0]}")
    print(f"stage1_step_min_edge = {dg.EDGES.index(low[1])}")
    print(f"fine_step_a0_max_ps = {max(abs(steps[(b, 'R1')][0][0]) for b in BANDS) * 1e12:.4f}")
    print(f"fine_step_c0_max_ps = {max(abs(steps[(b, x)][0][0]) for b in BANDS for x in dg.EDGES) * 1e12:.4f}")
    print(f"current_nonmonotonic_codes = {sum(int(np.sum(np.diff(i) <= 0)) for i in current.values())}")
    print(f"step_sum_err_max_pct = {sum_err:.3f}")
    print(f"carry_scale_err_max_ps = {carry_err * 1e12:.4f}")

    # measured and scaled steps, the measured carries, the sum checks
    simulated = {b: sum(1 for (bb, _, _) in measured_all if bb == b) for b in BANDS}
    for b in BANDS:
        print(f"band{b:02d}_steps_simulated = {simulated[b]}")
    print(f"steps_simulated = {sum(simulated.values())}")
    print(f"steps_scaled = {504 * len(BANDS) - sum(simulated.values())}")
    carries = {}
    for (b, _, c), step in measured_all.items():
        if c > 0:
            carries.setdefault(b, []).append(step)
    for b in sorted(carries):
        print(f"band{b:02d}_carry_min_ps = {min(carries[b]) * 1e12:.4f}")
        print(f"band{b:02d}_carry_max_ps = {max(carries[b]) * 1e12:.4f}")
    print(f"carry_bands = {len(carries)}")
    every = [x for v in carries.values() for x in v]
    print(f"carry_step_min_ps = {min(every) * 1e12:.4f}")
    print(f"carry_step_max_ps = {max(every) * 1e12:.4f}")
    b, c, x = max(sums, key=lambda z: z[2])
    print(f"sum_checks = {len(sums)}")
    print(f"sum_check_bands = {len({z[0] for z in sums})}")
    print(f"sum_check_err_max_ps = {x * 1e12:.4f}")
    print(f"sum_check_worst_band = {b}")
    print(f"sum_check_worst_code = {c}")

    # non-starved and starved parts (review R7): T(b, 0) = T0 + K / (12 + b), the band current being (12 + b)
    # units; a least-squares fit over the 32 bands of this corner. T0 / 8 is the non-starved delay of an edge.
    x = np.array([1.0 / (12 + b) for b in BANDS])
    y = np.array([T0[b] for b in BANDS])
    slope, t0 = np.polyfit(x, y, 1)
    print(f"nonstarved_edge_ps = {t0 / 8 * 1e12:.2f}")
    print(f"starved_edge_b16_ps = {slope / 28 / 8 * 1e12:.2f}")
    print(f"starved_fit_err_ps = {np.abs(y - (t0 + slope * x)).max() * 1e12:.2f}")
    for b in [x for x in (0, 8, 16, 24, 31) if x in T0]:
        print(f"band{b:02d}_t0_ps = {T0[b] * 1e12:.2f}")
        print(f"band{b:02d}_t504_ps = {T504[b] * 1e12:.2f}")

    # 3. lock points; a target that no band holds has none (its cover margin above is negative), and the tap
    # figures that need both points are not printed, so their rows read as not measured
    points = {}
    for n, t in TARGETS.items():
        try:
            points[n] = lock_point(steps, T0, T504, t)
        except mm.MeasError:
            pass
        print(f"n{n}_lock_point_found = {int(n in points)}")
    if not points:
        return
    taps = [f"v({t.lower()})" for t in dg.TAPS] + [f"v({INB})"]
    runs = [(b, [(f"n{n}", dg.spread(a), LOCK, 1.02 * TARGETS[n], "period")]) for n, (b, a) in points.items()]
    text, _ = tran_deck(e, runs, taps)
    with dg.phase("lock_points"):
        dg.run_ngspice(text, wd, "line_lock_points")
    errs, mism, deltas = [], [], []
    for n, (b, a) in points.items():
        tab, ring = read_ring(wd, f"b{b:02d}_n{n}", vdd)
        err, fig = lock_figures(tab, ring, vdd)
        errs.append(err)
        mism.append(abs(fig["stage1_minus_plain"]))
        deltas += [fig["delta_rise"], fig["delta_fall"]]
        print(f"n{n}_band = {b}")
        print(f"n{n}_code = {a}")
        for k, v in fig.items():
            print(f"n{n}_{k}_ps = {v * 1e12:.3f}")
        print(f"n{n}_tap_phase_err_ps = {err * 1e12:.3f}")
        if n == 8:
            for k in range(4):
                print(f"stage{k + 1}_skew_ps = {fig[f'stage{k + 1}_skew'] * 1e12:.3f}")
            print(f"stage_delay_ps = {fig['stage_delay'] * 1e12:.3f}")
    if len(points) < len(TARGETS):
        return
    print(f"tap_phase_err_max_ps = {max(errs) * 1e12:.3f}")
    print(f"stage1_mismatch_max_ps = {max(mism) * 1e12:.3f}")
    print(f"delta_ps = {np.mean(deltas) * 1e12:.3f}")
    print(f"delta_spread_ps = {np.ptp(deltas) * 1e12:.3f}")


def unresolved(base, moved, edges):
    """Edges whose measured step is no larger than its spread over the window's cycles: its sign is not shown."""
    first, count = SHORT
    per_cycle = [mm.single_edge_steps(base, moved, edges, first + i, 1) for i in range(count)]
    mean = mm.single_edge_steps(base, moved, edges, first, count)
    return {e for e in edges if not abs(mean[e]) > max(np.ptp([c[e] for c in per_cycle]), NO_STEP)}


def step_table(rings, current, T0, T504, plan):
    """Every edge's step at every code of every band: {(band, edge): (steps, bound)}, the measured steps
    {(band, edge, code): step}, the (band, edge) whose measured step the runs do not resolve, the sum checks
    [(band, code, error)] and the checks of the scaling."""
    steps, measured_all, blind, sums = {}, {}, set(), []
    sum_err = carry_err = 0.0
    for b in BANDS:
        runs = {name: r for (bb, name), r in rings.items() if bb == b}
        measured = {edge: {} for edge in dg.EDGES}
        for c in measured_codes(b, plan):
            base = runs[base_name(c)]
            tag = "" if c == 0 else base_name(c)
            for moved, edges in ((f"{tag}odd", STAGE_ODD), (f"{tag}even", STAGE_EVEN)):
                found = mm.single_edge_steps(base, runs[moved], edges, *SHORT, settle_tol=SETTLE_TOL)
                blind |= {(b, edge) for edge in unresolved(base, runs[moved], edges)}
                for edge, step in found.items():
                    measured[edge][c] = step
                    measured_all[(b, edge, c)] = step
        total = 0.0
        for edge in dg.EDGES:
            steps[(b, edge)] = mm.steps_from_currents(current[(b, edge)], measured[edge])
            total += steps[(b, edge)][0].sum()
            if len(measured[edge]) > 1:
                scaled, _ = mm.steps_from_currents(current[(b, edge)], {0: measured[edge][0]})
                for c, step in measured[edge].items():
                    carry_err = max(carry_err, abs(scaled[c] - step))
        sum_err = max(sum_err, abs(total / (T0[b] - T504[b]) - 1) * 100)
        # the ring at all codes c + 1 against the ring at all codes c less the eight steps measured there
        for c in plan[1].get(b, ()):
            after = runs[base_name(c + 1)] if base_name(c + 1) in runs else runs[f"u{c + 1}"]
            t_c = mm.window_mean(runs[base_name(c)], *SHORT)[0]
            t_after = mm.window_mean(after, *SHORT)[0]
            sums.append((b, c, abs(t_c - sum(measured[x][c] for x in dg.EDGES) - t_after)))
    return steps, measured_all, blind, sums, sum_err, carry_err


def check_sums(sums):
    """The sum check's gate: a sum that misses by more than SUM_TOL, or none at all, is an error."""
    if not sums:
        raise dg.BenchError("no sum check was run")
    missed = [(b, c, x) for b, c, x in sums if not x <= SUM_TOL]
    if missed:
        raise dg.BenchError("the sum check misses in " + ", ".join(
            f"band {b} at code {c} ({x * 1e12:.4f} ps)" for b, c, x in missed) +
            f": the summed steps are not within {SUM_TOL * 1e12:g} ps of the running ring")


def lock_point(steps, T0, T504, target):
    """(band, A) whose period is nearest `target`: of the bands that hold it, the one whose A lies nearest mid.
    T(b, A) is T(b, 0) less the steps of A's spread, scaled so that the sum over all 504 meets T(b, 504)."""
    best = None
    for b in BANDS:
        if not T504[b] < target < T0[b]:
            continue
        order = [steps[(b, dg.EDGES[a % 8])][0][a // 8] for a in range(504)]
        cum = np.concatenate([[0.0], np.cumsum(order)])
        period = T0[b] - (T0[b] - T504[b]) * cum / cum[-1]
        a = int(np.argmin(np.abs(period - target)))
        if best is None or abs(a - 252) < abs(best[1] - 252):
            best = (b, a)
    if best is None:
        raise mm.MeasError(f"no band holds {target * 1e12:.1f} ps")
    return best


def lock_figures(tab, ring, vdd):
    """At a lock point: the largest tap phase error against k T / 8, and INB's delay, stage 1 against a plain
    stage and each stage's t_R - t_F."""
    skip, count = LOCK
    t = tab["time"]
    period, d = mm.window_mean(ring, skip, count)
    start = float(np.asarray(t)[0]) + skip * period
    waves = {x.lower(): tab[f"v({x.lower()})"] for x in dg.TAPS}
    _, spacing = mm.phases(t, waves, "p0", vdd, MIN_CYCLES, start=start)
    err = max(s.err_s for s in spacing.values())
    s4 = tab[f"v({STAGES[3]})"]
    inb = tab[f"v({INB})"]
    fall4 = mm.crossings(t, s4, vdd, "fall", start=start, min_gap=MIN_GAP)
    rise4 = mm.crossings(t, s4, vdd, "rise", start=start, min_gap=MIN_GAP)
    fall4, rise4 = fall4[fall4 < t[-1] - period], rise4[rise4 < t[-1] - period]
    delta_rise = mm.mean_delay(fall4, mm.crossings(t, inb, vdd, "rise", min_gap=MIN_GAP), period, MIN_CYCLES, "INB rise")[0]
    delta_fall = mm.mean_delay(rise4, mm.crossings(t, inb, vdd, "fall", min_gap=MIN_GAP), period, MIN_CYCLES, "INB fall")[0]
    plain = sum(d[x] for x in dg.EDGES[2:]) / 6
    fig = {"period": period, "delta_rise": delta_rise, "delta_fall": delta_fall,
           "stage1_minus_plain": (d["R1"] + d["F1"]) / 2 - plain, "stage_delay": plain}
    for k in range(1, 5):
        fig[f"stage{k}_skew"] = d[f"R{k}"] - d[f"F{k}"]
    return err, fig


if __name__ == "__main__":
    dg.main(body)
