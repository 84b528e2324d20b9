"""Usage: python3 doc/results.py SPEC_DIR [RUN_NAME]; SPEC_DIR a sign-off run's build/signoff/mdll/spec folder
(or a signoff sim --out folder's spec). Prints the README's results tables, one a bench, from the figures each
run printed in its command.log; 'none' where a run printed no such figure (a run without a band, a failed
measurement), 'no run' where the folder is missing."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402  the run folders' reader

CORNERS = ["tt", "ss", "ff", "sf", "fs"]

LOOP = [
    ("locked (limit 1)", "locked", "{:.0f}"),
    ("static phase error (ps, limit 15)", "spe_ps", "{:.3f}"),
    ("replaced cycle p-p (ps, limit 25)", "dj_pp_ps", "{:.3f}"),
    ("settle mismatch, model against transistors (%, limit 20)", "settle_mismatch_pct", "{:.2f}"),
    ("lock codes apart (ps)", "lock_code_diff_ps", "{:.3f}"),
    ("injection excess, model (ps)", "model_inj_excess_ps", "{:.2f}"),
    ("supply power of the blocks (mW, limit 8 at tt, N = 8)", "power_mw", "{:.3f}"),
    ("lock flag (ns from the deck's start)", "lock_time_ns", "{:.1f}"),
    ("model's lock band", "model_lock_band", "{:.0f}"),
    ("step record (REF cycles)", "step_cycles", "{:.0f}"),
]
MODEL = [
    ("random jitter, estimate (ps, limit 10)", "rj_ps", "{:.3f}"),
    ("lock from preset with search and trim (us, limit 10)", "lock_us", "{:.3f}"),
    ("loop bandwidth (MHz, limit 2)", "bw_mhz", "{:.3f}"),
]
MODEL_NCHANGE = [
    ("N change 8 -> 6 -> 8: short pulses", "mode_glitches", "{:.0f}"),
    ("N change: relock failures", "mode_relock_failures", "{:.0f}"),
]
LINE = [
    ("band cover margin (%, limit 0)", "cover_margin_pct", "{:.3f}"),
    ("band overlap (%, limit 20)", "overlap_min_pct", "{:.3f}"),
    ("fine range, least band (ps, limit 187.5)", "fine_range_min_ps", "{:.3f}"),
    ("largest fine step (ps, limit 1.2)", "fine_step_max_ps", "{:.4f}"),
    ("the largest step scaled (1) or measured (0)", "fine_step_bound", "{:.0f}"),
    ("non-monotonic steps (limit 0)", "nonmonotonic_steps", "{:.0f}"),
    ("steps simulated / scaled", ("steps_simulated", "steps_scaled"), "{:.0f}"),
    ("bands with measured carries", "carry_bands", "{:.0f}"),
    ("measured carries, least / largest (ps)", ("carry_step_min_ps", "carry_step_max_ps"), "{:.4f}"),
    ("sum check: codes / bands", ("sum_checks", "sum_check_bands"), "{:.0f}"),
    ("sum check, largest error (ps, gate 0.1)", "sum_check_err_max_ps", "{:.4f}"),
    ("code-0 scaling against the measured carries (ps)", "carry_scale_err_max_ps", "{:.4f}"),
    ("scaled steps' sum against the band's range (%)", "step_sum_err_max_pct", "{:.3f}"),
    ("tap phases against k T / 8 (ps, own row 3)", "tap_phase_err_max_ps", "{:.3f}"),
    ("fastest period (ps)", "t_min_ps", "{:.2f}"),
    ("slowest period (ps)", "t_max_ps", "{:.2f}"),
    ("N = 8 lock band / A", ("n8_band", "n8_code"), "{:.0f}"),
]


def runs(spec, bench):
    """{(corner, nmul or None): {figure: value}} of a bench's run folders, read as the datasheet reads them (a
    failed run's figures void, as the sign-off treats them)."""
    return {key: run.figures for key, run in (datasheet.read_bench(spec, bench) or {}).items()}


def cell(figures, name, fmt):
    if figures is None:
        return "no run"
    names = name if isinstance(name, tuple) else (name,)
    values = []
    for n in names:
        if n not in figures:
            return "none"
        try:
            values.append(fmt.format(float(figures[n])))
        except ValueError:
            return "none"
    return " / ".join(values)


def table(title, data, rows, nmuls):
    print(f"| {title} | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for label, name, fmt in rows:
        cells = []
        for c in CORNERS:
            cells.append(" / ".join(cell(data.get((c, n)), name, fmt) for n in nmuls))
        print(f"| {label} | " + " | ".join(cells) + " |")
    print()


def main(spec, run):
    if os.path.isdir(os.path.join(spec, "loop")):
        table(f"loop bench, N = 8 / 6 ({run})", runs(spec, "loop"), LOOP, (8, 6))
    if os.path.isdir(os.path.join(spec, "model")):
        model = runs(spec, "model")
        table(f"model bench, N = 8 / 6 ({run})", model, MODEL, (8, 6))
        table(f"model bench, N change ({run})", model, MODEL_NCHANGE, (None,))
    for bench in ("line_codes", "line_steps"):
        if os.path.isdir(os.path.join(spec, bench)):
            table(f"{bench} ({run})", runs(spec, bench), LINE, (None,))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or not os.path.isdir(sys.argv[1]):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "the run")
