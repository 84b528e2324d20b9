"""Pieces shared by the command benches: the sign-off environment, deck lines and one ngspice run.

A command bench starts in the project's root with SIGNOFF_HEADER (models, corner, seed), SIGNOFF_NETLIST
(the leaf cells) and SIGNOFF_DIR (its own run folder) set; it writes its decks and waveforms there only.
"""
import contextlib
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# code-bit node names in the order of the line's ports: R1_0..R1_5 F1_0..F1_5 ... R4_0..F4_5
EDGES = ["R1", "F1", "R2", "F2", "R3", "F3", "R4", "F4"]
CODE_NODES = [f"{e}_{j}" for k in range(1, 5) for e in (f"R{k}", f"F{k}") for j in range(6)]
TAPS = ["P0", "P45", "P90", "P135", "P180", "P225", "P270", "P315"]


class BenchError(Exception):
    """A run that cannot give figures: the bench prints the reason and exits non-zero."""


def env():
    """The corner's settings from signoff's environment; a missing one is an error, never a default."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    e = {n: os.environ[n] for n in need}
    e["vdd"] = float(e["SIGNOFF_VDD"])
    nmul = float(os.environ.get("SIGNOFF_NMUL") or 8)   # '8.0' when set by signoff's --at
    if nmul not in (6, 8):
        raise BenchError(f"SIGNOFF_NMUL = {nmul:g}: N is 6 or 8")
    e["nmul"] = int(nmul)
    return e


def supplied_cells(e):
    """Names of the subcircuits in signoff's netlist of the bench's cells (lower case)."""
    with open(e["SIGNOFF_NETLIST"]) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", f.read(), re.M | re.I)}


def includes(e, parents=("line",)):
    """Models and corner, the leaf cells, then the parents' generated netlists (make netlist). A parent that
    signoff supplies itself (the drawn line, extracted) is not included again."""
    lines = [f".include {e['SIGNOFF_HEADER']}", f".include {e['SIGNOFF_NETLIST']}"]
    supplied = supplied_cells(e)
    for p in parents:
        if p.lower() in supplied:
            continue
        path = os.path.join(ROOT, "build", "netlist", f"{p}.spice")
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing: run 'make netlist' first")
        lines.append(f".include {path}")
    return lines


BIAS_NETS = ["VBN", "VBPF"]  # bias_beta's outputs, in the order of the line's bias ports


def bias_and_line(band_nodes, en, ref_node, sel, code_nodes, taps, ina="INA", inb="INB", prefix="", line="line"):
    """Instance lines of bias_beta and line with their ports in order; the one place that knows them."""
    bias = [f"{prefix}{n}" for n in BIAS_NETS]
    return ["Xbias " + " ".join(band_nodes) + f" {en} " + " ".join(bias) + " VDD 0 bias_beta",
            f"Xline {ref_node} {sel} " + " ".join(code_nodes) + " " + " ".join(bias) + " " + " ".join(taps) +
            f" {ina} {inb} VDD 0 {line}"]


def line_extracted(e):
    """True where signoff supplies the drawn line's flat extraction (with --schematic it supplies the line's
    schematic, which holds its blocks' subcircuits too)."""
    cells = supplied_cells(e)
    return "line" in cells and "dcell" not in cells


def line_net(e, instance, net):
    """A net inside one of the line's blocks as this run's line names it: xd2.v1 in the schematic, xd2_v1 in
    signoff's extraction of the drawn line (flat, with the path joined by '_')."""
    return f"{instance}_{net}" if line_extracted(e) else f"{instance}.{net}"


def leaf(e, name):
    """Include lines of one of the line's own blocks (blocks/NAME.sp) for a block bench that drives with it,
    unless signoff's netlist holds it already (the line's schematic, with --schematic)."""
    if name.lower() in supplied_cells(e):
        return []
    return [f".include {os.path.join(ROOT, 'blocks', name + '.sp')}"]


SCHEMATIC_LINE = "line_schematic"


def schematic_line(e):
    """(include lines, subcircuit name) of the line's schematic for a DC deck that probes its devices by name.
    Where signoff supplies the drawn line, its extraction holds capacitors only (no resistance), so the schematic
    has the same DC point; its netlist (make netlist) is copied into the run folder as line_schematic."""
    if not line_extracted(e):
        return includes(e, parents=("line",)), "line"
    path = os.path.join(ROOT, "build", "netlist", "line_lvs.spice")
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing: run 'make netlist' first")
    text, n = re.subn(r"^\.subckt\s+line\s", f".subckt {SCHEMATIC_LINE} ", open(path).read(), flags=re.M | re.I)
    if n != 1:
        raise BenchError(f"{path} holds {n} .subckt line, not one")
    copy = os.path.join(e["SIGNOFF_DIR"], "line_schematic.spice")
    with open(copy, "w") as f:
        f.write(text)
    return includes(e, parents=()) + [f".include {copy}"], SCHEMATIC_LINE


def spread(a):
    """The accumulator's round-robin spread of A over R1, F1, ..., F4 (as the logic's spread does)."""
    base, extra = divmod(a, 8)
    return [base + (1 if k < extra else 0) for k in range(8)]


def code_sources(codes, vdd, prefix="V"):
    """Constant sources for the 48 code bits from eight 6-bit edge codes (order of EDGES)."""
    out = []
    for e, c in zip(EDGES, codes):
        for j in range(6):
            out.append(f"{prefix}{e}_{j} {e}_{j} 0 {vdd * ((c >> j) & 1):g}")
    return out


def run_ngspice(deck, workdir, name, stops=False):
    """Write and run one deck in batch; any ngspice error or a crash is a BenchError. The run's only time limit
    is the sign-off's own (the bench's minutes); a deck ends by a count of its own (its stop time).

    With stops, a deck may halt its transient on a 'stop when' condition: each 'simulation interrupted' must then
    follow a 'condition met' line of ngspice's; any other interruption is still an error."""
    path = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(path, "w") as f:
        f.write(deck)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    lines = (r.stdout + r.stderr).splitlines()
    met = sum(1 for l in lines if "condition met: stop" in l.lower()) if stops else 0
    interrupted = [l for l in lines if "simulation interrupted" in l.lower()]
    bad = [l for l in lines if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower()]
    if len(interrupted) > met:
        bad += interrupted[:1]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {r.returncode}): " + "; ".join(bad[:3]))
    return log


# MINUTES
PHASES = {}   # name: [CPU seconds, wall seconds] of this bench process and its children, in order of first use


def cpu_seconds():
    return sum(getattr(resource.getrusage(who), f) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for f in ("ru_utime", "ru_stime"))


@contextlib.contextmanager
def phase(name):
    """Adds the CPU and wall time of the block to the bench's part NAME (printed by main)."""
    c0, w0 = cpu_seconds(), time.monotonic()
    try:
        yield
    finally:
        part = PHASES.setdefault(name, [0.0, 0.0])
        part[0] += cpu_seconds() - c0
        part[1] += time.monotonic() - w0


def print_minutes(w0):
    """The bench's CPU and wall minutes, whole and by part; a child still running (step sessions started
    together) is counted when it has been waited for."""
    for name, (cpu, wall) in PHASES.items():
        print(f"cpu_min_{name} = {cpu / 60:.2f}")
        print(f"wall_min_{name} = {wall / 60:.2f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - w0) / 60:.2f}")


def main(body):
    """Run a bench body; a BenchError or a measurement error ends it with exit code 1 and no figures. A run that
    ends its body prints its minutes last."""
    from mdll_meas import MeasError
    w0 = time.monotonic()
    try:
        body()
    except (BenchError, MeasError) as err:
        print(f"bench error: {err}", file=sys.stderr)
        sys.exit(1)
    print_minutes(w0)
