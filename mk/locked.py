import csv
import sys

WANTED = {"tt nmul=6", "tt nmul=8"}

try:
    with open(sys.argv[1], newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["row"] == "lock"]
except (OSError, KeyError) as err:
    sys.exit(f"make loop: no lock figures ({err})")
seen = {r["where"]: r["value"] for r in rows}
missing = WANTED - seen.keys()
if missing:
    sys.exit(f"make loop: no lock figure at {', '.join(sorted(missing))}")
unlocked = [w for w in sorted(WANTED) if float(seen[w]) != 1]
if unlocked:
    sys.exit(f"make loop: not locked at {', '.join(unlocked)}")
print("make loop: locked at tt, N = 6 and 8")
