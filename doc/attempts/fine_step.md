# Attempts at the row fine_step (no step of A above 1.2 ps)

The row missed at sf only: 1.2564 ps, measured (not scaled), band 13, code 0, stage 4's rising edge R4
(line_codes sf, run /tmp/mono/sf0, 2026-12-23, before any change here). Split into the edge's own delay change
and the change it makes in the next edge (same run, cycles 1 and 2):

| band 13, sf | own (ps) | next edge (ps) | step (ps) |
|---|---|---|---|
| R2 | 1.157 | R3: -0.061 | 1.096 |
| R3 | 1.112 | R4: -0.045 | 1.067 |
| R4 | 1.133 | F1: +0.123 | 1.256 |
| F4 | 0.647 | R1: +0.078 | 0.725 |

Stage 4's own step is no larger than stages 2 and 3's. The excess comes from mux_front: S4 drives its inverter,
whose delay follows S4's slope, so a faster R4 also shortens F1, where a dcell input gives back a little of the
step. The rising steps at sf run 1.0 to 1.25 ps from band 5 to 31; the falling ones 0.5 to 0.75 ps; stage 1's
0.02 to 0.13 ps.

1. Stage 4's rising fine legs longer (dcell parameter LR, the R legs' length), with stage 1's fine legs scaled by
   KF like its band share (R12) to give back the fine range. Pair deck of three copies at sf, band 13, 3 ps,
   reltol 1e-5 (copy a all 0, stages 1 and 3 at 1, stages 2 and 4 at 1):

   | LR | R4 (ps) | R2 (ps) | R1 (ps) | F1 (ps) | sum of the eight (ps) |
   |---|---|---|---|---|---|
   | 1, as landed | 1.2554 | 1.0860 | 0.0986 | 0.0490 | 5.680 |
   | 1.06, legs x KF | 1.2325 | 1.0972 | 0.3442 | 0.1483 | 6.015 |
   | 1.2, legs x KF | 1.1784 | 1.0993 | 0.3444 | 0.1483 | 5.963 |
   | 1.35, legs x KF | 1.1153 | 1.1015 | 0.3448 | 0.1483 | 5.902 |

   LR = 1.2 takes R4 6% down and leaves the sum of a band's code-0 steps, the measure of its fine range, 5%
   up at sf. The code-0 period moved by 0.3 ps (the added legs' capacitance).

   The line with both changes (LR = 1.2 on stage 4, fine legs x KF), line_codes on branch mono (commit c250206,
   bench of 6c010bf), 2026-12-23:

   | corner | cover (%) | overlap (%) | least fine range (ps) | largest step (ps) |
   |---|---|---|---|---|
   | ss, as landed (bench of 2b9d6c4) | 38.374 | 42.103 | 122.88 | 0.703 |
   | ss, attempt 1 | 39.584 | 44.779 | 122.24 | 0.667 |
   | sf, as landed (bench of 2b9d6c4's parent) | 48.005 | 36.821 | 203.37 | 1.256 |
   | sf, attempt 1 | 46.280 | 41.352 | 210.10 | 1.189 |

   At sf the row is met (1.189 ps, band 11, R4), but the cover fell from 48.0 to 46.3%. At ss the least fine
   range (band 31) fell by 0.64 ps: there stage 1's rising edge gains little from its legs (it is barely
   starved) while stage 4's rising step lost 15% at code 0 (0.70 to 0.59 ps at band 16), more than the 6% seen
   at sf. The attempt therefore fails the condition that band_cover, band_overlap and fine_range stay at least
   where they are at every corner, and is not adopted: the cell stays as landed (commit ee49590). tt, ff and fs
   were not run on it. The margin it left at sf (0.011 ps) is also within what two runs of a step repeat to.

Still open. The excess of stage 4's step comes from mux_front's input following S4's slope; a fix there (an
input less sensitive to slope, or stage 4 loaded like the others) would not cost fine range. A smaller stage-4
reduction (LR near 1.12, about 4%) paired with stage 1's legs x KF might keep the fine range at ss, but leaves
about 0.03 ps of margin at sf; it was not run.
