"""Command line of mdll_meas; see the package docstring for subcommands and printed names."""

import argparse
import re
import sys

from . import __doc__ as PACKAGE_DOC
from .codes import bands_from_table, code_steps, cover_margin_pct, overlap_min_pct
from .edges import duty, period, phases, tap90_error
from .steps import CHAIN, ring_cycles, single_edge_steps, window_mean
from .table import MeasError, read_table, read_wrdata

PS = 1e12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A time in seconds from '1.5e-9' or ngspice style '1.5n'."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip())
    if m is None:
        raise argparse.ArgumentTypeError(f"not a time: '{text}'")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def cmd_period(a):
    w = read_wrdata(a.file)
    p = period(w["time"], w[a.col], a.vdd, a.cycles, a.start, a.window, a.level)
    return [("period_ps", p.mean_s * PS), ("period_min_ps", p.min_s * PS), ("period_max_ps", p.max_s * PS),
            ("period_pp_ps", p.pp_s * PS), ("cycles", p.cycles)]


def cmd_duty(a):
    w = read_wrdata(a.file)
    d = duty(w["time"], w[a.col], a.vdd, a.cycles, a.start, a.window, a.level)
    return [("duty_pct", d.mean_pct), ("duty_min_pct", d.min_pct), ("duty_max_pct", d.max_pct), ("cycles", d.cycles)]


def cmd_phases(a):
    w = read_wrdata(a.file)
    names, degrees = [], {}
    for spec in [a.ref] + a.taps:
        name, _, deg = spec.partition(":")
        if deg:
            try:
                degrees[name] = float(deg)
            except ValueError:
                raise MeasError(f"tap '{spec}': degrees are not a number") from None
        names.append(name)
    if len(set(names)) != len(names):
        raise MeasError("a tap is named twice")
    per, out = phases(w["time"], {n: w[n] for n in names}, names[0], a.vdd, a.cycles, degrees,
                      a.start, a.window, a.level)
    lines = [("period_ps", per.mean_s * PS), ("cycles", per.cycles)]
    for name, s in out.items():
        tag = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        lines += [(f"{tag}_rise_ps", s.rise_s * PS), (f"{tag}_fall_ps", s.fall_s * PS),
                  (f"{tag}_rise_err_ps", s.rise_err_s * PS), (f"{tag}_fall_err_ps", s.fall_err_s * PS),
                  (f"{tag}_err_ps", s.err_s * PS)]
    return lines


def cmd_tap90(a):
    w = read_wrdata(a.file)
    rise, fall, worst = tap90_error(w["time"], w[a.p0], w[a.p90], a.vdd, a.cycles, a.start, a.window, a.level)
    return [("tap90_rise_error_ps", rise * PS), ("tap90_fall_error_ps", fall * PS), ("tap90_error_ps", worst * PS)]


def cmd_codes(a):
    bands = bands_from_table(read_table(a.file))
    steps = [code_steps(T) for T in bands]
    ends = [(T[0], T[-1]) for T in bands]
    lines = [("bands", len(bands)), ("nonmonotonic_steps", sum(s.nonmonotonic for s in steps)),
             ("fine_step_max_ps", max(s.step_max_s for s in steps) * PS),
             ("fine_range_min_ps", min(s.range_s for s in steps) * PS),
             ("cover_margin_pct", min(cover_margin_pct(ends, t) for t in a.targets))]
    if len(bands) >= 2:
        lines.append(("overlap_min_pct", overlap_min_pct(ends)))
    return lines


def cmd_steps(a):
    rings = []
    for path in (a.base, a.moved):
        w = read_wrdata(path)
        rings.append(ring_cycles(w["time"], [w[n] for n in a.stages], a.vdd, a.start, a.level, None, a.min_gap))
    steps = single_edge_steps(rings[0], rings[1], a.edges, a.first, a.count, a.settle_tol)
    base, moved = (window_mean(r, a.first, a.count)[0] for r in rings)
    lines = [("period_base_ps", base * PS), ("period_moved_ps", moved * PS), ("period_step_ps", (base - moved) * PS)]
    return lines + [(f"step_{e.lower()}_ps", steps[e] * PS) for e in a.edges]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m mdll_meas", description=PACKAGE_DOC.split("\n")[0],
                                  epilog="See the mdll_meas package docstring for the printed names.")
    sub = top.add_subparsers(dest="cmd", required=True)

    def wave(name, func, help):
        p = sub.add_parser(name, help=help)
        p.add_argument("file")
        p.add_argument("--vdd", type=float, required=True, help="supply (V); the level defaults to vdd/2")
        p.add_argument("--cycles", type=int, required=True, help="least number of cycles to average")
        p.add_argument("--start", type=seconds, default=None, help="first time to look at (s), e.g. settling")
        p.add_argument("--window", type=seconds, default=None, help="length of time to look at (s)")
        p.add_argument("--level", type=float, default=None, help="threshold (V) instead of vdd/2")
        p.set_defaults(func=func)
        return p

    wave("period", cmd_period, "mean and per-cycle period").add_argument("--col", required=True)
    wave("duty", cmd_duty, "duty cycle").add_argument("--col", required=True)
    p = wave("phases", cmd_phases, "phase spacing of taps after a reference tap")
    p.add_argument("--ref", required=True, help="reference tap NAME[:DEG]")
    p.add_argument("--taps", nargs="+", required=True, help="taps NAME[:DEG] ...")
    p = wave("tap90", cmd_tap90, "error of the 90-degree tap")
    p.add_argument("--p0", required=True)
    p.add_argument("--p90", required=True)
    p = sub.add_parser("codes", help="monotonicity, step, band cover and overlap of a period-versus-code table")
    p.add_argument("file")
    p.add_argument("--targets", type=seconds, nargs="+", default=[1250e-12, 1666.7e-12], help="target periods (s)")
    p.set_defaults(func=cmd_codes)
    p = sub.add_parser("steps", help="period step of each moved edge of a ring, from two runs that start alike")
    p.add_argument("base")
    p.add_argument("moved")
    p.add_argument("--stages", nargs=4, required=True, help="the four stage outputs in ring order")
    p.add_argument("--edges", nargs="+", required=True, choices=CHAIN, help="the edges moved by one code")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--first", type=int, default=2, help="first cycle compared (cycles count from 0)")
    p.add_argument("--count", type=int, default=2, help="cycles compared")
    p.add_argument("--start", type=seconds, default=None)
    p.add_argument("--level", type=float, default=None)
    p.add_argument("--min-gap", type=seconds, default=None, help="least time between two crossings (s)")
    p.add_argument("--settle-tol", type=seconds, default=None, help="largest spread of a step over the cycles (s)")
    p.set_defaults(func=cmd_steps)
    return top


def main(argv=None):
    """Run one subcommand; print `name = number` lines and return 0, or a message on stderr and 2."""
    args = parser().parse_args(argv)
    try:
        lines = args.func(args)
    except MeasError as e:
        print(f"mdll_meas: error: {e}", file=sys.stderr)
        return 2
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
