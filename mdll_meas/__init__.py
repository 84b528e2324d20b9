"""mdll_meas: measures of period, duty cycle, phase spacing and code monotonicity for doorbell-strobe.

The measures follow the specification, section 2 (How each row is measured): times are taken where a
waveform crosses VDD/2, interpolated linearly between time steps. An edge is one edge: a crossing counts
once the wave has gone from one side of a hysteresis band (vdd/10 wide by default) to the other; a runt
through the level, or two crossings closer than an optional least gap, is an error. Functions take seconds and volts
and return seconds, or percent where the name says `pct`. A measure that cannot be taken (bad or short
file, a missing column, too few edges or cycles) raises MeasError; it never returns a figure.

Waveform files are ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`:
one header line of names, the first `time`, then whitespace-separated rows of numbers, each row ending
in a newline. A column is named as in the header, case ignored; `p0` also finds `v(p0)`.

Command line (benches): `python3 -m mdll_meas SUBCOMMAND FILE OPTIONS`. Each prints its figures as
`name = number` lines on stdout and exits 0; on any fault it prints one message on stderr, nothing on
stdout, and exits 2. Times on the command line are seconds, with an optional ngspice-style suffix
(f, p, n, u, m): `--start 20n` is 20e-9 s.

  period FILE --col NAME --vdd V --cycles K [--start S] [--window W] [--level V]
      Rising edge to rising edge over at least K cycles in [start, start + window].
      Prints period_ps, period_min_ps, period_max_ps, period_pp_ps, cycles.
  duty FILE --col NAME --vdd V --cycles K [--start S] [--window W] [--level V]
      High time / period, mean over at least K cycles.
      Prints duty_pct, duty_min_pct, duty_max_pct, cycles.
  phases FILE --ref NAME[:DEG] --taps NAME[:DEG] ... --vdd V --cycles K [--start S] [--window W] [--level V]
      Mean delay of each tap's rising (falling) edge after the reference's rising (falling) edge, each
      reference edge paired with the next tap edge within one period, and its error against the ideal
      (DEG_tap - DEG_ref) / 360 * T, wrapped into [-T/2, T/2). DEG defaults to the digits that end the
      name (p45 -> 45). Prints period_ps, cycles, then for each tap TAP (its name in lower case, other
      characters than letters and digits as _): TAP_rise_ps, TAP_fall_ps, TAP_rise_err_ps,
      TAP_fall_err_ps, TAP_err_ps (the larger magnitude of the two errors).
  tap90 FILE --p0 NAME --p90 NAME --vdd V --cycles K [--start S] [--window W] [--level V]
      mean(t(P90) - t(P0)) - T/4, rising and falling edges apart.
      Prints tap90_rise_error_ps, tap90_fall_error_ps, tap90_error_ps (the larger magnitude).
  codes FILE [--targets T ...]
      FILE is a table like a wrdata file with columns `code` and `period` (seconds) and optionally
      `band`; codes of a band run 0..n, bands are consecutive. Targets default to 1250p 1666.7p.
      Prints bands, nonmonotonic_steps (count of T(b,A+1) > T(b,A)), fine_step_max_ps (largest
      |T(b,A+1) - T(b,A)|), fine_range_min_ps (least T(b,0) - T(b,n)), cover_margin_pct (the smaller
      over the targets of the best band's margin), and with two bands or more overlap_min_pct.
  steps BASE MOVED --stages S1 S2 S3 S4 --edges EDGE ... --vdd V [--first I] [--count K] [--start S]
        [--level V] [--min-gap G] [--settle-tol S]
      Two runs of a ring of four non-inverting stages closed by one inversion, started alike, the moved
      run with the named edges (R1..R4, F1..F4; no two neighbours in the ring) one code up. Compared cycle
      by cycle over cycles first .. first + count - 1. Prints period_base_ps, period_moved_ps,
      period_step_ps, and step_EDGE_ps for each moved edge: its period step alone (own delay change plus
      the change it makes in the next edge of the ring).
"""

from .codes import (
    CodeSteps,
    bands_from_table,
    code_steps,
    cover_margin_pct,
    overlap_min_pct,
    steps_from_currents,
    trailing_ones,
)
from .edges import (
    Duty,
    Period,
    Spacing,
    TapSplit,
    crossings,
    duty,
    duty_from_edges,
    mean_delay,
    period,
    period_from_edges,
    phases,
    tap90_error,
    tap90_split,
    tap90_split_from_edges,
)
from .steps import CHAIN, EDGES, RingCycles, next_edge, ring_cycles, single_edge_steps, window_mean
from .table import MeasError, Table, read_table, read_wrdata

__all__ = [
    "CHAIN",
    "CodeSteps",
    "EDGES",
    "Duty",
    "MeasError",
    "Period",
    "RingCycles",
    "Spacing",
    "Table",
    "TapSplit",
    "bands_from_table",
    "code_steps",
    "cover_margin_pct",
    "crossings",
    "duty",
    "duty_from_edges",
    "mean_delay",
    "overlap_min_pct",
    "period",
    "period_from_edges",
    "phases",
    "read_table",
    "read_wrdata",
    "ring_cycles",
    "single_edge_steps",
    "steps_from_currents",
    "tap90_error",
    "tap90_split",
    "tap90_split_from_edges",
    "trailing_ones",
    "window_mean",
    "next_edge",
]
