"""logic: the logic bench, mdll_ctrl closed round the block models in Icarus, one run a case of tests/cases/logic.

Prints one line a case and failures = K, the failed checks of every case together. A case that does not
finish (a compile error, a crash, a time-out, no closing line) counts as a failure and the bench exits 1. A case
with 'listed = KEY' is a known miss kept in: KEY must be a row of signoff/pending, its failed checks are printed
and counted in listed_misses, not in failures.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
RTL = [ROOT / "rtl" / f"{m}.sv" for m in ("accum", "spread", "freq_count", "band_search", "duty_trim", "lockdet",
                                          "regs", "seq", "mdll_ctrl")]
MODELS = sorted((ROOT / "model").glob("*.sv"))
BENCH = ROOT / "benches" / "logic_tb.sv"
PARAMETERS = {"fine": "LINE_FINE", "t_ns": "LINE_T_NS", "k": "LINE_K", "dqs_skew": "DQS_SKEW", "rj": "LINE_RJ"}
PLUSARGS = {"nsel", "scale", "edge_band", "edge_code", "expect_range", "a_lo", "a_hi", "lock_us", "x_in_reset",
            "changes", "changes_after", "small_step", "big_step", "drift", "ovr", "warm", "period_off", "free_ring",
            "no_lock_cycles", "stuck_early", "inj_cut", "inj_forced"}
RUN_SECONDS = 120
PENDING = ROOT / "signoff" / "pending"


def pending_keys():
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def read_case(path):
    """key = value lines; '#' starts a comment. An unknown key or a line without '=' is an error."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, sep, value = (part.strip() for part in line.partition("="))
        if not sep or not value or (key not in PARAMETERS and key not in PLUSARGS and key != "listed"):
            raise ValueError(f"{path.name}:{number}: cannot read '{line}'")
        values[key] = value
    return values


def run_case(path, workdir):
    """Returns (failures, finished, summary)."""
    name = path.stem
    try:
        values = read_case(path)
    except ValueError as error:
        return 1, False, str(error)
    image = Path(workdir) / f"{name}.vvp"
    build = ["iverilog", "-g2012", "-Wall", "-s", "logic_tb", "-o", str(image)]
    build += [f"-Plogic_tb.{PARAMETERS[k]}={v}" for k, v in values.items() if k in PARAMETERS]
    r = subprocess.run(build + [str(f) for f in RTL + MODELS + [BENCH]], capture_output=True, text=True)
    if r.returncode != 0:
        return 1, False, "compile error: " + (r.stdout + r.stderr).strip().splitlines()[0]
    args = [f"+case={name}"] + [f"+{k}={v}" for k, v in values.items() if k in PLUSARGS]
    try:
        r = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True, timeout=RUN_SECONDS,
                           cwd=workdir)
    except subprocess.TimeoutExpired:
        return 1, False, f"no end within {RUN_SECONDS} s"
    out = r.stdout + r.stderr
    (Path(workdir) / f"{name}.log").write_text(out)
    fails = [ln for ln in out.splitlines() if ln.startswith("FAIL ")]
    errors = [ln for ln in out.splitlines() if ln.startswith("ERROR:")]
    closing = re.search(rf"^CASE {re.escape(name)} failures = (\d+)$", out, re.M)
    if r.returncode != 0 or not closing or int(closing.group(1)) != len(fails):
        return len(fails) + len(errors) + 1, False, f"did not finish (exit {r.returncode})"
    notes = [ln[len(f"CASE {name} "):] for ln in out.splitlines()
             if ln.startswith(f"CASE {name} ") and " failures = " not in ln]
    detail = fails[:3] + [f"model assertion: {ln[len('ERROR: '):]}" for ln in errors[:3]]
    return len(fails) + len(errors), True, "; ".join(notes + detail)


def main():
    cases = sorted(CASES.glob("*.case"))
    if not cases:
        print(f"no cases in {CASES}")
        return 1
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    total, listed_total, all_finished = 0, 0, True
    keys = pending_keys()
    for path in cases:
        failures, finished, summary = run_case(path, workdir)
        listed = read_case(path).get("listed") if finished else None
        if listed and listed not in keys:
            summary += f"; listed as {listed}, which is not a row of signoff/pending"
            failures += 1
            listed = None
        if listed:
            listed_total += failures
            if not failures:
                summary += "; it passes now: take it off the list"
            print(f"case {path.stem}: {failures} failed, a listed miss ({listed}); {summary}")
        else:
            total += failures
            print(f"case {path.stem}: {failures} failed; {summary}")
        all_finished &= finished
    print(f"listed_misses = {listed_total}")
    print(f"failures = {total}")
    return 0 if all_finished else 1


if __name__ == "__main__":
    sys.exit(main())
