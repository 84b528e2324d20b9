#!/bin/sh
# make check. The core's sign-off starts first, being the longest; the tests and the line's sign-off run beside
# it instead of before it (their minutes are in the README). Its log is printed when it ends, so its verdict is
# the last line.
set -u
jobs=$(sh mk/jobs.sh)
mkdir -p build
log=build/signoff-mdll.log
echo "signoff run signoff/mdll.toml -j $jobs (its log follows the tests and the line's sign-off): $(date -u +%T)"
signoff run signoff/mdll.toml -j "$jobs" > "$log" 2>&1 &
core=$!
status=0
python3 -m pytest -q tests || status=1
echo "pytest ended: $(date -u +%T)"
signoff run signoff/line.toml -j "$jobs" || status=1
echo "signoff run signoff/line.toml ended: $(date -u +%T)"
wait "$core" || status=1
echo "signoff run signoff/mdll.toml ended: $(date -u +%T)"
cat "$log"
exit "$status"
