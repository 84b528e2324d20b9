import json
import math
import os
import re
import sys
import textwrap
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
USAGE = """usage: python3 doc/datasheet.py SPEC_DIR "RUN NAME" [--out DIR]

SPEC_DIR is a sign-off run's build/signoff/mdll/spec folder (or the spec folder of a signoff sim --out run).
Writes DIR/datasheet.md and its plots (DIR defaults to doc/)."""

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
NMULS = (8, 6)
TARGET_PS = {8: 1250.0, 6: 1666.7}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOOSE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
NOT_MEASURED = re.compile(r"^note: ([A-Za-z_][A-Za-z0-9_]*) not measured: (.*)$")
# benches that print their minutes only when they end their body
TIMED = ("line_codes", "loop", "model")
BLOCKS = ["line", "bias_beta", "div_tspc", "sel_gen", "bbpd_sa", "duty_cmp", "dqs_buf", "ref_buf"]
LIMITS = os.path.join(ROOT, "signoff", "mdll.limits.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
WIDTH = 115
sys.path.insert(0, ROOT)


class DatasheetError(Exception):
    """The run's folder cannot be read into a table without misplacing a figure."""


# READING A RUN
class Run:
    """One bench run's folder: its figures, the values it printed that are not numbers, its bench error and
    which cells it simulated as extracted layout or as schematic."""

    def __init__(self, bench, point, figures, unparsed, error, cells, reasons=None):
        self.bench = bench
        self.point = point
        self.unparsed = unparsed
        self.reasons = reasons or {}
        self.cells = cells
        self.error = error
        if error is None and bench in TIMED and "cpu_min" not in figures:
            self.error = "the run did not finish (no minutes printed)"
        # a failed run's figures are void, as the sign-off treats them
        self.figures = {} if self.error else figures

    def label(self):
        return f"{self.bench}/{self.point}"


def parse_log(text):
    """(figures, unparsed, bench error, reasons) of a command.log: 'name = number' lines are figures; a line of
    that form whose value is not a finite number is kept apart, so that it never reads as a figure; reasons are
    the bench's 'note: NAME not measured: why' lines."""
    figures, unparsed, error, reasons = {}, {}, None, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("bench error:"):
            error = line[len("bench error:"):].strip()
            continue
        m = NOT_MEASURED.match(line)
        if m:
            reasons[m.group(1)] = m.group(2).strip()
            continue
        m = FIGURE.match(line) or LOOSE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            unparsed[m.group(1)] = m.group(2)
            figures.pop(m.group(1), None)
        else:
            figures[m.group(1)] = value
            unparsed.pop(m.group(1), None)
    return figures, unparsed, error, reasons


def parse_cells(text):
    """{cell: 'extracted' or 'schematic'} from the comments that head the subcircuits of a run's cells.spice."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))
    out = {}
    for line in text.splitlines():
        if not line.startswith("* "):
            continue
        words = line[2:].strip()
        name = words.split(",")[0].strip()
        if name not in defined:
            continue
        if ", extracted" in words:
            out[name] = "extracted"
        else:
            out.setdefault(name, "schematic")
    return out


def point_key(point):
    """(corner, N or None) of a run folder's name: the corner, then key_value pairs (only nmul is read)."""
    parts = point.split("_")
    keys = dict(zip(parts[1::2], parts[2::2]))
    nmul = None
    if "nmul" in keys:
        try:
            nmul = int(float(keys["nmul"]))
        except ValueError:
            raise DatasheetError(f"run folder {point}: N is not a number")
    return parts[0], nmul


def read_bench(spec, bench):
    """{(corner, N or None): Run} of a bench's run folders, or None where the bench has no folder."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        return None
    out = {}
    for point in sorted(os.listdir(folder)):
        path = os.path.join(folder, point)
        log = os.path.join(path, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log, errors="replace") as f:
            figures, unparsed, error, reasons = parse_log(f.read())
        cells = {}
        if os.path.isfile(os.path.join(path, "cells.spice")):
            with open(os.path.join(path, "cells.spice"), errors="replace") as f:
                cells = parse_cells(f.read())
        key = point_key(point)
        if key in out:
            raise DatasheetError(f"{bench}: folders {out[key].point} and {point} are the same point")
        out[key] = Run(bench, point, figures, unparsed, error, cells, reasons)
    return out


def read_pending(path=PENDING):
    """{key: reason} of the open items."""
    out = {}
    if not os.path.isfile(path):
        return out
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            out[parts[0]] = parts[1].strip() if len(parts) > 1 else ""
    return out


def read_corners(path=LIMITS):
    with open(path, "rb") as f:
        return tomllib.load(f).get("corner", [])


# TABLE CELLS
class Notes:
    """Numbered reasons for the cells of one table that hold no figure; runs with the same reason share one."""

    def __init__(self):
        self.items = []

    def ref(self, label, reason):
        for k, (text, labels) in enumerate(self.items):
            if text == reason:
                if label not in labels:
                    labels.append(label)
                return f"no figure (note {k + 1})"
        self.items.append((reason, [label]))
        return f"no figure (note {len(self.items)})"

    def lines(self):
        return [f"Note {k + 1} ({', '.join(labels)}): {text}" for k, (text, labels) in enumerate(self.items)]


def why_missing(run, name, nmul=None):
    """Why a run printed no figure under name."""
    if run.error:
        return f"the run failed, so its figures are void: {run.error}"
    if name in run.unparsed:
        return f"printed {name} = {run.unparsed[name]}, not a number"
    if nmul is not None and run.figures.get(f"n{nmul}_lock_point_found") == 0:
        return f"no band holds {TARGET_PS[nmul]:g} ps at this corner (band cover)"
    if name in run.reasons:
        return f"{name} not measured: {run.reasons[name]}"
    return "the run printed no such figure"


def cell(runs, key, name, fmt, notes, nmul=None):
    """A table cell: the figure, 'no run' where the bench or the point was not run, or 'no figure' with its
    reason; never a zero for a missing figure."""
    if runs is None or runs.get(key) is None:
        return "no run"
    run = runs[key]
    if name not in run.figures:
        return notes.ref(run.label(), why_missing(run, name, nmul))
    return fmt.format(run.figures[name])


def basis(runs, model=False):
    """What the bench simulated, from its runs' cells.spice."""
    if not runs:
        return "no run"
    kinds = {}
    for run in runs.values():
        for c, k in run.cells.items():
            kinds.setdefault(c, set()).add(k)
    if not kinds:
        return "cells not recorded in the run's folder"
    extracted = sorted(c for c, k in kinds.items() if k == {"extracted"})
    schematic = sorted(c for c, k in kinds.items() if k == {"schematic"})
    mixed = sorted(c for c, k in kinds.items() if len(k) > 1)
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " as schematics")
    if mixed:
        parts.append(", ".join(mixed) + " extracted in some runs and schematic in others")
    text = "; ".join(parts)
    if model:
        return f"model (real-number blocks fitted at each corner to the blocks' transistors: {text})"
    return f"transistors ({text})"


def runs_named(runs):
    if not runs:
        return "none"
    return ", ".join(r.point for r in runs.values())


def point_name(corner, nmul):
    return corner if nmul is None else f"{corner}, N = {nmul}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def point_table(runs, columns, points, notes, prefixed=False):
    """Rows of points (corner, N), columns of (heading, figure name, format); with prefixed, the figures are
    one run's per corner and their names hold {n}."""
    rows = []
    for corner, nmul in points:
        key = (corner, None) if prefixed else (corner, nmul)
        run = runs.get(key) if runs else None
        where = run.label() if run else "no run"
        row = [f"{point_name(corner, nmul)} ({where})"]
        for _, names, fmt in columns:
            names = names if isinstance(names, tuple) else (names,)
            cells = [cell(runs, key, name.format(n=nmul), fmt, notes, nmul if prefixed else None) for name in names]
            same_gap = len(set(cells)) == 1 and cells[0].startswith("no ")
            row.append(cells[0] if same_gap else " / ".join(cells))
        rows.append(row)
    return table(["point (run)"] + [c[0] for c in columns], rows)


def paragraph(lines, text):
    lines += textwrap.wrap(text, WIDTH, break_long_words=False, break_on_hyphens=False) + [""]


def section_table(lines, bench, runs, columns, points, caption, prefixed=False):
    """A caption and a table of points, or one line where the bench has no folder in the run."""
    if runs is None:
        paragraph(lines, f"Bench {bench}: no run (no folder of this bench in the run).")
        return
    notes = Notes()
    paragraph(lines, caption)
    lines += point_table(runs, columns, points, notes, prefixed)
    lines.append("")
    for note in notes.lines():
        paragraph(lines, note)


def quote(lines, pending, key, title):
    """An open item's figures, quoted with the run that item names."""
    if key in pending:
        paragraph(lines, f"{title}, quoted from the open items (not measured in this run):")
        lines += ["> " + x for x in textwrap.wrap(pending[key], WIDTH - 2, break_long_words=False,
                                                  break_on_hyphens=False)] + [""]
    else:
        paragraph(lines, f"{title}: no figure in this run, and no open item holds one.")


# TAP SPACING
TAPS = ["P0", "P45", "P90", "P135", "P180", "P225", "P270", "P315"]
AGREE_PS = 0.01


def tap_spacing(spec, run, nmul, vdd):
    """{tap: (rising, falling error in ps)} against k T / 8 from the lock point's waveform in line_codes' folder,
    measured over the bench's own window; or the reason (str) where there is none."""
    if run.figures.get(f"n{nmul}_lock_point_found") == 0:
        return f"no band holds {TARGET_PS[nmul]:g} ps at this corner (band cover)"
    if f"n{nmul}_band" not in run.figures or f"n{nmul}_tap_phase_err_ps" not in run.figures:
        return why_missing(run, f"n{nmul}_tap_phase_err_ps")
    name = f"b{int(run.figures[f'n{nmul}_band']):02d}_n{nmul}"
    folder = os.path.join(spec, "line_codes", run.point)
    if not os.path.isfile(os.path.join(folder, name + ".txt")):
        return f"the run kept no {name}.txt"
    import mdll_meas as mm
    from benches import line_codes as bench
    try:
        tab, ring = bench.read_ring(folder, name, vdd)
        period, _ = mm.window_mean(ring, *bench.LOCK)
        t = tab["time"]
        start = float(t[0]) + bench.LOCK[0] * period
        waves = {x.lower(): tab[f"v({x.lower()})"] for x in TAPS}
        _, spacing = mm.phases(t, waves, "p0", vdd, bench.MIN_CYCLES, start=start)
    except (mm.MeasError, KeyError, ValueError) as err:
        return f"{name}.txt: {err}"
    out = {x: (spacing[x.lower()].rise_err_s * 1e12, spacing[x.lower()].fall_err_s * 1e12) for x in TAPS[1:]}
    largest = max(max(abs(r), abs(f)) for r, f in out.values())
    printed = run.figures[f"n{nmul}_tap_phase_err_ps"]
    if abs(largest - printed) > AGREE_PS:
        return (f"{name}.txt: the taps read here give {largest:.3f} ps at most against the bench's {printed:.3f}, "
                "so they are not shown")
    return out


# AREA ESTIMATE
def subckts(text):
    """{name: (default params, device and instance lines)} of a SPICE text, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = (words[1], params, [])
            out[words[1]] = current[1:]
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current[2].append(words)
    return out


def number(text, params):
    text = text.strip()
    m = re.fullmatch(r"\{(\w+)\}", text)
    if m:
        text = str(params[m.group(1)])
    return float(text)


# Footprint of a device as drawn at the least rules: a MOS's gate with a contacted diffusion end on each side,
# a resistor's or MIM capacitor's body with its ends and spacing.
MOS_END_UM = 0.5
BODY_MARGIN_UM = 1.0


def footprint(cells, name, params=None):
    """Sum of the devices' footprints (um2) in subcircuit name, flattened."""
    defaults, lines = cells[name]
    scope = {k: number(v, {}) for k, v in defaults.items()}
    scope.update(params or {})
    total = 0.0
    for words in lines:
        given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        kw = {k.lower(): v for k, v in given.items()}
        model = [w for w in words[1:] if "=" not in w][-1]
        count = number(kw.get("mult", kw.get("m", "1")), scope)
        if model in cells:
            inner = {k: number(v, scope) for k, v in given.items() if k in cells[model][0]}
            total += count * footprint(cells, model, inner)
        elif "fet" in model:
            total += count * number(kw["w"], scope) * (number(kw["l"], scope) + 2 * MOS_END_UM)
        elif "res" in model or "cap" in model:
            w = number(kw.get("w", "0.35"), scope)
            total += count * (w + BODY_MARGIN_UM) * (number(kw["l"], scope) + BODY_MARGIN_UM)
    return total


def block_footprints():
    """{block: footprint um2} of the core's blocks and the line, from their schematics; None if unread."""
    text = ""
    for path in [os.path.join(ROOT, "blocks", f) for f in sorted(os.listdir(os.path.join(ROOT, "blocks")))]:
        if path.endswith(".sp"):
            with open(path) as f:
                text += f.read() + "\n"
    line = os.path.join(ROOT, "build", "netlist", "line_lvs.spice")
    if not os.path.isfile(line):
        return None
    with open(line) as f:
        text += f.read()
    cells = subckts(text)
    return {b: footprint(cells, b) for b in BLOCKS if b in cells}


def find_figure(data, name):
    """A figure's value anywhere in a report's JSON: a key name with a number or a {'value': number}, or an
    object whose 'name' or 'figure' is name."""
    if isinstance(data, dict):
        if name in data:
            v = data[name]
            if isinstance(v, (int, float)):
                return float(v)
            if isinstance(v, dict) and isinstance(v.get("value"), (int, float)):
                return float(v["value"])
        if data.get("name") == name or data.get("figure") == name:
            for k in ("value", "measured"):
                if isinstance(data.get(k), (int, float)):
                    return float(data[k])
        items = data.values()
    elif isinstance(data, list):
        items = data
    else:
        return None
    for v in items:
        found = find_figure(v, name)
        if found is not None:
            return found
    return None


def line_area(spec):
    """(area um2, report path) of the drawn line from the line's sign-off report beside this run's, or None."""
    for path in (os.path.join(spec, "..", "..", "line", "report.json"), os.path.join(spec, "..", "report.json")):
        path = os.path.normpath(path)
        if os.path.isfile(path):
            with open(path) as f:
                area = find_figure(json.load(f), "line.area_um2")
            if area is not None:
                return area, path
    return None


# THE DATASHEET
PINS = [
    ("REF", "in", "reference clock, 100 MHz, 1.8 V CMOS levels"),
    ("rstn", "in", "asynchronous reset, active low; released on the second REF rising edge"),
    ("P0, P45, P90, P135, P180, P225, P270, P315", "out", "the eight phases, 45 degrees apart, from the tap buffers"),
    ("DQS, DQSB", "out", "strobe from the 90-degree tap through dqs_buf, into 0.5 pF"),
    ("lock", "out", "lock flag (STATUS[0])"),
    ("range_err", "out", "no band reaches the target period (STATUS[1])"),
    ("wr_en, addr[3:0], wdata[15:0]", "in", "register write port, written on REF's rising edge"),
    ("rdata[15:0]", "out", "register read port, combinational"),
    ("strap_run, nsel_in", "in", "reset values of CTRL (nsel_in 1: N = 8)"),
    ("strap_ovr[3:0]", "in", "reset value of OVR"),
    ("preset_band[4:0], preset_a[8:0]", "in", "reset value of PRESET"),
    ("strap_warm[4:0]", "in", "reset value of WARM"),
    ("a[8:0], frac[3:0], gear_fast, end_stop, lock_drops[7:0]", "out", "monitors of the accumulator and the lock"),
    ("VDD, VSS", "supply", "1.8 V and ground, for the analog core and the logic"),
]

INNER = [
    ("BAND[4:0]", "logic to bias_beta", "coarse band"),
    ("R1..R4[5:0], F1..F4[5:0]", "logic to the line", "rising and falling edge codes of the four stages"),
    ("NSEL, DIV_RSTB, SEL_EN, BIAS_EN", "logic to the core", "divide by 8 or 6, divider reset, select window "
     "enable, bias enable"),
    ("EARLY", "bbpd_sa to logic", "1: the ring's N-th edge came before REF"),
    ("DUTY_HI", "duty_cmp to logic", "1: DQS high for more than half the period"),
    ("DIVQ, DJ0..DJ3", "div_tspc to logic", "divider output and Johnson state, for the cycle count"),
    ("INJ", "sel_gen to logic", "the select window was open at REFB's edge"),
]

REGISTERS = [
    ("0x0", "CTRL", "[0] run, [1] nsel (1: N = 8)"),
    ("0x1", "OVR", "[0] skip band search, [1] hold trim at 0, [2] force codes, [3] loss of lock by end stop only"),
    ("0x2", "PRESET", "[4:0] band, [13:5] A"),
    ("0x3", "GEAR", "[5:0] same-sign decisions before the 1 LSB gear (32), [11:6] injected lock cycles (32), "
     "[15:12] 1 LSB decisions of one sign that the lock flag survives, in units of 8 (12, so 96)"),
    ("0x4", "FORCE", "[5:0] trim d when forcing codes"),
    ("0x5, 0x6", "KEPT8, KEPT6", "[4:0] band, [13:5] A, [15] valid"),
    ("0x7", "KEPT_TRIM", "[5:0] d at N = 8, [13:8] d at N = 6"),
    ("0x8", "STATUS (read)", "[0] lock (after trim), [1] range_err, [2] search failed, [3] last search scanned "
     "every band from the slow side, [7:4] state (0 off, 1 bias, 2 search, 3 restart, 4 inject, 5 run, "
     "6 N change load, 7 N change modulus, 8 error, 9 forced), [15:8] lock drops"),
    ("0x9", "LIVE (read)", "[4:0] band, [13:5] A"),
    ("0xA", "LIVE_TRIM (read)", "[5:0] d"),
    ("0xB", "COUNT (read)", "[9:0] ring cycles in the last 32 REF cycles, saturating"),
    ("0xC", "WARM", "[0] warm start (no bias settle, the preset loaded with its fraction, acquiring in the "
     "1 LSB gear), [4:1] its fraction"),
]

INTRO = """doorbell-strobe is a multiplying DLL for the clock and strobe timing of a DDR-class DRAM PHY. From a
100 MHz reference it runs a four-stage injection-locked delay line at 800 MHz (N = 8) or 600 MHz (N = 6) and gives
eight phases 45 degrees apart. The 90-degree tap drives DQS into a 0.5 pF strobe tree. Every REF edge replaces
the ring's N-th edge, so the line's own jitter is reset once a reference cycle.

The line's delay cell is a switched-current-mirror cell with separate 6-bit codes for its rising and falling
edges. A beta-multiplier bias sets 32 coarse bands. The logic (SystemVerilog at the REF rate) counts ring cycles
to pick a band, then closes a bang-bang loop on a sense-amplifier phase detector with an integral accumulator
whose code A (0 to 504) is spread round-robin over the eight edge codes. A duty-cycle comparator on DQS trims
the rising and falling codes. The line is drawn in Magic; the other analog blocks are schematics."""

CONDITIONS = [
    ("supply VDD", "1.8 V, 1.71 to 1.89 V"),
    ("temperature", "-40 to 105 C"),
    ("REF", "100 MHz; its own jitter is taken as 0.3 ps rms in the jitter estimate"),
    ("output frequency", "800 MHz (N = 8) or 600 MHz (N = 6), eight phases"),
    ("DQS load", "0.5 pF"),
    ("loop", "bang-bang, bandwidth under 2 MHz"),
]
# mdll_core's instances and their cells, as the loop bench prints their power (power_NAME_mw)
POWER_BLOCKS = [("line", "line"), ("bias", "bias_beta"), ("ref", "ref_buf"), ("pd", "bbpd_sa"), ("div", "div_tspc"),
                ("sel", "sel_gen"), ("dqs", "dqs_buf"), ("duty", "duty_cmp")]
NO_BAND = ("The drawn line reaches no band for 800 MHz at the ss, sf and fs corners and at tt, -40 C, 1.71 V, and "
           "for neither 600 nor 800 MHz at ss, -40 C, 1.71 V (make crossings).")

LOOP_COLUMNS = [
    ("locked", "locked", "{:.0f}"),
    ("lock flag (ns)", "lock_time_ns", "{:.1f}"),
    ("lock drops", "lock_drops", "{:.0f}"),
    ("static phase error (ps)", "spe_ps", "{:.3f}"),
    ("replaced cycle p-p (ps)", "dj_pp_ps", "{:.3f}"),
    ("mean period (ps)", "period_ps", "{:.3f}"),
    ("settling after 50 ps (ns)", "settle_ns", "{:.1f}"),
    ("settle mismatch, model against transistors (%)", "settle_mismatch_pct", "{:.2f}"),
]
MODEL_COLUMNS = [
    ("lock from preset (us)", "lock_us", "{:.3f}"),
    ("static phase error (ps)", "model_spe_ps", "{:.3f}"),
    ("replaced cycle p-p (ps)", "model_replaced_pp_ps", "{:.3f}"),
    ("injection excess (ps)", "inj_excess_ps", "{:.3f}"),
    ("bandwidth (MHz)", "bw_mhz", "{:.3f}"),
    ("settling after 50 ps (ns)", "settle_ns", "{:.1f}"),
    ("trim code at lock", "lock_trim", "{:.0f}"),
]
JITTER_COLUMNS = [
    ("cells' own, flicker", "rj_own_flicker_ps", "{:.3f}"),
    ("cells' own, white", "rj_own_white_ps", "{:.3f}"),
    ("cells' own", "rj_own_ps", "{:.3f}"),
    ("bias, flicker", "rj_bias_flicker_ps", "{:.3f}"),
    ("bias, white", "rj_bias_white_ps", "{:.3f}"),
    ("bias", "rj_bias_ps", "{:.3f}"),
    ("REF (assumed)", "rj_ref_ps", "{:.3f}"),
    ("total", "rj_ps", "{:.3f}"),
    ("total without the reset at REF", "rj_no_injection_ps", "{:.3f}"),
]
TAP_COLUMNS = [
    ("band / A", ("n{n}_band", "n{n}_code"), "{:.0f}"),
    ("largest tap phase error (ps)", "n{n}_tap_phase_err_ps", "{:.3f}"),
    ("plain stage delay (ps)", "n{n}_stage_delay_ps", "{:.3f}"),
    ("stage 1 against plain (ps)", "n{n}_stage1_minus_plain_ps", "{:.3f}"),
    ("INB rise / fall (ps)", ("n{n}_delta_rise_ps", "n{n}_delta_fall_ps"), "{:.3f}"),
] + [(f"stage {k} t_R - t_F (ps)", f"n{{n}}_stage{k}_skew_ps", "{:.3f}") for k in range(1, 5)]
LINE_COLUMNS = [
    ("band cover margin (%)", "cover_margin_pct", "{:.3f}"),
    ("band overlap (%)", "overlap_min_pct", "{:.3f}"),
    ("least fine range (ps)", "fine_range_min_ps", "{:.3f}"),
    ("largest fine step (ps)", "fine_step_max_ps", "{:.4f}"),
    ("non-monotonic steps", "nonmonotonic_steps", "{:.0f}"),
    ("fastest period (ps)", "t_min_ps", "{:.2f}"),
    ("slowest period (ps)", "t_max_ps", "{:.2f}"),
]
FLOW_COLUMNS = [
    ("setup slack (ns)", "setup_slack_ns", "{:.3f}"),
    ("hold slack (ns)", "hold_slack_ns", "{:.3f}"),
    ("DRC violations", "drc_violations", "{:.0f}"),
    ("LVS errors", "lvs_errors", "{:.0f}"),
    ("power (mW)", "power_mw", "{:.3f}"),
    ("area (um2)", "area_um2", "{:.0f}"),
]


def build(spec, run_name, plots=None, out=HERE):
    """The datasheet's text. plots: {name: (file or None, caption or reason)} from make_plots."""
    plots = plots or {}
    benches = {b: read_bench(spec, b) for b in ("line_codes", "loop", "model", "logic", "flow")}
    lc, lp, md, lg, fl = (benches[b] for b in ("line_codes", "loop", "model", "logic", "flow"))
    pending = read_pending()
    points = [(c, n) for c in CORNERS for n in NMULS]
    of = f"runs of {run_name}"
    L = ["# doorbell-strobe datasheet", ""]
    L += [f"Generated by `doc/datasheet.py` from {run_name}; regenerate with `python3 doc/datasheet.py "
          f"build/signoff/mdll/spec \"{run_name}\"` after that run.", ""]
    paragraph(L, "Every table names the bench and run folder of each figure and what was simulated. 'no run' means "
                 "that the bench or the point was not run, 'no figure' that the run printed none, and the note "
                 "under the table says why.")
    for text in INTRO.split("\n\n"):
        paragraph(L, " ".join(text.split()))

    # STATIC PARTS
    L += ["## Pins", ""]
    L += table(["pin", "direction", "function"], PINS)
    L += ["", "Between the analog core and the logic (not brought out):", ""]
    L += table(["net", "from / to", "function"], INNER)
    L += ["", "## Registers", ""]
    paragraph(L, "A 4-bit address and 16-bit data port, written on REF's rising edge and read combinationally. "
                 "Reset values of CTRL, OVR, PRESET and WARM come from the straps.")
    L += table(["addr", "name", "bits"], REGISTERS)
    L += ["", "## Operating conditions", ""]
    L += table(["parameter", "value"], CONDITIONS)
    L.append("")
    paragraph(L, NO_BAND)
    L += ["The figures below are taken at these corners:", ""]
    rows = [(c["name"], c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}",
             f"{c.get('res', 'typical')} / {c.get('cap', 'typical')}") for c in read_corners()]
    L += table(["corner", "process", "VDD (V)", "temperature (C)", "resistors / capacitors"], rows)
    L.append("")

    # TUNING
    L += ["## Tuning range", ""]
    section_table(L, "line_codes", lc, LINE_COLUMNS, [(c, None) for c in CORNERS],
                  f"Bench line_codes, {of}, {basis(lc)}: the free-running line at trim 0.")
    add_plot(L, plots, "tuning", out)
    L += ["### Delay against code", ""]
    if lc is None:
        paragraph(L, "Bench line_codes: no run (no folder of this bench in the run).")
    else:
        paragraph(L, f"Period T(b, A) in ps against band b at fine codes A = 0 and A = 504, bench line_codes, {of}, "
                     f"{basis(lc)}. One step of A moves one edge of one cell by one code, round-robin over the "
                     "eight edges, and more code is a shorter period.")
        notes = Notes()
        rows = []
        for b in range(32):
            row = [str(b)]
            for c in CORNERS:
                pair = [cell(lc, (c, None), f"band{b:02d}_t{a}_ps", "{:.1f}", notes) for a in (0, 504)]
                row.append(pair[0] if pair[0] == pair[1] and pair[0].startswith("no ") else " / ".join(pair))
            rows.append(row)
        L += table(["band"] + [f"{c}: A = 0 / 504" for c in CORNERS], rows)
        L.append("")
        for note in notes.lines():
            paragraph(L, note)

    # TAP PHASES
    L += ["## Phase spacing of the eight taps", ""]
    section_table(L, "line_codes", lc, TAP_COLUMNS, points,
                  f"Bench line_codes, {of}, {basis(lc)}: the line at its lock point for each N (band and A found by "
                  "the bench), trim 0, no mismatch. The largest error of the eight tap phases against k T / 8 over "
                  "rising and falling edges, the stages' delays and INB's delay.", prefixed=True)
    if lc is not None:
        paragraph(L, "Each tap's error against k T / 8 in ps (rising / falling edge, P0 the reference), read from "
                     "the lock point's waveform in the bench's folder over the bench's own window:")
        vdd = {c["name"]: float(c["vdd"]) for c in read_corners()}
        notes = Notes()
        rows = []
        for corner, nmul in points:
            run = lc.get((corner, None))
            row = [f"{point_name(corner, nmul)} ({run.label() if run else 'no run'})"]
            taps = tap_spacing(spec, run, nmul, vdd[corner]) if run else "no run"
            if taps == "no run":
                row += ["no run"] * 7
            elif isinstance(taps, str):
                row += [notes.ref(run.label(), taps)] * 7
            else:
                row += [f"{taps[x][0]:.2f} / {taps[x][1]:.2f}" for x in TAPS[1:]]
            rows.append(row)
        L += table(["point (run)"] + TAPS[1:], rows)
        L.append("")
        for note in notes.lines():
            paragraph(L, note)
    quote(L, pending, "mdll:spec:tap90_error",
          "The 90-degree tap's error under mismatch (bench line_taps, ten samples a corner, outside the sign-off)")

    # DUTY
    L += ["## DQS duty cycle", ""]
    paragraph(L, "The duty bench (the line, tap buffers, dqs_buf into 0.5 pF and duty_cmp, with the trim logic "
                 "co-simulated) is outside the sign-off for its run time, so its figures are quoted.")
    quote(L, pending, "mdll:spec:duty_trimmed", "Duty after trim")
    quote(L, pending, "duty_untrimmed_stretch", "Duty before trim")

    # LOCK AND LOOP
    L += ["## Lock, static phase error and replaced cycle", ""]
    paragraph(L, "The transistor loop starts warm (band search skipped, trim held at 0) from the model's codes with a "
                 "phase error, with the logic co-simulated, and runs to the lock flag, a window of REF cycles and a "
                 "50 ps step at the detector's reference input. The model runs from reset through band search, "
                 "fine acquisition and duty trim to the lock flag.")
    section_table(L, "loop", lp, LOOP_COLUMNS, points, f"Bench loop, {of}, {basis(lp)}.")
    section_table(L, "model", md, MODEL_COLUMNS, points, f"Bench model, {of}, {basis(md, model=True)}.")
    add_plot(L, plots, "lock", out)

    # JITTER
    L += ["## Random jitter", ""]
    ref = next((r.figures["rj_ref_ps"] for r in (md or {}).values() if "rj_ref_ps" in r.figures), None)
    ref_text = f"{ref:.3f} ps rms" if ref is not None else "printed as rj_ref_ps (not in this run)"
    paragraph(L, "ngspice has no periodic noise analysis, so the jitter is an estimate: device noise from .noise at "
                 "the cell's bias points, weighted by the impulse sensitivity function from charge kicks in a "
                 "transient, high-passed by the loop's bandwidth, reset at every REF edge and integrated from 10 kHz "
                 f"to 50 MHz. REF's own jitter is an assumption, {ref_text}, added in power. The sources add in "
                 "power to the total. The flicker and white parts of one group nearly do.")
    section_table(L, "model", md, JITTER_COLUMNS, points,
                  f"Bench model (ps rms, estimate), {of}, {basis(md, model=True)}.")
    add_plot(L, plots, "phase_noise", out)

    # N CHANGE AND RIPPLE
    L += ["## N change and supply ripple", ""]
    section_table(L, "model", md, [("short pulses", "mode_glitches", "{:.0f}"),
                          ("relock failures", "mode_relock_failures", "{:.0f}")],
                  [(c, None) for c in CORNERS],
                  f"Bench model, {of}, the N change 8 to 6 to 8 (pulses at DQS or any tap under 40% of the period in "
                  f"force), {basis(md, model=True)}.")
    quote(L, pending, "n_change_transistors", "The N change on transistors")
    quote(L, pending, "ripple_stretch", "Period deviation for 20 mV of supply ripple at 1 MHz")

    # POWER
    L += ["## Power", ""]
    section_table(L, "loop", lp, [("analog blocks (mW)", "power_mw", "{:.3f}")] +
                  [(f"{cell} (mW)", f"power_{name}_mw", "{:.3f}") for name, cell in POWER_BLOCKS], points,
                  f"Bench loop, {of}, mean supply power over the locked window, DQS into 0.5 pF, {basis(lp)}. "
                  "Each block draws from a supply net of its own behind a 0 V source in the loop deck; the line "
                  "holds its tap buffers and the injection multiplexer.")
    analog = lp.get(("tt", 8)) if lp else None
    logic = single(fl)
    a_mw = analog.figures.get("power_mw") if analog else None
    g_mw = logic.figures.get("power_mw") if logic else None
    a_missing = "no figure" if analog else "no run"
    rows = [("analog blocks (transistors)", f"{a_mw:.3f}" if a_mw is not None else a_missing,
             analog.label() if analog else "no run"),
            ("logic (routed, 100 MHz)", f"{g_mw:.3f}" if g_mw is not None else "not in this run",
             logic.label() if logic else "no flow bench in this run"),
            ("total", f"{a_mw + g_mw:.3f}" if a_mw is not None and g_mw is not None else "no figure",
             "the two above" if a_mw is not None and g_mw is not None else "needs both parts")]
    L += table(["at tt, N = 8", "power (mW)", "run"], rows)
    L.append("")

    # AREA
    L += ["## Area", ""]
    area_rows(L, spec, logic)
    add_plot(L, plots, "layout", out)

    # LOGIC
    L += ["## Logic", ""]
    section_table(L, "logic", lg, [("failed checks", "failures", "{:.0f}"),
                                   ("listed misses", "listed_misses", "{:.0f}")],
                  sorted(lg, key=str) if lg else [],
                  f"Bench logic, {of}: the logic closed round the block models in Icarus, every case (no corner "
                  "bears on it).")
    section_table(L, "flow", fl, FLOW_COLUMNS, sorted(fl, key=str) if fl else [],
                  f"Bench flow, {of}: the logic placed and routed on sky130hd.")
    return "\n".join(L).rstrip() + "\n"


def area_rows(L, spec, logic):
    area = line_area(spec)
    sizes = block_footprints()
    rows = []
    if area:
        rows.append(("line", f"{area[0]:.0f}", f"drawn, figure line.area_um2 of the line's sign-off "
                     f"({os.path.relpath(area[1], os.path.dirname(os.path.dirname(spec)))})"))
    else:
        rows.append(("line", "not in this run", "drawn; the line's sign-off report is not beside this run"))
    g_area = logic.figures.get("area_um2") if logic else None
    rows.append(("logic", f"{g_area:.0f}" if g_area is not None else "not in this run",
                 f"routed, {logic.label()}" if g_area is not None else "routed; no flow figure in this run"))
    estimated = None
    if area and sizes and sizes.get("line"):
        scale = area[0] / sizes["line"]
        estimated = 0.0
        for b in BLOCKS[1:]:
            if b in sizes:
                estimated += sizes[b] * scale
                rows.append((b, f"{sizes[b] * scale:.0f}", "estimate from the schematic"))
        paragraph(L, "The blocks that are not drawn are estimated from their schematics: each device's footprint "
                     f"(a MOS's W times L plus {MOS_END_UM} um of contacted diffusion at each end, a resistor's or "
                     f"capacitor's body plus {BODY_MARGIN_UM} um each way) is summed and scaled by the drawn line's "
                     f"ratio of area to the same sum over its own schematic ({scale:.1f}).")
    else:
        paragraph(L, "The blocks that are not drawn are not estimated here: the estimate scales their schematics by "
                     "the drawn line's area, which is not beside this run.")
    if area and estimated is not None:
        rows.append(("analog core", f"{area[0] + estimated:.0f}", "the drawn line and the estimates"))
    if area and g_area is not None and estimated is not None:
        rows.append(("total", f"{area[0] + g_area + estimated:.0f}", "drawn, routed and estimated"))
    else:
        rows.append(("total", "no figure", "needs the drawn line, the routed logic and the estimate"))
    L += table(["block", "area (um2)", "source"], rows)
    L.append("")


def single(runs):
    """The one run of a bench that runs once (logic, flow), or None."""
    if not runs:
        return None
    return runs[sorted(runs, key=str)[0]]


def add_plot(lines, plots, name, out=HERE):
    if name not in plots:
        return
    path, text = plots[name]
    if path:
        lines += [f"![{name}]({os.path.relpath(path, out)})", ""]
        paragraph(lines, text)
    else:
        paragraph(lines, f"No plot: {text}.")


def make_plots(spec, run_name, out):
    """{name: (file or None, caption or reason)}."""
    import mdll_meas as mm
    from doc import plots as pl
    result = {}
    for name, plot in (("tuning", pl.tuning), ("lock", pl.lock), ("phase_noise", pl.phase_noise)):
        try:
            result[name] = plot(spec, run_name, out)
        except (mm.MeasError, ValueError, KeyError, OSError) as err:
            print(f"datasheet: no {name} plot: {err}", file=sys.stderr)
            result[name] = (None, f"the plot failed on the run's files ({err})")
    layout = os.path.join(HERE, "layout.png")
    if os.path.isfile(layout):
        result["layout"] = (layout, "The drawn line, made by doc/layout_png.py from the GDS of make layout "
                            "(not from the run's folder).")
    else:
        result["layout"] = (None, "doc/layout.png is missing (doc/layout_png.py makes it from make layout's GDS).")
    return result


def main(argv):
    args = list(argv)
    out = HERE
    if "--out" in args:
        k = args.index("--out")
        if k + 1 >= len(args):
            sys.exit(USAGE)
        out = args[k + 1]
        del args[k:k + 2]
    if len(args) != 2 or not os.path.isdir(args[0]):
        sys.exit(USAGE)
    spec, run_name = args
    os.makedirs(out, exist_ok=True)
    try:
        plots = make_plots(spec, run_name, out)
        text = build(spec, run_name, plots, out)
    except DatasheetError as err:
        sys.exit(f"datasheet: {err}")
    with open(os.path.join(out, "datasheet.md"), "w") as f:
        f.write(text)
    print(f"wrote {os.path.join(out, 'datasheet.md')}")


if __name__ == "__main__":
    main(sys.argv[1:])
