# Attempts at the row tap90_error (90-degree tap within 12 ps of T/4 at 800 MHz under mismatch)

The row is measured by benches/line_taps.py, one mismatch sample a run, on the whole core running free at
1250 +- 0.5 ps. The bench stays out of the sign-off for its run time (signoff/pending: bench_budget). The first two
rows of runs below come from `signoff sim` on a copy of signoff/mdll.toml with the bench added, on the schematic
line; the last from `make sweeps` on the drawn line.

| run | tt | ss | fs |
|---|---|---|---|
| branch tapsfast, 2026-12-22 | 6.217 / 12.808 | 30.686 / 20.946 | |
| branch tapsfast2, 2026-12-23 (held code trials; line as on main at 3d734f8) | 18.760 / 24.525 | 47.024 / 63.792 | 15.399 / none |
| make sweeps at 5cfc8f6, the drawn line, 2026-12-24 | 31.289 / 23.235 | none | none |

Samples 1 / 2, in ps. At fs, sample 2, the line's fastest code (band 31, A = 504) runs at 1285.5 ps, so the
period of the row is out of reach there and the run fails ('Design failures', the fs sample that misses 1250 ps).
The rows of runs hold different mismatch draws for the same sample numbers: the netlist's device order
changed between them, and the draws follow it (band 15 at A = 252 reads 1155 and 1348 ps in tt, samples 1 and 2
of the first row).

## Every corner and sample on the drawn line
`make sweeps` at 5cfc8f6 (2026-12-24) ran `signoff sim mk/sweeps.toml line_taps duty` (ten samples a corner) and
`signoff sim mk/sweeps.toml line_taps --samples 0` (no mismatch). At ss, sf and fs no sample reaches 1250 ps: the
fastest code runs at 1422.3 to 1474.8 ps at ss, 1293.8 to 1456.5 at sf and 1363.9 to 1585.3 at fs (band_cover), so the row has no figure
there. At tt and ff every sample gives one, and every one misses.

| ps | tt | ff |
|---|---|---|
| no mismatch | 32.695 (band 30, A = 250) | 22.085 (band 17, A = 220) |
| ten samples, least / median / largest | 23.235 / 35.8 / 57.300 | 15.897 / 24.5 / 47.753 |

line_taps splits each edge's error into parts that add up to it (the delay-cell note, 'The 90-degree tap's
error, split'). Without mismatch, and then as each sample moves them (sample less the run without mismatch, over
the ten samples, least to largest and rms):

| part | tt, no mismatch (rise / fall) | tt, mismatch's share | ff, no mismatch (rise / fall) | ff, mismatch's share |
|---|---|---|---|---|
| stage 1's offset | -34.74 / -34.74 | -1.28 to +0.68, rms 0.69 | -12.54 / -12.54 | -2.56 to +2.20, rms 1.24 |
| skew of stages 2 and 3 | -1.00 / +1.00 | -8.31 to +8.31, rms 3.98 | +14.15 / -14.15 | -13.86 to +13.86, rms 7.78 |
| plain stages' spread | -0.69 / -0.69 | -3.23 to +1.82, rms 1.78 | -0.32 / -0.32 | -6.39 to +4.42, rms 3.44 |
| tap buffers | +5.12 / +1.74 | -17.84 to +17.37, rms 8.5 | +8.30 / +4.93 | -12.78 to +12.15, rms 6.1 |
| the error | -31.30 / -32.70 | -24.60 to +17.84, rms 10.3 | +9.58 / -22.09 | -25.67 to +20.83, rms 11.7 |

## Analysis (no design change yet)
- Stage 1's offset is the first part. On the drawn line stage 1 runs 68 to 72 ps longer than a plain stage at tt
  in every sample, which alone puts -34.7 ps into both edges, about three times the limit; at ff it is half as
  large (-12.5 ps). Mismatch moves it by at most 2.6 ps. Its cause is the multiplexer's inverter and pass gate,
  which KF = 3 matches only at low bands, while the drawn line locks at band 30 at tt (tap_phases, tap90_drawn).
- Stage skew is the second. At tt stages 2 and 3 nearly cancel without mismatch (1.0 ps), and mismatch moves them
  by 4 ps rms. At ff their t_R - t_F adds 14.2 ps without mismatch, of one sign on the rising edge and the other
  on the falling, so one of the two edges misses by it whatever stage 1 does (stage_skew, R6).
- Mismatch is the third, and most of it lies in the tap buffers: 8.5 ps rms at tt and 6.1 at ff, against 4.0 and
  7.8 in skew and under 3.5 in the plain stages' spread. The edge mirrors, which the first analysis named, show
  here as skew and spread and are the smaller share at tt. The buffers' share moves P90 against P0 by up to
  17.8 ps in either direction, so with stage 1's offset removed the largest of ten samples would still miss at tt.
- The mirror estimate that stood here (about 4.6% sigma(dI/I) a mirror, about 7 ps sigma on the tap) holds for
  the line's own share, about 4 to 5 ps rms at tt from skew and spread together.

## Next
In order: stage 1's offset (the multiplexer matched to a plain stage at the lock band, tap_phases, R21), the
stages' t_R - t_F at ff (R6), then the tap buffers' and the edge mirrors' mismatch (larger devices in tap_buf,
whose load on the stage outputs slows the ring, and R22). No design attempt at the row has been run.
