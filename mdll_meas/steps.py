"""Code steps of a ring of non-inverting stages closed by one inversion, from its edge delays in place.

A cycle of such a ring is a chain of eight edges: each stage's output rises in turn (R1 .. R4), the inversion
turns the last rise into the first stage's fall, the outputs fall in turn (F1 .. F4) and the last fall starts
the next cycle. The delay of an edge is the time from the previous edge of the chain to it, both taken where
the stage outputs cross the level, so the eight delays of a cycle add up to its period. A code step is measured
differentially: two runs that start alike and differ in some edge codes, compared cycle by cycle.
"""

from dataclasses import dataclass

import numpy as np

from .edges import crossings
from .table import MeasError

EDGES = ["R1", "F1", "R2", "F2", "R3", "F3", "R4", "F4"]  # order of the codes
CHAIN = ["R2", "R3", "R4", "F1", "F2", "F3", "F4", "R1"]  # order of the edges in a cycle from S1's rise


def next_edge(edge):
    """The edge that follows `edge` in the ring's chain (its output is that edge's input)."""
    i = CHAIN.index(edge)
    return CHAIN[(i + 1) % len(CHAIN)]


@dataclass(frozen=True)
class RingCycles:
    """Per-cycle edge delays (s) of a ring: delays[name] holds one value a cycle, cycle i running from the
    i-th rising edge of the first stage to the next; periods is their sum."""

    delays: dict
    periods: np.ndarray

    @property
    def cycles(self):
        return self.periods.size


def ring_cycles(t, stages, vdd, start=None, level=None, hysteresis=None, min_gap=None):
    """Edge delays of each cycle from the four stage outputs (in ring order), as RingCycles.

    Cycles are counted from the first rising edge of stage 1 at or after `start`. Each edge of a cycle must be
    the first of its kind after the previous edge of the chain, and come before the next; a missing, extra or
    out-of-order edge is a MeasError.
    """
    if len(stages) != 4:
        raise MeasError(f"a ring of four stages is needed, got {len(stages)} waveforms")
    rise = [crossings(t, v, vdd, "rise", None, None, level, hysteresis, min_gap) for v in stages]
    fall = [crossings(t, v, vdd, "fall", None, None, level, hysteresis, min_gap) for v in stages]
    start = np.asarray(t)[0] if start is None else start
    anchors = rise[0][rise[0] >= start]
    if anchors.size < 2:
        raise MeasError(f"ring: {anchors.size} rising edges of stage 1 after the start; a cycle needs two")
    order = [rise[1], rise[2], rise[3], fall[0], fall[1], fall[2], fall[3]]
    delays = {name: [] for name in CHAIN}
    periods = []
    for a, b in zip(anchors[:-1], anchors[1:]):
        times = [a]
        for k, edges in enumerate(order):
            j = np.searchsorted(edges, times[-1], side="right")
            if j >= edges.size or edges[j] >= b:
                raise MeasError(f"ring: edge {CHAIN[k]} missing in the cycle from {a:.6e} s to {b:.6e} s")
            times.append(edges[j])
        times.append(b)
        for name, d in zip(CHAIN, np.diff(times)):
            delays[name].append(d)
        periods.append(b - a)
    return RingCycles({n: np.array(d) for n, d in delays.items()}, np.array(periods))


def single_edge_steps(base, moved, edges, first, count, settle_tol=None):
    """Period step (s) of each edge in `edges` moved alone by one code, from two runs (RingCycles) that start
    alike and differ only in those edges' codes: base minus moved, compared cycle by cycle over cycles
    first .. first + count - 1.

    The step of an edge is the change of its own delay plus the change it makes in the next edge of the chain
    (through its output slope); so no two moved edges may be neighbours in the chain. With settle_tol (s),
    an edge whose per-cycle step spreads by more than that over the window is a MeasError (not settled).
    Returns {edge: step}.
    """
    if count < 1:
        raise MeasError(f"step needs at least one cycle, not {count}")
    for r, name in ((base, "base"), (moved, "moved")):
        if r.cycles < first + count:
            raise MeasError(f"step: the {name} run holds {r.cycles} cycles, {first + count} needed")
    edges = list(edges)
    for e in edges:
        if e not in CHAIN:
            raise MeasError(f"step: unknown edge '{e}'")
        if next_edge(e) in edges:
            raise MeasError(f"step: edges {e} and {next_edge(e)} are neighbours in the chain")
    window = slice(first, first + count)
    out = {}
    for e in edges:
        n = next_edge(e)
        per_cycle = (base.delays[e][window] - moved.delays[e][window]) + \
                    (base.delays[n][window] - moved.delays[n][window])
        if settle_tol is not None and np.ptp(per_cycle) > settle_tol:
            raise MeasError(f"step of {e}: spreads by {np.ptp(per_cycle) * 1e12:.4f} ps over the window, "
                            f"more than {settle_tol * 1e12:.4f} ps (not settled)")
        out[e] = float(per_cycle.mean())
    return out


def window_mean(r, first, count):
    """Mean period (s) and the eight mean edge delays (dict) of RingCycles r over cycles first .. first+count-1."""
    if r.cycles < first + count:
        raise MeasError(f"ring holds {r.cycles} cycles, {first + count} needed")
    w = slice(first, first + count)
    return float(r.periods[w].mean()), {n: float(d[w].mean()) for n, d in r.delays.items()}
