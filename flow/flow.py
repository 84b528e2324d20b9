import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402  the logic bench's sources and case reader

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "mdll_ctrl.sdc"
CASE = "nominal_n8"  # workload: the logic bench's lock at N = 8 from the preset codes
SCOPE = "logic_tb/ctrl"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
THREADS = 2
FLOW_MINUTES = 60
TOOL_MINUTES = 15


class FlowError(Exception):
    pass


def kit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return pdk, pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def corner_libs():
    """The slow and fast Liberty named in the flow's config."""
    libs = {}
    for corner in ("slow", "fast"):
        m = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIB_DIR\)/(\S+)$", CONFIG.read_text(), re.M)
        if not m:
            raise FlowError(f"no {corner.upper()}_LIB_FILES in {CONFIG.name}")
        libs[corner] = kit()[1] / m.group(1)
    return libs


def run(cmd, log, minutes=TOOL_MINUTES, **kw):
    with open(log, "w") as out:
        try:
            r = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, timeout=60 * minutes, **kw)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(log).name}: no end within {minutes} minutes")
    if r.returncode != 0:
        raise FlowError(f"{Path(log).name}: exit {r.returncode}")
    return Path(log).read_text(errors="replace")


# parsers: a missing section is an error, never a zero

def worst_slack(text, kind):
    m = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
    if len(m) != 1:
        raise FlowError(f"no worst {kind} slack in the timing report")
    try:
        value = float(m[0])
    except ValueError:
        raise FlowError(f"worst {kind} slack is '{m[0]}'")
    if abs(value) > 1e6:
        raise FlowError(f"worst {kind} slack is {m[0]}: nothing constrained")
    return value


def route_drc(metrics):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in the routing metrics")
    return int(metrics[key])


def magic_drc(text):
    m = re.findall(r"^drc_count (\d+)$", text, re.M)
    if len(m) != 1:
        raise FlowError("no DRC count from Magic")
    return int(m[0])


def lvs_errors(report):
    """Netgen's JSON: the top cell's compare is the last; device, net and pin mismatches counted."""
    if not isinstance(report, list) or not report:
        raise FlowError("empty LVS report")
    top = report[-1]
    for key in ("devices", "nets", "badnets", "badelements", "pins"):
        if key not in top:
            raise FlowError(f"no '{key}' in the LVS report")
    errors = len(top["badnets"]) + len(top["badelements"])
    errors += abs(top["devices"][0] - top["devices"][1]) + abs(top["nets"][0] - top["nets"][1])
    errors += sum(1 for a, b in zip(*top["pins"]) if a != b and "(no pin" in f"{a}{b}")
    return errors


def total_power_mw(text):
    m = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", text, re.M)
    if len(m) != 1:
        raise FlowError("no total in the power report")
    return float(m[0][3]) * 1e3


def annotated(text):
    m = re.search(r"^\s*Annotated\s+(\d+)", text, re.M)
    if not m or int(m.group(1)) == 0:
        raise FlowError("the VCD annotated no pin")
    return int(m.group(1))


def vcd_activity(path, top):
    """Toggle density (1/s) and duty of every bit under scope top (dotted), keyed as the flow names registers:
    u_accum.a[1]. Nested scopes join with dots; vectors give one key a bit."""
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = Path(path).read_text()
    m = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not m:
        raise FlowError("no timescale in the VCD")
    unit = int(m.group(1)) * scale[m.group(2)]
    scopes, bits = [], {}
    head, _, body = text.partition("$enddefinitions")
    for line in head.splitlines():
        w = line.split()
        if w[:1] == ["$scope"]:
            scopes.append(w[2])
        elif w[:1] == ["$upscope"]:
            scopes.pop()
        elif w[:1] == ["$var"] and ".".join(scopes).startswith(top):
            inner = scopes[len(top.split(".")):]
            name = ".".join(inner + [w[4]])
            width = int(w[2])
            rng = re.match(r"\[(\d+):(\d+)\]", w[5]) if width > 1 else None
            lsb = min(int(rng.group(1)), int(rng.group(2))) if rng else 0
            bits.setdefault(w[3], []).append([f"{name}[{lsb + k}]" if width > 1 else name for k in range(width)][::-1])
    state = {}  # key: [value, toggles, high time, since]
    now = start = None
    for line in body.splitlines():
        if not line or line[0] == "$":
            continue
        if line[0] == "#":
            now = int(line[1:])
            start = now if start is None else start
            continue
        if now is None:
            now = start = 0
        if line[0] in "bB":
            value, ident = line[1:].split()
        else:
            value, ident = line[0], line[1:].strip()
        for names in bits.get(ident, []):
            v = value.rjust(len(names), "0" if value[0] in "01" else value[0])[-len(names):]
            for key, bit in zip(names, v):
                old = state.get(key)
                if old is None:
                    state[key] = [bit, 0, 0, now]
                elif bit != old[0]:
                    if old[0] == "1":
                        old[2] += now - old[3]
                    if {bit, old[0]} == {"0", "1"}:
                        old[1] += 1
                    old[0], old[3] = bit, now
    if now is None or now == start:
        raise FlowError("the VCD holds no time")
    span = (now - start) * unit
    activity = {}
    for key, (bit, toggles, high, since) in state.items():
        high += (now - since) if bit == "1" else 0
        activity[key] = (toggles / span, high / (now - start))
    return activity


def registers(text):
    m = re.findall(r"^registers annotated (\d+) of (\d+)$", text, re.M)
    if len(m) != 1 or int(m[0][0]) == 0:
        raise FlowError("no register annotated from the VCD")
    return f"{m[0][0]} of {m[0][1]}"


# steps

def orfs(out):
    cmd = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"PROJECT={ROOT}",
           f"WORK_HOME={out / 'orfs'}", f"NUM_CORES={THREADS}"]
    run(cmd, out / "orfs.log", FLOW_MINUTES)
    base = out / "orfs"
    results = base / "results" / "sky130hd" / "mdll_ctrl" / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    metrics = base / "logs" / "sky130hd" / "mdll_ctrl" / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError("the flow left no routing metrics")
    return results, json.loads(metrics.read_text())


def workload(out):
    values = logic.read_case(logic.CASES / f"{CASE}.case")
    image, vcd = out / "workload.vvp", out / "workload.vcd"
    build = ["iverilog", "-g2012", "-s", "logic_tb", "-s", "vcd_dump", "-o", str(image)]
    build += [f"-Plogic_tb.{logic.PARAMETERS[k]}={v}" for k, v in values.items() if k in logic.PARAMETERS]
    run(build + [str(f) for f in logic.RTL + logic.MODELS + [logic.BENCH, FLOW / "vcd_dump.sv"]],
        out / "workload_build.log")
    args = [f"+case={CASE}", f"+vcd={vcd}"] + [f"+{k}={v}" for k, v in values.items() if k in logic.PLUSARGS]
    text = run(["vvp", "-n", str(image)] + args, out / "workload.log", cwd=out)
    if not re.search(rf"^CASE {CASE} failures = 0$", text, re.M) or not vcd.is_file():
        raise FlowError(f"the workload case {CASE} did not pass")
    return vcd


def sta(out, results, name, lib, mode, **env):
    env = dict(os.environ, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"), SDC=str(SDC),
               LIB=str(lib), MODE=mode, **env)
    return run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "report.tcl")],
               out / f"{name}.log", env=env)


def lvs(out, results):
    pdk = kit()[0]
    schematic, layout = out / "lvs_schematic.v", out / "lvs_layout.spice"
    (out / "lvs_write.tcl").write_text(f"read_db {results / '6_final.odb'}\n"
                                       f"write_verilog -include_pwr_gnd {schematic}\n")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(out / "lvs_write.tcl")], out / "lvs_write.log")
    # escaped names: netgen merges them
    names = {}
    text = re.sub(r"\\(\S+)", lambda m: names.setdefault(m.group(1), f"esc_{len(names)}"), schematic.read_text())
    schematic.write_text(text)
    (out / "extract.tcl").write_text(
        f"gds read {results / '6_final.gds'}\nload mdll_ctrl\nselect top cell\n"
        f"drc euclidean on\ndrc style drc(full)\ndrc check\ndrc catchup\n"
        f"puts \"drc_count [drc list count total]\"\n"
        f"extract path {out}\nextract do local\nextract all\n"
        f"ext2spice lvs\next2spice -o {layout}\nquit -noprompt\n")
    drc_text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk / "libs.tech/magic/sky130A.magicrc"),
                    str(out / "extract.tcl")], out / "magic.log", cwd=out)
    if not layout.is_file():
        raise FlowError("Magic extracted no netlist")
    cells = pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (out / "lvs.tcl").write_text(
        f"set l [readnet spice {layout}]\nset s [readnet spice {cells}]\nreadnet verilog {schematic} $s\n"
        f"lvs \"$l mdll_ctrl\" \"$s mdll_ctrl\" {pdk / 'libs.tech/netgen/sky130A_setup.tcl'} "
        f"{out / 'lvs.rpt'} -json\n")
    run(["netgen", "-batch", "source", str(out / "lvs.tcl")], out / "netgen.log", cwd=out)
    report = out / "lvs.json"
    if not report.is_file():
        raise FlowError("netgen wrote no JSON report")
    return lvs_errors(json.loads(report.read_text())), magic_drc(drc_text)


def main(out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        libs = corner_libs()
        vcd = workload(out)
        results, metrics = orfs(out)
        setup, hold = [], []
        for corner, lib in libs.items():
            text = sta(out, results, f"sta_{corner}", lib, "timing")
            setup.append(worst_slack(text, "max"))
            hold.append(worst_slack(text, "min"))
            print(f"{corner}: setup slack {setup[-1]:.4f} ns, hold slack {hold[-1]:.4f} ns ({lib.name})")
        activity = out / "activity.tcl"
        activity.write_text("set activity {\n" + "".join(
            f"  {{{k}}} {{{d:.6g} {u:.4f}}}\n" for k, (d, u) in sorted(vcd_activity(vcd, SCOPE.replace("/", ".")).items()))
            + "}\n")
        text = sta(out, results, "power", kit()[1] / TYPICAL_LIB, "power", VCD=str(vcd), SCOPE=SCOPE,
                   ACTIVITY=str(activity))
        print(f"power: {annotated(text)} pins annotated from {CASE}, {registers(text)} registers from its RTL")
        power = total_power_mw(text)
        errors, drc_magic = lvs(out, results)
        drc_route = route_drc(metrics)
        print(f"drc: router {drc_route}, Magic {drc_magic}")
    except FlowError as error:
        print(f"flow: {error} ({out})")
        return 1
    print(f"flow: {(time.time() - start) / 60:.1f} minutes in {out}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"drc_violations = {drc_route + drc_magic}")
    print(f"lvs_errors = {errors}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: flow.py OUT_DIR")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
