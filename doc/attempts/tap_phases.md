# Attempts at the tap phases (row tap_phases)

Every figure below comes from `benches/blocks/tap_phases.py CORNER RUN [options]`, which runs line_codes' own
lock-point deck (the free line with a 10 fF load on every tap and the phase detector on INA and INB) and prints
line_codes' figures, each tap's rising and falling error and their mean. Runs of 2026-12-23, in
/tmp/taps2/tp_base_CORNER (the landed line), tp_kf1_CORNER (stage 1 at KF = 1, landed taps) and
tp2_ATTEMPT_CORNER (the attempts below). On the landed line it gives 21.93 and 27.01 ps at tt, N = 8 and 6,
against 21.927 and 26.979 ps from line_codes in the landing's CI. The KF = 3 lock points are those of that CI;
the KF = 1 points come from a search on A in scratch runs, by the same steps as the bench's `--search`
(period within 2 ps of the target).

We split each tap's error into two parts:

- the mean of its rising and falling errors, which a shift of the tap's delay can cancel;
- half their difference (the split), which follows the stages' t_R - t_F and which no shift of a tap cancels.

## Stage 1 and INB at the lock points
Stage 1's edges are measured from S4 to S1, so stage 1 against a plain stage holds INB's delay (delta), the
transmission gate and whatever KF takes off the starved part.

| corner | N = 8 point | delta rise / fall | stage 1 - plain | N = 6 point | delta rise / fall | stage 1 - plain |
|---|---|---|---|---|---|---|
| tt, KF = 3 | band 13, A = 223 | 66.3 / 54.1 | 35.6 | band 2, A = 309 | 74.2 / 63.0 | 4.6 |
| ss, KF = 3 | 27, 255 | 74.6 / 67.7 | 91.7 | 5, 279 | 83.2 / 77.7 | 52.8 |
| ff, KF = 3 | 8, 235 | 58.9 / 44.5 | 0.4 | 1, 198 | 66.5 / 50.2 | -32.0 |
| fs, KF = 3 | 29, 368 | 64.7 / 54.8 | 43.8 | 9, 185 | 72.6 / 64.1 | 10.6 |
| sf, KF = 3 | 29, 247 | 80.9 / 44.1 | 46.3 | 10, 282 | 87.4 / 52.0 | 7.2 |
| tt, KF = 1 | 14, 406 | 64.7 / 52.4 | 81.3 | 4, 351 | 71.2 / 59.8 | 86.5 |
| ss, KF = 1 | 27, 404 | 74.1 / 66.7 | 111.1 | 7, 360 | 80.7 / 75.2 | 112.4 |
| ff, KF = 1 | 10, 353 | 57.0 / 42.4 | 64.0 | 3, 265 | 63.0 / 48.1 | 68.8 |
| fs, KF = 1 | 31, 504 (1311.4 ps) | 64.2 / 54.2 | 87.4 | 12, 497 | 69.8 / 60.9 | 91.0 |
| sf, KF = 1 | 30, 385 | 80.1 / 42.6 | 82.8 | 13, 321 | 85.2 / 48.5 | 86.6 |

Delta itself moves by 6 to 10 ps between the two N and by 5 to 37 ps between its edges (sf the most). At KF = 3,
stage 1's offset moves by 31 to 39 ps between the two N at every corner and changes sign at ff: it is mostly
starved delay, because KF = 3 takes two thirds of stage 1's starved part away, and that part follows the band. At
KF = 1 the offset moves by 1 to 5 ps between the N: it is then a gate delay, 64 to 112 ps over the corners.

## The shift
The shift is a chain of four inverters after each tap's input inverter INV1, with a load of idle inverter gates
(LW / 2 um of N, twice that of P) on each of its first two nodes (`benches/blocks/tap_comp/tap_buf.sp`). INV1 is
unchanged, but it now drives E1 alone, and the periods moved by 5 ps at most (ff, N = 6). Every edge crosses one loaded
node pulled up and one pulled down, so both edges shift alike: 0.8 um on the tap of stage 2 moved its rising and
falling edges by 24.6 / 23.8 ps at tt, 32.1 / 33.5 at ss, 20.4 / 19.0 at ff, 27.1 / 26.5 at fs and 27.2 / 25.4 at
sf (scratch runs, KF = 1, N = 8). Against tt these shifts (1.37, 0.81, 1.12, 1.09) follow stage 1's KF = 1
offset (1.34, 0.79, 1.06, 1.01). A first form, a pair of inverters with all the load on its middle node, moved
the rising edge up to 7 ps more than the falling one (sf) and 6 ps less (ss), which added to the split; its
figures are not listed.

The chain is slow: in `benches/blocks/tap_buf_tb.sp` with the candidate (scratch runs, LW = 0 and 1.4 um) it adds
109 (ff) to 187 ps (ss) to every tap's delay at LW = 0, and it moves the tap's own rise/fall difference by -1 to
-12 ps (ss the most), which every tap output's duty would carry. OUT against OUTB stays within 1.7 ps as landed.
The select window, the divider and the DQS duty were not run with it; a faster chain would come first.

## Attempts
Row figure (the larger of rising and falling errors over the seven taps) at N = 8 / N = 6, ps; runs
/tmp/taps2/tp2_ATTEMPT_CORNER (tp_base_CORNER for the landed line):

| attempt | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| landed line | 21.9 / 27.0 | 83.4 / 39.6 | 27.6 / 71.6 | 31.3 / 25.9 | 55.3 / 64.2 |
| 1. delta / 4 a stage, KF = 3 (delta) | 28.2 / 68.9 | 25.3 / 43.5 | 62.0 / 106.3 | 25.1 / 63.5 | 43.3 / 110.6 |
| 2. best fixed shifts, KF = 3 (fixed) | 18.6 / 29.4 | 76.7 / 39.6 | 29.4 / 73.1 | 24.3 / 21.1 | 50.2 / 66.6 |
| 3. KF = 1 with shifts (kf1shift) | 5.2 / 14.2 | 25.8 / 18.3 | 15.4 / 33.7 | 8.2 (at 1310.5 ps) / 14.9 | 27.5 / 47.6 |
| 4. starved shifts, KF = 3 (starved) | 4.1 / 11.3 | 41.1 / 23.0 | 15.8 / 30.2 | 9.9 / 22.7 | 24.3 / 56.6 |

Largest mean and largest split over the taps, N = 8 / N = 6, ps:

| attempt | part | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| landed line | mean | 19.3 / 10.5 | 66.9 / 30.6 | 7.8 / 35.3 | 26.6 / 9.6 | 30.8 / 7.2 |
| landed line | split | 2.9 / 17.9 | 17.9 / 10.9 | 21.7 / 36.3 | 6.8 / 17.9 | 25.1 / 59.3 |
| 3 | mean | 1.0 / 3.9 | 3.1 / 4.2 | 2.0 / 3.9 | 2.8 / 1.8 | 3.8 / 0.9 |
| 3 | split | 4.8 / 10.3 | 24.1 / 15.7 | 13.4 / 31.6 | 6.8 / 13.4 | 24.4 / 47.1 |
| 4 | mean | 2.2 / 1.8 | 22.7 / 9.0 | 7.5 / 12.3 | 5.5 / 10.7 | 2.0 / 10.6 |
| 4 | split | 2.4 / 10.1 | 18.4 / 15.6 | 8.3 / 17.9 | 6.6 / 12.1 | 22.8 / 46.0 |

1. Delta at the taps, as planned (R21): LW = 0, 0.5, 1.0 and 1.5 um on the taps of stages 1 to 4, delta / 4
   = 15 ps a stage at tt. Worse at four corners, 110.6 ps at sf, N = 6: at KF = 3 stage 1's starved part is short
   enough to cancel delta and more in the low bands (stage 1 - plain +4.6 ps at tt, band 2, and -32.0 ps at ff,
   band 1), so adding delta / 4 a stage moves those taps the wrong way.
2. The fixed shifts that minimise the worst error over all corners and both N, from the shift a micron measured at
   each corner: LW = 0.10, 0, 0.19 and 0.28 um. A fixed shift can only bring the worst error from 83 to about
   76 ps, and measured it stayed at 76.7 ps (ss). The part of stage 1's offset that moves with the band (31 to 39
   ps between the two N, from +92 ps at ss to -32 ps at ff) is starved delay, and no gate delay follows it.
3. Stage 1 a plain cell (KF = 1) with shifts of its gate-delay offset, LW = 0, 0.69, 1.40 and 2.05 um. The mean
   part stays within 4.2 ps at every corner and N: the shift does what R21 asks once stage 1's offset is a gate
   delay. KF = 1 costs 800 MHz at fs: band 31 runs at 1347.6 ps at A = 0 and 1311.4 ps at A = 504 (run
   tp_k1_fs_b31), since band 31's fine range at fs is only 36 ps (the leg switches' choke, R14), so the row
   band_cover would fail at fs. At ss band 31 spans 1362.9 to 1209.6 ps and still holds 1250 ps.
   line_codes on copies of the line with KF = 1 (`signoff sim signoff/mdll.toml line_codes --corner C`, runs
   /tmp/taps2/lc_kf1_tt and lc_kf1_fs with the first form of the shift, LW = 0, 0.73, 1.49 and 2.26 um, and
   lc_kf1b_ss with the chain above, 2026-12-23) confirms both sides:

   | line_codes, KF = 1 | cover (%) | overlap (%) | least fine range (ps) | largest step (ps) | non-monotonic steps | tap phases (ps) |
   |---|---|---|---|---|---|---|
   | tt | 46.3 | 44.2 | 173.7 | 0.74 | 0 | 3.0 / 12.8 |
   | ss | 25.8 | 46.4 | 153.7 | 0.71 | 0 | 24.3 / 17.6 |
   | fs | -174.6 (fastest 1311.6 ps) | 45.0 | 35.3 | 0.85 | 0 | not reached |

   Against the landed line (tt 33.9%, 39.7%, 135.4 ps, 0.74 ps, 0, 27.0 ps; ss 38.4%, 42.1%, 122.9 ps, 0.71 ps,
   63, 83.4 ps; fs 42.7%, 40.5%, 28.2 ps, 0.86 ps, 751) stage 1 as a plain cell widens the fine range, takes the
   non-monotonic steps at ss and fs to none, and at tt leaves the tap phases at 3.0 ps for N = 8 (band 17,
   A = 232), the rest being the split at N = 6. It narrows the cover at ss from 38.4 to 25.8%.
   The loop at tt, N = 8 on the ss copy (KF = 1 and the chain, `signoff sim signoff/mdll.toml loop --corner tt
   --at nmul=8`, run /tmp/taps2/loop_kf1_tt8) locked, but with 91.7 ps of static phase error and 189.3 ps
   replaced cycle, against 4.69 and 14.9 ps for the landed line (CI of 00f854c): the chain's own delay on P0 and
   P135, which clock the divider and open the select window, is the cause: the same loop with KF = 1 and the
   landed taps (run /tmp/taps2/loop_kf1only_tt8) locked with 4.695 ps of static phase error and 17.5 ps
   replaced cycle.
   KF = 2 lies between: band 31 at fs spans 1272.5 to 1243.4 ps and still holds 1250 ps (runs tp_k2_fs_b31,
   tp_k2_CORNER), but stage 1's offset still moves by 18 to 25 ps between the two N (P135's mean error, all
   corners), and the best fixed shifts, from the shift a micron at each corner, would leave a worst error of
   about 63 ps (estimate, not run).
4. A shift that follows the band, with KF = 3 (`tap_comp/tap_buf_starved.sp`): each tap's INV1 starved by mirror
   devices on VBN, MS = 1.77, 2.36, 3.54 and 7.08 units of the band current on stages 1 to 4 (non-integer
   multiplicities stand for widths), so that the taps hold starved delays in the ratio 4 : 3 : 2 : 1 that follow
   stage 1's shortfall, and LW = 0, 0.625, 1.20 and 1.70 um for the gate-delay part. At tt the mean part stays
   within 2.2 ps at both N; at ss the starved part overshoots in band 27 (mean -21.3 ps at P135, N = 8), where
   stage 1's shortfall is smaller than the band current predicts. This is not what the architecture asks for
   (fixed gate delays in every band): it puts a starved element and VBN in every tap, delays P0 by about stage 1's
   shortfall (an estimated 46 to 82 ps at tt), and its mismatch, jitter and bias current (a band current a tap)
   were not measured.

## What limits the row
In attempts 3 and 4 the split is what is left: 16 to 24 ps at ss and 46 to 47 ps at sf, N = 6. It grows with the
stages' t_R - t_F at the lock point (-15 ps a stage at ss, N = 8; +29 to +44 ps a stage at sf, N = 6) and differs
between the two N, so no shift of a tap removes it. The row needs R6 (t_R - t_F within 3 ps a stage) in any form
of the line. The pseudo-differential fallback would carry most of it: in the review's stage chains its
cross-coupled pair corrected only 16% of the rails' skew a stage (delay-cell note).
With R6 met, attempt 3 would still leave up to 4.2 ps of mean error against the row's 3 ps, and it needs
stage 1 as a plain cell at fs.
