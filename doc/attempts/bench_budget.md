# Attempts at the sign-off's budget (the whole clean-clone CI within 60 minutes on 8 cores)

The sign-off runs its benches one run a worker on the 8 cores, in the order of the locked rows: every line_codes
corner first, then the loops (tt, ss, ff, sf, fs, each N = 8 and 6), the models and the logic. Its length is at
least its CPU-minutes over 8, and at most that plus the longest run that starts last. Each figure below is a
clean-clone `.ci/run` run alone on this machine.

## Analysis

- CPU: about 446 CPU-minutes in the CI of cf856e3 (2026-12-24): line_codes 30.4 to 38.0 a corner (152 in all;
  its step decks 21.1 to 27.6), the ten loop runs 22.3 to 35.6 (about 190 for the seven with a band; of a loop
  deck the step's record 13.1 to 21.6), the ten model runs 6.3 to 9.0 where N has a band, the runs without a band
  1.3 to 1.8 each. Over 8 cores that is 56 minutes before any run waits on another.
- Order: the five line_codes corners and two loops hold the eight workers from the start; four loops can only
  start 24.5 to 31.5 minutes in and run 28 to 36 minutes, the last ones alone on the machine (about 63 core-minutes
  idle in that CI). The tool has no key for the order of runs.
- What the figures need: a loop's lock window and the step's settling are fixed by the rows (32 REF cycles after
  the flag, the transistors' own settling after the 50 ps step); the line's step decks hold every measured carry
  and sum check of the sign-off's plan. The issue rules out a looser trtol, fewer corners, samples or N, a shorter
  lock window, and a figure moved out of the sign-off.
- The machine's speed moves about twofold between days (the CI of d793c6e), so a run that ends at 56 to 65
  minutes on one day ends past 100 on another, whatever the packing.

## Attempt 1: the step's record sized from the model's settling

- Tried: the record after the step runs 1.3 times the model's settling at that corner and N and at least the 34
  cycles the settling must hold, capped at 100 REF cycles, instead of a fixed 100 (loop bench, STEP_CYCLES and
  SETTLE_MARGIN); a record cut before the transistors settle fails the row.
- Figure: 90 to 100 REF cycles at every point with a band; the CI of cf856e3 took 64.9 minutes and 446
  CPU-minutes, every figure equal to the CI before the cut (README, the sign-off's minutes).
- Why not enough: the model settles in 425 to 565 ns at the points with a band, so the record stays near its
  cap.

## Attempt 2: faster time-step options for the loop deck

- Tried: `set xtrtol=7`, `set xtrtol=2`, a 5 ps maximum step and `option bypass=1` against the CI's options
  (trtol 1, 20 ps maximum step), on the loop deck at tt, N = 8, its first 300 ns, one thread (commit 270d421,
  2026-12-23; 'Design failures', faster time-step options).
- Figure: xtrtol=7 saved 35% of the CPU (257 against 398 s) but moved spe_ps from 9.03 to 13.91 ps; xtrtol=2
  saved 9% and moved it to 9.99; bypass stalled.
- Why not kept: in lock the detector decides on edges a fraction of a picosecond apart; any change of the time
  points changes the dither within a few REF cycles and moves the window's figures by 1 to 5 ps. The issue keeps
  every figure, and a looser tolerance is not a cut.

## Attempt 3: the line's step sessions and more runs than cores

- Tried: the line bench's step decks in two sessions at once (`--at step_sessions=2`, make sweeps, 2026-12-24);
  and a replay of the measured CPU-minutes of the CI of cf856e3 (the tt loops as measured on 2026-12-25 from
  the search's hand-over start: 34.1 at N = 8, 17.0 at N = 6) through the tool's order with W runs at once
  sharing 8 cores evenly (a scratch script, 2026-12-25, not committed).
- Figure: two step sessions cost the same CPU as one and shorten a line_codes corner only where a core is free,
  and with the eight workers busy from the start there is none until the first corner ends. The replay, for
  about 440 CPU-minutes (floor 55.0): 65.5 minutes with 8 runs at once, 66.9 with 10, 59.9 with 12, 58.8 with 16
  or more; with a 10-minute flow bench added 65.5, 67.0, 61.5 and 60.1.
- Why not kept: more runs than cores gain only in a replay that ignores memory and cache contention, lose at 10,
  and put more than one ngspice run on a core, so that every bench's wall minutes, and its time-out, depend on
  the others; the loops that start last still end last. With eight runs the floor is about 56 minutes on a good
  day; the order that would reach it (the loops first) is the tool's to choose.

## Runs

| run | wall minutes | CPU-minutes | verdict |
|---|---|---|---|
| CI of 67b75c1, 2026-12-23 | 60 | | SIGNOFF OPEN |
| CI of d793c6e, 2026-12-24, beside other ngspice runs | 170.9 | 708 | SIGNOFF FAIL (time-outs) |
| CI of cf856e3, 2026-12-24, attempt 1 | 64.9 | 446 | SIGNOFF OPEN |
| CI of 2de291a, 2026-12-25, the lock flag's 32-decision rule | 58.2 | 396 | SIGNOFF OPEN |
| CI of a21281b, 2026-12-25, the same figures | 54.3 | about 378 | SIGNOFF OPEN |

The CI of 2de291a met the 60 minutes on its day: the same line_codes decks ran 25 to 34 minutes a corner against
30 to 38 the day before, the machine's speed and not a cut, while the loop at tt, N = 8 grew to 35.1 CPU-minutes
with the lock flag's new rule. On a day twice as slow it would take about 116 minutes, so the row stays open.

The row stays on the pending list (bench_budget) with these figures.
