"""Random jitter of the locked line, an estimate from .noise and the impulse sensitivity function."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
import mdll_meas as mm  # noqa: E402

F_LO = 10e3
F_HI = 50e6
REF_RJ_S = 0.3e-12
STAGES = 4
KICK_STAGE = 2
KICK_NET = "v1"     # the starved node of a plain stage
KICK_Q = 0.5e-15
KICK_W = 20e-12
KICKS = 30
LEAD = 6           # unkicked cycles before the first kick and after the last
SETTLE_NS = 6.0
PERIOD_CYCLES = 8  # cycles of the run that measures the period before the kicks are placed
MAX_GAP = 2.0 / KICKS
SPLIT_TOLERANCE = 0.01  # own, bias and REF against rj_ps in power; the log interpolation of a sum is not exact
BIAS_INSTANCE = "xbias."
GROUPS = ("own", "bias")
KINDS = ("flicker", "white")


class JitterError(Exception):
    """The runs cannot give an estimate (a kick without its edges, a noise file unread)."""


# DECKS
def kick_node(e):
    """Stage KICK_STAGE's starved node, as the line of this run names it."""
    return "xline." + dg.line_net(e, f"xd{KICK_STAGE}", KICK_NET)


def isf_deck(header, vdd, period_s, node):
    """Free-running line (header: line_header lines with band and codes set) with KICKS charge kicks of KICK_Q
    into stage KICK_STAGE's starved node (node), one a cycle, each a 1/KICKS cycle later in phase."""
    t0 = SETTLE_NS * 1e-9 + LEAD * period_s
    times = [t0 + k * period_s * (1 + 1 / KICKS) for k in range(KICKS)]
    peak = 2 * KICK_Q / KICK_W
    pwl = ["0 0"]
    for t in times:
        pwl += [f"{t:.5e} 0", f"{t + KICK_W / 2:.5e} {peak:.5e}", f"{t + KICK_W:.5e} 0"]
    t_end = times[-1] + (2 + LEAD) * period_s
    L = list(header)
    L.append(f"Ikick 0 {node} PWL(" + " ".join(pwl) + ")")
    step = period_s / 200
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"tran {step:.4e} {t_end:.5e} 0 {step:.4e}", f"wrdata isf.txt v(p0) v(xline.s{KICK_STAGE - 1}) v({node})",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", times


def period_deck(header, period_s):
    """The same free-running line for SETTLE_NS and PERIOD_CYCLES cycles of period_s (an estimate), at the ISF
    run's step, to measure the period that spaces the kicks."""
    step = period_s / 200
    L = list(header)
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit",
          f"tran {step:.4e} {SETTLE_NS * 1e-9 + (PERIOD_CYCLES + 1) * period_s:.5e} 0 {step:.4e}",
          "wrdata period.txt v(p0)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def period_from_run(t, v_p0, vdd):
    """Mean period (s) of P0's rising edges after SETTLE_NS."""
    e = mm.crossings(t, v_p0, vdd, "rise", start=SETTLE_NS * 1e-9)
    if e.size < PERIOD_CYCLES - 2:
        raise JitterError(f"{e.size} P0 edges where {PERIOD_CYCLES} cycles were run")
    return float(np.diff(e).mean())


def check_coverage(phase):
    """The kicks must sample the whole cycle: phase_weights spreads a gap over the samples beside it."""
    p = np.sort(np.asarray(phase, dtype=float))
    gaps = np.diff(np.concatenate([p, [p[0] + 1.0]]))
    if gaps.max() > MAX_GAP:
        raise JitterError(f"the kicks leave a gap of {gaps.max():.3f} of the cycle (at most {MAX_GAP:.3f})")
    return float(gaps.max())


def levels(vdd):
    """The starved node's bias points for .noise: its two rest levels and mid-swing."""
    return [0.02, vdd / 2, vdd - 0.02]


def noise_deck(header, vdd, ref_high, level, node):
    """The line with stage 1 following a static REF through the select branch (SEL high), so stage KICK_STAGE's
    input rests at a rail, and its starved node held at `level` by a source whose current is the output."""
    L = [x for x in header if not x.startswith(("VREF ", "VSEL ", ".ic "))]
    L += [f"VREF REF 0 {vdd if ref_high else 0:g} ac 1", f"VSEL SEL 0 {vdd:g}",
          f"Vhold {node} 0 {level:g}", "Hsense isense 0 Vhold 1"]
    L += [".control", "set num_threads=1", "set filetype=ascii", "op",
          "noise v(isense) VREF dec 5 1k 2g 1", "setplot noise1", "write noise.raw", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_ascii_raw(path):
    """{name: array} from an ngspice ascii raw file of one real plot."""
    with open(path) as f:
        text = f.read()
    if "Values:" not in text or "Variables:" not in text:
        raise JitterError(f"{path}: not an ascii raw file")
    head, values = text.split("Values:", 1)
    names = []
    n_var = n_pts = None
    lines = head.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            n_var = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_pts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[i + 1 + k].split()[1] for k in range(n_var)]
    tok = values.split()
    if n_var is None or n_pts is None or len(tok) != n_pts * (n_var + 1):
        raise JitterError(f"{path}: {len(tok)} values where {n_pts} points of {n_var} were announced")
    data = np.array(tok, dtype=float).reshape(n_pts, n_var + 1)[:, 1:]
    return {n: data[:, k] for k, n in enumerate(names)}


def noise_parts(raw):
    """(f, {(group, kind): current noise (A^2/Hz) into the held node}): group "bias" for the bias generator
    (shared by every stage), "own" for all other devices; kind "flicker" for a device's 1/f part, "white" for
    the rest of it."""
    f = raw.get("frequency")
    if f is None:
        raise JitterError("noise file has no frequency")
    parts = {(g, k): np.zeros_like(f) for g in GROUPS for k in KINDS}
    # a device's total, not its parts (NAME.1overf, NAME.id, ... whose NAME is also in the file)
    devices = [n for n in raw if n.startswith("onoise.") and n.rsplit(".", 1)[0] not in raw]
    if not devices:
        raise JitterError("noise file holds no device contributions")
    for n in devices:
        g = "bias" if BIAS_INSTANCE in n else "own"
        total = raw[n] ** 2
        flicker = raw[n + ".1overf"] ** 2 if n + ".1overf" in raw else np.zeros_like(f)
        if (flicker > total * (1 + 1e-6)).any():
            raise JitterError(f"{n}: its 1/f part exceeds its total")
        parts[(g, "flicker")] += flicker
        parts[(g, "white")] += total - np.minimum(flicker, total)
    # ngspice lists no contribution for the kit's resistors: what the devices leave of the total is taken as the
    # bias resistor's (thermal, white), and counted with the bias (common to every stage), up to a fifth of the
    # total
    total = raw["onoise_spectrum"] ** 2
    rest = total - sum(parts.values())
    if (rest < -0.01 * total).any() or (rest > 0.2 * total).any():
        raise JitterError("device contributions do not add up to the total output noise")
    parts[("bias", "white")] += np.maximum(rest, 0.0)
    return f, parts


def noise_groups(raw):
    """(f, own, bias): noise_parts summed over flicker and white."""
    f, parts = noise_parts(raw)
    return f, parts[("own", "flicker")] + parts[("own", "white")], parts[("bias", "flicker")] + parts[("bias", "white")]


# ISF
def isf_from_run(t, v_p0, v_in, v_node, vdd, times, period_s):
    """Per kick: (phase in [0, 1) after the kicked stage's input rose, shift of later edges per injected charge
    (s/C), 1 if the kicked stage's input was high, the starved node's voltage). The unkicked period comes from
    the lead-in and tail cycles. Returns the rows in kick order, the period's drift over the run and the
    unkicked period (s)."""
    e = mm.crossings(t, v_p0, vdd, "rise", start=SETTLE_NS * 1e-9)
    up = mm.crossings(t, v_in, vdd, "rise", start=SETTLE_NS * 1e-9)
    lead = e[(e < times[0]) & (e > times[0] - LEAD * period_s * 1.05)]
    tail = e[e > times[-1] + 1.5 * period_s]
    if lead.size < LEAD - 2 or tail.size < LEAD - 4:
        raise JitterError("too few unkicked cycles around the kicks")
    t_lead, t_tail = np.diff(lead).mean(), np.diff(tail).mean()
    mid_lead, mid_tail = lead.mean(), tail.mean()
    out = []
    for tk in times:
        j = np.searchsorted(e, tk) - 1
        per = np.interp(tk, [mid_lead, mid_tail], [t_lead, t_tail])
        if j < 0 or j + 1 >= e.size or e[j + 1] > tk + per * (1 + 1 / KICKS):
            raise JitterError(f"kick at {tk:.4e} s has no edges around it before the next kick")
        # the next edge already carries the whole shift (measured: within 0.03 ps of the edge after it)
        shift = e[j + 1] - e[j] - per
        k = np.searchsorted(up, tk) - 1
        if k < 0:
            raise JitterError("kick before the stage's first input edge")
        phase = ((tk - up[k]) / per) % 1.0
        tp = tk + KICK_W / 2
        high = float(np.interp(tp, t, v_in) > vdd / 2)
        out.append((phase, shift / KICK_Q, high, float(np.interp(tp, t, v_node))))
    return np.array(out), abs(t_tail - t_lead), (t_lead + t_tail) / 2


# ESTIMATE
def phase_weights(phase):
    """Each sample's share of the cycle: half the phase gaps to its neighbours round the circle (sum 1)."""
    phase = np.asarray(phase, dtype=float)
    order = np.argsort(phase)
    p = phase[order]
    gaps = np.diff(np.concatenate([p, [p[0] + 1.0]]))
    share = (gaps + np.roll(gaps, 1)) / 2
    w = np.empty_like(share)
    w[order] = share
    return w


def rate_psd(isf, f, spectra, f0):
    """One-sided PSD (1/Hz) of the line's timing rate dx/dt at offsets f. isf: rows of isf_from_run, one a kick,
    each weighted by its share of the cycle. spectra: {(input high, node level): (own, bias)}, the current noise (A^2/Hz) into
    the starved node at that bias point; each kick takes the nearest level of its input state. A group (the
    node driven by its pull-down, input high, or by its pull-up) enters by the mean of |ISF| x noise amplitude
    at f and by the rest of its power at f0 (the noise folded down from the harmonics). Own noise is
    independent between stages and groups; bias noise is common to all and adds in amplitude, so the sum is
    an upper bound for it."""
    h = np.abs(isf[:, 1])
    high = isf[:, 2] > 0.5
    w = phase_weights(isf[:, 0])
    lv = np.array(sorted({k[1] for k in spectra}))
    i0 = np.argmin(np.abs(np.log(f) - np.log(f0)))
    s_own = np.zeros_like(f)
    amp_bias = np.zeros_like(f)
    pow_bias0 = 0.0
    for g in (True, False):
        a_own = np.zeros_like(f)
        p_own0 = 0.0
        for hk, wk, hi, node in zip(h, w, high, isf[:, 3]):
            if hi != g:
                continue
            own, bias = spectra[(g, lv[np.argmin(np.abs(lv - node))])]
            a_own += wk * hk * np.sqrt(own)
            p_own0 += wk * hk ** 2 * own[i0]
            amp_bias += wk * hk * np.sqrt(bias)
            pow_bias0 += wk * hk ** 2 * bias[i0]
        s_own += STAGES * (a_own ** 2 + max(p_own0 - a_own[i0] ** 2, 0.0))
    return s_own + (STAGES * amp_bias) ** 2 + STAGES * max(pow_bias0 - amp_bias[i0] ** 2, 0.0)


def highpass2(f, fc):
    x = (f / fc) ** 2
    return x / (1 + x)


def reset_weight(f, t_ref):
    """Power weight of the phase since the last injected edge (accumulate and dump at every REF edge), averaged
    over the REF cycle: 2 (1 - sin(2 pi f T) / (2 pi f T)); (2 pi f T)^2 / 3 well below f_ref, 2 above it."""
    return 2 * (1 - np.sinc(2 * f * t_ref))


def integrate_rj(f, s_rate, f_bw, f_ref, ref_rj=REF_RJ_S, injection=True):
    """rms jitter (s) from F_LO to F_HI of the accumulated timing x = integral of dx/dt: dx/dt high-passed by the
    bang-bang loop (first order at f_bw) and, with injection, x weighted by the reset of the ring's phase at
    every REF edge; REF's own jitter added in power."""
    g = np.logspace(np.log10(F_LO), np.log10(F_HI), 2000)
    s = np.exp(np.interp(np.log(g), np.log(f), np.log(s_rate))) / (2 * np.pi * g) ** 2
    s = s * highpass2(g, f_bw)
    if injection:
        s = s * reset_weight(g, 1 / f_ref)
    return float(np.sqrt(np.trapezoid(s, g) + ref_rj ** 2))


def rate_parts(isf, f, parts, f0):
    """dx/dt's PSD of each source alone, {(group, kind): PSD} with kind "all" for a group's total, from parts
    {(input high, node level): noise_parts}. Own and bias add up to rate_psd exactly. Flicker and white of a
    group do not quite, since each enters by its amplitude summed over the cycle and by the rest of its power
    at f0, but where one of them rules it is nearly the group's total."""
    zero = np.zeros_like(f)
    out = {}
    for g in GROUPS:
        for k in KINDS + ("all",):
            spectra = {}
            for point, p in parts.items():
                s = p[(g, "flicker")] + p[(g, "white")] if k == "all" else p[(g, k)]
                spectra[point] = (s, zero) if g == "own" else (zero, s)
            out[(g, k)] = rate_psd(isf, f, spectra, f0)
    return out


def split_rj(f, rates, f_bw, f_ref, ref_rj=REF_RJ_S):
    """rms jitter (s) of each source as integrate_rj makes it, {name: s}: own, own_flicker, own_white, bias,
    bias_flicker, bias_white and ref; a source that is silent gives 0."""
    out = {}
    for (g, k), s in rates.items():
        name = g if k == "all" else f"{g}_{k}"
        out[name] = integrate_rj(f, np.maximum(s, 1e-300), f_bw, f_ref, ref_rj=0.0) if s.max() > 0 else 0.0
    out["ref"] = ref_rj
    return out


def edge_sigma(f, s_rate, f0, period_s):
    """rms of each of a cycle's eight edge delays for the model's white period noise: dx/dt's PSD at f0 over a
    period gives a cycle's variance S T / 2."""
    s0 = float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s_rate))))
    return np.sqrt(s0 * period_s / 2 / 8)
