# Tests and sign-off.
#   make loop     the whole transistor loop at tt (N = 6 and 8), as the sign-off runs it; ends 0 when both lock
#   make ripple   the locked loop under 20 mV of supply ripple at 1 MHz, tt, N = 8 (a stretch row, outside CI)
#   make inject   the line's front in the injected cycle against the free ones, and selb's margin, at tt, N = 8
#                 (reviews R30 and R31, outside CI)
#   make sweeps   outside CI: the tap and duty benches at every corner and sample, the tap bench without
#                 mismatch, and the line bench with its carries and sum check in every band (signoff sim
#                 exits 1 on a missed row, which does not stop the target)
#   make crossings the line's band cover and overlap at the crossings of supply and temperature that the corners
#                 leave out (typical and slow transistors at -40 C, 1.71 V; fast ones at 105 C, 1.71 and 1.89 V),
#                 outside CI: four runs side by side, about 9 minutes; signoff sim exits 1 on a missed row, which
#                 does not stop the target
#   make ref_duty the loop at tt, N = 8 with REF at 45% and 55% duty (review R34), outside CI: two runs side by
#                 side, about 35 minutes; signoff sim exits 1 on a missed row, which does not stop the target
#   make check    the tests (pytest) and the whole sign-off: the core's configuration started first, the tests and
#                 the drawn line's configuration (DRC, LVS, extraction, its ring bench) beside it (mk/check.sh); the
#                 last line is the core's verdict
.PHONY: check test loop ripple inject sweeps crossings ref_duty signoff

test: netlist rtl layout
	python3 -m pytest -q tests

# signoff sim exits 1 on any missed row; this target asks only that both runs locked and printed their figures
loop: netlist rtl layout
	-signoff sim signoff/mdll.toml loop --corner tt --out build/loop
	python3 mk/locked.py build/loop/spec/values.csv

ripple: netlist rtl layout
	signoff sim mk/ripple.toml ripple --corner tt --at nmul=8 --out build/ripple

inject: netlist rtl layout
	signoff sim mk/inject.toml inject --corner tt --at nmul=8 --out build/inj

ref_duty: netlist rtl layout
	for d in 45 55; do signoff sim signoff/mdll.toml loop --corner tt --at nmul=8 --at ref_duty=$$d \
	  --out build/ref_duty/$$d > build/ref_duty_$$d.log 2>&1 & done; wait
	grep -H "spe_ps\|replaced\|locked\|a_mean\|ref_duty" build/ref_duty/*/spec/loop/*/command.log

sweeps: netlist rtl layout
	-signoff sim mk/sweeps.toml line_taps duty -j $$(sh mk/jobs.sh) --out build/sweeps/taps
	-signoff sim mk/sweeps.toml line_taps --samples 0 -j $$(sh mk/jobs.sh) --out build/sweeps/taps_nominal
	-signoff sim mk/sweeps.toml line_steps --corner tt,ss,ff,sf,fs --at every_band=1 --at step_sessions=2 -j 4 --out build/sweeps/steps

crossings: netlist rtl layout
	-signoff sim mk/crossings.toml line_span -j $$(sh mk/jobs.sh) --out build/crossings

signoff: netlist rtl layout
	signoff run signoff/line.toml -j $$(sh mk/jobs.sh)
	signoff run signoff/mdll.toml -j $$(sh mk/jobs.sh)

check: netlist rtl layout
	sh mk/check.sh
