"""Usage: python3 doc/minutes.py SPEC_DIR, SPEC_DIR being a sign-off run's build/signoff/mdll/spec folder;
prints the README's minutes table. A run whose log holds no minutes (failed or timed out) is listed so, never
as zero."""
import os
import re
import sys

PARTS = {
    "line_codes": ["currents", "periods", "steps", "lock_points"],
    "loop": ["model_fit", "model_start", "model_runs", "deck", "deck_to_flag", "deck_record"],
    "model": ["fit", "start", "jitter", "mode_change", "lock_time", "pull_in", "settle", "bandwidth"],
}
LINE = re.compile(r"^(cpu|wall)_min(?:_(\w+))? = ([0-9.]+)$")


def read(path):
    """{(kind, part or ''): minutes} and the step_cycles figure, from one run's command.log."""
    found, cycles = {}, None
    with open(path) as f:
        for line in f:
            line = line.strip()
            m = LINE.match(line)
            if m:
                found[(m.group(1), m.group(2) or "")] = float(m.group(3))
            elif line.startswith("step_cycles = "):
                cycles = line.split("=")[1].strip()
    return found, cycles


def main(spec):
    rows, total = [], 0.0
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for point in sorted(os.listdir(folder)):
            log = os.path.join(folder, point, "command.log")
            if not os.path.isfile(log):
                continue
            found, cycles = read(log)
            if ("cpu", "") not in found:
                rows.append(f"| {bench} | {point} | no minutes printed | | |")
                continue
            total += found[("cpu", "")]
            parts = [f"{p} {found[('cpu', p)]:.1f}" for p in PARTS.get(bench, []) if ("cpu", p) in found]
            if cycles:
                parts.append(f"record {cycles} REF cycles")
            rows.append(f"| {bench} | {point} | {found[('wall', '')]:.1f} | {found[('cpu', '')]:.1f} | "
                        f"{', '.join(parts)} |")
    print("| bench | run | wall min | CPU min | CPU min by part |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nCPU-minutes of the runs that printed them: {total:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit(__doc__)
    main(sys.argv[1])
