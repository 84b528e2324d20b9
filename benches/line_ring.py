"""line_ring: the 90-degree tap's error of the line alone at 800 MHz, no mismatch, in the line's own configuration.

The line runs as a free ring (SEL low) with the loads it has in the core: every tap output into the standard
10 fF, INA and INB into the phase detector, REFB from the reference buffer held low, the bias from bias_beta.
The line is the cell that the configuration supplies (the extracted layout, or the schematic with --schematic);
the other blocks are the bench's own drivers and loads, from blocks/. The search and the measurement are
line_taps': the code for 1250 ps, then t(P90) - t(P0) - T/4 over 16 cycles, rising and falling edges apart.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import deckgen as dg  # noqa: E402
from benches import line_taps as lt  # noqa: E402
from benches import lockcode as lc  # noqa: E402

RING = "line_ring_core"
DRIVERS = ("ref_buf", "bias_beta", "bbpd_sa")
C_TAP = "10f"
PORTS = (["REF", "NSEL", "DIV_RSTB", "SEL_EN", "BIAS_EN"] + [f"BAND{j}" for j in range(5)] + dg.CODE_NODES
         + dg.TAPS + ["VDD", "VSS"])


def ring_core():
    """The line with its drivers and loads, as a subcircuit with mdll_core's port names (the search's core)."""
    L = [f".subckt {RING} " + " ".join(PORTS), "Xref REF REFB VDD VSS ref_buf", "VSELLOW SEL VSS 0"]
    L += dg.bias_and_line([f"BAND{j}" for j in range(5)], "BIAS_EN", "REFB", "SEL", dg.CODE_NODES, dg.TAPS)
    L.append("Xpd INA INB EARLY VDD VSS bbpd_sa")
    L += [f"CL_{t} {t} VSS {C_TAP}" for t in dg.TAPS]
    L.append(".ends")
    return L


def body():
    e = dg.env()
    includes = dg.includes(e, parents=())
    for block in DRIVERS:
        includes.append(f".include {os.path.join(dg.ROOT, 'blocks', block + '.sp')}")
    circuit = ring_core() + lc.free_core(e, nsel=True, core=(RING, PORTS))
    lt.measure(e, lt.deck(e, "line_ring", includes, circuit), "line_ring")


if __name__ == "__main__":
    dg.main(body)
