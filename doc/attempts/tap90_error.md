# Attempts at the row tap90_error (90-degree tap within 12 ps of T/4 at 800 MHz under mismatch)

The row is measured by benches/line_taps.py, one mismatch sample a run, on the whole core running free at
1250 +- 0.5 ps. The bench stays out of the sign-off for its run time (signoff/pending: bench_budget), so every
figure below comes from `signoff sim` on a copy of signoff/mdll.toml with the bench added.

| run | tt | ss | fs |
|---|---|---|---|
| branch tapsfast, 2026-12-22 | 6.217 / 12.808 | 30.686 / 20.946 | |
| branch tapsfast2, 2026-12-23 (held code trials; line as on main at 3d734f8) | 18.760 / 24.525 | 47.024 / 63.792 | 15.399 / none |

Samples 1 / 2, in ps. At fs, sample 2, the line's fastest code (band 31, A = 504) runs at 1285.5 ps, so the
period of the row is out of reach there and the run fails ('Design failures', the fs sample that misses 1250 ps).
The two rows of runs hold different mismatch draws for the same sample numbers: the netlist's device order
changed between them, and the draws follow it (band 15 at A = 252 reads 1155 and 1348 ps in tt, samples 1 and 2
of the first row).

## Analysis (no design change yet)
- The error is mismatch in the edge mirrors. With W 3 x L 0.3 um a unit and V_GS - V_T near 0.3 V, sigma(dI/I)
  is about 4.6% a mirror (delay-cell note, 'Mirror lengths'); a stage's starved part is about 100 ps, so each
  edge moves about 4.6 ps sigma and the 90-degree tap (two stages, two tap paths) about 7 ps sigma. The largest of
  ten samples then has a median near 12 ps before stage skew and tap spacing are added (architecture, the tap
  error's budget). The figures above, 15 to 64 ps, also carry the stages' t_R - t_F (stage_skew) and stage 1's
  offset (tap_phases), which no mismatch is needed for.
- The budget asks about 1.7% a mirror, near eight times the mirror area at this length, which loads v1 and
  costs speed the line lacks at ss (line_repair, R19, R20, R22).

## Next
The row needs stage skew and stage 1's offset fixed first (tap_phases, R6, R21), then the mirror area; a design
attempt at it has not been run.
