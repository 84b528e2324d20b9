# Attempts at the row monotonic (no code step lengthens the period)

Before these attempts line_codes counted 63 non-monotonic steps at ss and 751 at fs (line_codes on branch jarea,
2026-12-22). Each came from one measured code-0 step of stage 1 a little below zero, which the bench's scaling
from code 0 spread over the band's 63 codes of that edge. The DC table of edge currents shows no current falling
with code at any corner. 'Pair' below is a scratch deck with two or three copies of the line (each with its own
reference buffer, bias_beta, tap loads and detector) on one time grid, copy a at all codes 0, the others moved,
read on cycles 0 to 2 as the bench reads its step runs. Steps are in ps, one figure a cycle.

1. Stage 1's steps in the stored runs (the jarea ss and fs waveforms, single runs at 3 ps, reltol 1e-3). At ss,
   R1's step falls from 0.06 at band 5 to between -0.006 and +0.015 in bands 25 to 31, F1's stays at 0.02 to
   0.05. At fs, R1 lies between -0.015 and +0.022 from band 4 up. Stage 3's steps at the same bands are 0.62
   (ss) and 0.07 to 0.45 (fs, rising edge).
2. ss, band 29, R1 at code 1 (pair). 3 ps, reltol 1e-3: +0.0063, -0.0036, +0.0045. 3 ps, reltol 1e-5:
   +0.0025, +0.0032, +0.0025. 1 ps, reltol 1e-6, three copies: +0.0033, +0.0030, +0.0035. Three separate runs
   at 3 ps, reltol 1e-5: -0.0008, +0.0136, +0.0001. The step at ss is positive, about 0.003 ps; the count of 63
   was the single runs' scatter.
3. fs, band 24, R1 at code 1 (pair). 3 ps, 1e-5: -0.0068, -0.0134, -0.0132. 3 ps, 1e-7: -0.0005, -0.0032,
   -0.0009. 3 ps, 1e-5, trtol 0.2: +0.0011, +0.0006, +0.0009. 2 ps, 1e-6: -0.0062, -0.0050, -0.0020. 1 ps,
   1e-6, ten cycles: -0.0004 to -0.0025 and one +0.0004. 0.5 ps, 1e-7: -0.0006, -0.0011, -0.0012. The sign
   follows the time step and tolerances: no affordable run resolves this step.
4. fs, band 24, R1 from code 0 to 63 (pair, 3 ps, 1e-5). R1's own delay 0.0011, 0.0010, 0.0011 shorter, R2's
   unchanged to 0.0001; stage 3's rising edge over the same range 3.18 to 3.29. Stage 1's rising edge is not
   starved at fs (its band current is KF = 3 times the others'): all 63 of its codes move the period by 0.001 ps,
   about 0.00002 ps a code, and the step of item 3 is the runs' own error. The single-code scatter is not
   random: copies one code apart kept the same error cycle after cycle, while the 63-code span repeated to
   0.0001 ps.
5. Stage 1 over its whole range in the copy that moves stage 3 by one code, its 63 steps the span scaled by
   the edge currents (commits 4a73595, 2b9d6c4; line_codes ss and fs, branch mono, 2026-12-23, runs ss2 and
   fs2). ss: 0 non-monotonic steps, cover, overlap and fine range unchanged (38.374%, 42.103%, 122.88 ps). fs:
   126, from R1's span in bands 29 and 31 (-0.0035 and -0.0039 ps); R1's span falls from 2.34 ps at band 0 to
   0.005 ps at band 25 and lies within +-0.005 ps of zero above, with cycles 0.01 ps apart. Not kept: the sum
   check at band 0, ss, missed by 0.087 ps against 0.0016 before, because moving stage 1 by 63 codes also
   changed the edges two stages on (stage 3's step read 0.42 ps against 0.34 in runs one code apart).
6. Adopted: every step run of a band as a copy in one deck (copy a base, b stages 1 and 3 one code up, c stages
   2 and 4 one code up, d all codes at 1 in the sum bands), 3 ps, reltol 1e-5; a measured step no larger than
   its spread over the two cycles counts all of that edge's steps in that band against the row (commits
   89169c0, 6c010bf, ee49590). line_codes ss and fs on the landed cell (branch mono, 2026-12-23, runs ss4 and
   fs4): ss 252 non-monotonic, all unresolved (stage 1's rising edge in bands 23, 27, 28 and 31, per-cycle
   readings -0.0077 to +0.005 ps), the sum check within 0.003 ps; fs 1449, 1323 of them unresolved and 126 from
   two steps of stage 1's rising edge read negative on both cycles (-0.0132 ps at band 24, where finer runs
   read about -0.001), the sum check within 0.004 ps. Cover, overlap, fine range and the largest step are as
   before at both corners.
7. Not run: stage 1's copies at a 1 ps step (about three times the step runs' time) would resolve ss; nothing
   tried resolves fs, where the edge itself has to change.
