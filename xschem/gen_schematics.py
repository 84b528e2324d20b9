#!/usr/bin/env python3
"""Generates the xschem views of doorbell-strobe's cells in this folder.

Writes, from the port and connection tables below:
  - one symbol NAME.sym for each leaf cell (dcell, mux_front, tap_buf, bias_beta, div_tspc, sel_gen,
    bbpd_sa, duty_cmp, dqs_buf, ref_buf, line_loads): type=primitive, so the netlist holds only the instance line and
    the leaf's .subckt comes from blocks/NAME.sp at simulation time;
  - line.sch and line.sym, mdll_core.sch and mdll_core.sym: the two parent cells. Their symbols are
    type=primitive too, so mdll_core's netlist instantiates line without holding line's .subckt; a deck
    includes both netlists.

Edit this script, not the generated files, and run `make schematics` (or `python3 gen_schematics.py` in
this folder). Connectivity is by net labels: every instance pin gets a short wire and a label.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2\n%s}\n"

# Stage 1's dcell: its fixed legs are scaled up so that mux_front + dcell 1 equals a plain stage
# (design review of the architecture, R8). First guess; the lead tunes it here.
KF_STAGE1 = "3.0"
C_TAP = "10f"     # the standard tap load (design review of the architecture, R10)
C_DQS = "0.5p"    # strobe-tree load on DQS (specification, section 1)


def codes(stage):
    return [f"R{stage}_{k}" for k in range(6)] + [f"F{stage}_{k}" for k in range(6)]


CODE_PORTS = [p for s in (1, 2, 3, 4) for p in codes(s)]
TAPS = ["P0", "P45", "P90", "P135", "P180", "P225", "P270", "P315"]

# Leaf cells: ports in order (supplies last) with direction. in / out / inout.
LEAVES = {
    "dcell": [("IN", "in"), ("OUT", "out")]
             + [(f"R{k}", "in") for k in range(6)] + [(f"F{k}", "in") for k in range(6)]
             + [("VBN", "in"), ("VBPF", "in"), ("VDD", "inout"), ("VSS", "inout")],
    "mux_front": [("A", "in"), ("B", "in"), ("SEL", "in"), ("Y", "out"), ("INA", "out"), ("INB", "out"),
                  ("VDD", "inout"), ("VSS", "inout")],
    "tap_buf": [("IN", "in"), ("OUT", "out"), ("OUTB", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "bias_beta": [(f"BAND{k}", "in") for k in range(5)]
                 + [("EN", "in"), ("VBN", "out"), ("VBPF", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "div_tspc": [("CLK", "in"), ("NSEL", "in"), ("RSTB", "in"), ("Q", "out")]
                + [(f"J{k}", "out") for k in range(4)] + [("VDD", "inout"), ("VSS", "inout")],
    "sel_gen": [("Q", "in"), ("P0B", "in"), ("FB", "in"), ("REF", "in"), ("EN", "in"), ("SEL", "out"), ("INJ", "out"),
                ("VDD", "inout"), ("VSS", "inout")],
    "bbpd_sa": [("INA", "in"), ("INB", "in"), ("EARLY", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "duty_cmp": [("DQS", "in"), ("DQSB", "in"), ("CLK", "in"), ("HI", "out"), ("VDD", "inout"),
                 ("VSS", "inout")],
    "dqs_buf": [("IN", "in"), ("OUT", "out"), ("OUTB", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "ref_buf": [("REF", "in"), ("REFB", "out"), ("VDD", "inout"), ("VSS", "inout")],
    "line_loads": [("T", "in"), ("C", "in"), ("VBN", "in"), ("VBPF", "in"), ("VDD", "inout"), ("VSS", "inout")],
}
LEAF_PARAMS = {"dcell": [("KF", "1")]}
LEAF_TEXT = {
    "dcell": "dcell: programmable delay stage, non-inverting",
    "mux_front": "mux_front: stage 1 input, SEL=1 passes A",
    "tap_buf": "tap_buf: true and complement tap",
    "bias_beta": "bias_beta: band and fine bias",
    "div_tspc": "div_tspc: divide by 6 or 8",
    "sel_gen": "sel_gen: injection select window",
    "bbpd_sa": "bbpd_sa: bang-bang arbiter",
    "duty_cmp": "duty_cmp: DQS duty comparator",
    "dqs_buf": "dqs_buf: DQS driver into 0.5 pF",
    "ref_buf": "ref_buf: REF input buffer, stage 4 replica",
    "line_loads": "line_loads: dummy tap loads, bias decoupling",
}

LINE_PORTS = ([("REFB", "in"), ("SEL", "in")] + [(p, "in") for p in CODE_PORTS]
              + [("VBN", "in"), ("VBPF", "in")] + [(p, "out") for p in TAPS]
              + [("INA", "out"), ("INB", "out"), ("VDD", "inout"), ("VSS", "inout")])
MDLL_PORTS = ([("REF", "in"), ("NSEL", "in"), ("DIV_RSTB", "in"), ("SEL_EN", "in"), ("BIAS_EN", "in")]
              + [(f"BAND{k}", "in") for k in range(5)] + [(p, "in") for p in CODE_PORTS]
              + [("EARLY", "out"), ("DUTY_HI", "out")] + [(f"DJ{k}", "out") for k in range(4)]
              + [("DIVQ", "out"), ("INJ", "out"), ("DQS", "out"), ("DQSB", "out")]
              + [(p, "out") for p in TAPS] + [("VDD", "inout"), ("VSS", "inout")])


# ---------------------------------------------------------------------------------------------------
# Symbol geometry: inputs on the left, outputs on the right, VDD on top, VSS at the bottom.
# Pins sit 20 outside the body; the .sym's pin (B 5) order is the netlist's port order.

def sym_geometry(ports):
    left = [p for p, d in ports if d == "in"]
    right = [p for p, d in ports if d == "out"]
    top = [p for p, d in ports if d == "inout" and p == "VDD"]
    bottom = [p for p, d in ports if d == "inout" and p != "VDD"]
    n = max(len(left), len(right), 1)
    longest = max(len(p) for p, _ in ports)
    hw = max(60, 10 * ((longest * 8 + 19) // 10) + 20)  # half width of the body
    y0 = -10 * (n - 1)
    top_y, bot_y = y0 - 30, y0 + 20 * (n - 1) + 30
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-hw - 20, y0 + 20 * i, "left")
    for i, p in enumerate(right):
        pos[p] = (hw + 20, y0 + 20 * i, "right")
    for i, p in enumerate(top):
        pos[p] = (20 * i - 10 * (len(top) - 1), top_y - 20, "top")
    for i, p in enumerate(bottom):
        pos[p] = (20 * i - 10 * (len(bottom) - 1), bot_y + 20, "bottom")
    return pos, hw, top_y, bot_y


def symbol(name, ports, params, text, note):
    pos, hw, top_y, bot_y = sym_geometry(ports)
    fmt = "@name @pinlist @symname" + "".join(f" {k}=@{k}" for k, _ in params)
    tmpl = "name=x1" + "".join(f" {k}={v}" for k, v in params)
    out = [XSCHEM_VERSION % note, "G {}\n",
           f'K {{type=primitive\nformat="{fmt}"\ntemplate="{tmpl}"\n}}\n', "V {}\n", "S {}\n", "E {}\n"]
    out.append(f"L 4 {-hw} {top_y} {hw} {top_y} {{}}\n")
    out.append(f"L 4 {hw} {top_y} {hw} {bot_y} {{}}\n")
    out.append(f"L 4 {hw} {bot_y} {-hw} {bot_y} {{}}\n")
    out.append(f"L 4 {-hw} {bot_y} {-hw} {top_y} {{}}\n")
    for p, d in ports:
        x, y, side = pos[p]
        if side == "left":
            out.append(f"L 4 {x} {y} {-hw} {y} {{}}\n")
            out.append(f"T {{{p}}} {-hw + 5} {y - 6} 0 0 0.15 0.15 {{}}\n")
        elif side == "right":
            out.append(f"L 4 {hw} {y} {x} {y} {{}}\n")
            out.append(f"T {{{p}}} {hw - 5} {y - 6} 0 1 0.15 0.15 {{}}\n")
        elif side == "top":
            out.append(f"L 4 {x} {y} {x} {top_y} {{}}\n")
            out.append(f"T {{{p}}} {x - 10} {top_y + 5} 0 0 0.15 0.15 {{}}\n")
        else:
            out.append(f"L 4 {x} {bot_y} {x} {y} {{}}\n")
            out.append(f"T {{{p}}} {x - 10} {bot_y - 17} 0 0 0.15 0.15 {{}}\n")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
    out.append(f"T {{@symname}} {-hw + 5} {top_y - 40} 0 0 0.25 0.25 {{}}\n")
    out.append(f"T {{@name}} {-hw + 5} {top_y - 60} 0 0 0.2 0.2 {{}}\n")
    for k, _ in params:
        out.append(f"T {{{k}=@{k}}} {5} {top_y - 60} 0 0 0.2 0.2 {{}}\n")
    if text:
        out.append(f"T {{{text}}} {-hw + 5} {bot_y + 30} 0 0 0.15 0.15 {{layer=8}}\n")
    return "".join(out)


# ---------------------------------------------------------------------------------------------------
# Schematic writer

class Sch:
    def __init__(self, note):
        self.head = XSCHEM_VERSION % note + "G {}\nK {}\nV {}\nS {}\nE {}\n"
        self.lines = []
        self.n_lab = 0

    def text(self, txt, x, y, size=0.3, layer=None):
        attr = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{txt}}} {x} {y} 0 0 {size} {size} {{{attr}}}\n")

    def label(self, x, y, net, side):
        # wire stub 20 outward from a pin, then a label at its end
        dx, dy, rot, flip = {"left": (-20, 0, 0, 0), "right": (20, 0, 0, 1),
                             "top": (0, -20, 1, 1), "bottom": (0, 20, 3, 1)}[side]
        self.lines.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}\n")
        self.n_lab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {rot} {flip} "
                          f"{{name=l{self.n_lab} lab={net}}}\n")

    def inst(self, sym, ports, name, x, y, conn, attrs=""):
        """Place a symbol at (x, y), unrotated, and label every pin with its net from conn."""
        pos, _, _, _ = sym_geometry(ports)
        missing = [p for p, _ in ports if p not in conn]
        extra = [p for p in conn if p not in pos]
        assert not missing and not extra, (name, missing, extra)
        props = f"name={name}" + (f" {attrs}" if attrs else "")
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{{props}}}\n")
        for p, _ in ports:
            px, py, side = pos[p]
            self.label(x + px, y + py, conn[p], side)

    def cap(self, name, x, y, node, value, comment):
        # devices capa.sym: pin p at (0, -30), pin m at (0, 30)
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}}}\n")
        self.label(x, y - 30, node, "top")
        self.label(x, y + 30, "VSS", "bottom")
        self.text(comment, x + 15, y + 22, 0.15)

    def port(self, net, d, x, y):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}\n")

    def ports(self, ports, x, y, step=20):
        for i, (p, d) in enumerate(ports):
            self.port(p, d, x, y + step * i)

    def write(self, path):
        path.write_text(self.head + "".join(self.lines))


GENERATED = "Generated by gen_schematics.py in this folder: edit the script, not this file"


def gen_line():
    s = Sch(f"* {GENERATED}\n")
    s.text("line: stage 1 = mux_front + dcell 1, stages 2 to 4 = dcell; one tap_buf pair on each stage output",
           -1500, -1160, 0.4)
    s.text(GENERATED + ", then run make schematics.", -1500, -1120, 0.25)
    s.text("Ports", -1500, -1060, 0.3)
    ins = [p for p in LINE_PORTS if p[1] == "in"]
    s.ports(ins, -1400, -1000)
    s.ports([p for p in LINE_PORTS if p[1] != "in"], -1250, -1000)

    sup = {"VDD": "VDD", "VSS": "VSS"}
    mux = {"A": "REFB", "B": "S4", "SEL": "SEL", "Y": "Y1", "INA": "INA", "INB": "INB", **sup}
    s.inst("mux_front", LEAVES["mux_front"], "xmux", -800, 0, mux)
    stage_in = ["Y1", "S1", "S2", "S3"]
    for k in (1, 2, 3, 4):
        conn = {"IN": stage_in[k - 1], "OUT": f"S{k}", "VBN": "VBN", "VBPF": "VBPF", **sup}
        for b in range(6):
            conn[f"R{b}"] = f"R{k}_{b}"
            conn[f"F{b}"] = f"F{k}_{b}"
        attrs = f"KF={KF_STAGE1}" if k == 1 else ""
        s.inst("dcell", LEAVES["dcell"], f"xd{k}", -400 + 400 * (k - 1), 0, conn, attrs)
    s.text(f"xd1: KF={KF_STAGE1}, fixed legs scaled up so that mux_front + dcell 1", -540, -260, 0.2)
    s.text("equals a plain stage (design review of the architecture, R8); to be tuned", -540, -240, 0.2)

    tap_out = [("P0", "P180"), ("P45", "P225"), ("P90", "P270"), ("P135", "P315")]
    for k in (1, 2, 3, 4):
        t, c = tap_out[k - 1]
        s.inst("tap_buf", LEAVES["tap_buf"], f"xtap{k}", -400 + 400 * (k - 1), 400,
               {"IN": f"S{k}", "OUT": t, "OUTB": c, **sup})
    s.text("Tap outputs carry no load here: mdll_core loads every tap output equally", -540, 520, 0.2)
    s.text("(design review of the architecture, R10).", -540, 540, 0.2)

    # REFB replica load: S4 drives mux B plus one tap_buf, so REFB drives mux A plus this dummy tap,
    # whose outputs carry the standard tap load.
    s.inst("tap_buf", LEAVES["tap_buf"], "xtapref", -800, 400,
           {"IN": "REFB", "OUT": "REFB_T", "OUTB": "REFB_C", **sup})
    s.inst("line_loads", LEAVES["line_loads"], "xloads", -700, 700,
           {"T": "REFB_T", "C": "REFB_C", "VBN": "VBN", "VBPF": "VBPF", **sup})
    s.text("xtapref: dummy tap on REFB, so that REFB sees the load S4 sees (mux input + one tap_buf);",
           -1000, 800, 0.2)
    s.text("ref_buf replicates stage 4's output stage (architecture, Blocks and ports).", -1000, 820, 0.2)
    s.text("xloads: the dummy tap's 10 fF loads and the bias lines' decoupling, as MOS capacitors;", -1000, 840, 0.2)
    s.text("the line is drawn, so its wires come from the extracted layout and carry no stand-ins here.",
           -1000, 860, 0.2)
    s.write(HERE / "line.sch")


def gen_mdll_core():
    s = Sch(f"* {GENERATED}\n")
    s.text("mdll_core: line + ref_buf + bias_beta + div_tspc + sel_gen + bbpd_sa + dqs_buf + duty_cmp",
           -1500, -1160, 0.4)
    s.text(GENERATED + ", then run make schematics.", -1500, -1120, 0.25)
    s.text("Ports", -1500, -1060, 0.3)
    s.ports([p for p in MDLL_PORTS if p[1] == "in"], -1400, -1000)
    s.ports([p for p in MDLL_PORTS if p[1] != "in"], -1250, -1000)
    sup = {"VDD": "VDD", "VSS": "VSS"}

    s.inst("ref_buf", LEAVES["ref_buf"], "xref", -600, -700, {"REF": "REF", "REFB": "REFB", **sup})
    s.inst("bias_beta", LEAVES["bias_beta"], "xbias", -600, -400,
           {**{f"BAND{k}": f"BAND{k}" for k in range(5)}, "EN": "BIAS_EN", "VBN": "VBN", "VBPF": "VBPF",
            **sup})
    line_conn = {p: p for p, _ in LINE_PORTS}
    s.inst("line", LINE_PORTS, "xline", 0, 0, line_conn)
    s.inst("div_tspc", LEAVES["div_tspc"], "xdiv", 600, -700,
           {"CLK": "P0", "NSEL": "NSEL", "RSTB": "DIV_RSTB", "Q": "DIVQ", **{f"J{k}": f"DJ{k}" for k in range(4)},
            **sup})
    s.inst("sel_gen", LEAVES["sel_gen"], "xsel", 600, -400,
           {"Q": "DIVQ", "P0B": "P180", "FB": "P135", "REF": "REF", "EN": "SEL_EN", "SEL": "SEL", "INJ": "INJ",
            **sup})
    s.inst("bbpd_sa", LEAVES["bbpd_sa"], "xpd", 600, -100,
           {"INA": "INA", "INB": "INB", "EARLY": "EARLY", **sup})
    s.inst("dqs_buf", LEAVES["dqs_buf"], "xdqs", 600, 200, {"IN": "P90", "OUT": "DQS", "OUTB": "DQSB", **sup})
    s.inst("duty_cmp", LEAVES["duty_cmp"], "xduty", 600, 500,
           {"DQS": "DQS", "DQSB": "DQSB", "CLK": "REF", "HI": "DUTY_HI", **sup})
    s.cap("CL_DQS", 900, 200, "DQS", C_DQS, "0.5 pF: strobe-tree load")
    s.text("CL_DQS: the strobe-tree load of 0.5 pF that DQS drives (specification, section 1).",
           450, 340, 0.2)

    # padding of the loaded taps up to the standard 10 fF: their real loads, estimated from the gates they drive
    # (div_tspc's CLK inverter, 1.5 um; sel_gen's gate on FB and on P0B, 4.2 um each, scaled from dqs_buf's input
    # of 4.3 um, 5.4 fF) and measured for dqs_buf's input (5.4 fF, dqs_buf_tb)
    loaded = {"P0": ("7.8f", "div_tspc CLK, about 2.2 fF"), "P90": ("4.6f", "dqs_buf IN, 5.4 fF"),
              "P135": ("4.7f", "sel_gen FB, about 5.3 fF"), "P180": ("4.7f", "sel_gen P0B, about 5.3 fF")}
    x = 500
    for tap in TAPS:
        if tap in loaded:
            value, what = loaded[tap]
            s.cap(f"CD_{tap}", x, 850, tap, value, f"pads {what} to 10 fF")
        else:
            s.cap(f"CD_{tap}", x, 850, tap, C_TAP, "10 fF: standard tap load")
        x += 160
    s.text("Equal tap loads (design review of the architecture, R10): the standard tap load is 10 fF.",
           450, 950, 0.2)
    s.text("Every tap output without a real load carries a 10 fF dummy (CD_*); P0 (div_tspc), P90 (dqs_buf),",
           450, 970, 0.2)
    s.text("P135 and P180 (sel_gen) carry padding up to 10 fF: 7.8, 4.6, 4.7 and 4.7 fF.",
           450, 990, 0.2)
    s.write(HERE / "mdll_core.sch")


def main():
    note = f"* {GENERATED}\n"
    for name, ports in LEAVES.items():
        (HERE / f"{name}.sym").write_text(
            symbol(name, ports, LEAF_PARAMS.get(name, []), LEAF_TEXT[name], note))
    (HERE / "line.sym").write_text(symbol("line", LINE_PORTS, [], "line: four-stage ring, eight taps", note))
    (HERE / "mdll_core.sym").write_text(
        symbol("mdll_core", MDLL_PORTS, [], "mdll_core: the MDLL's analog core", note))
    gen_line()
    gen_mdll_core()


if __name__ == "__main__":
    main()
