# Runs of the row settle_agreement (transistor settling after a 50 ps step against the model's, <= 20%)

The loop bench steps the detector's reference input by 50 ps after the lock flag's window and reads the settling
of the accumulator (within 2 LSB of its new mean for 32 REF cycles) on transistors and in the model at the same
corner. None of the runs below was a design change aimed at this row: each is the row as the bench stood, and
the figure moved with the start of the run more than with anything else.

| run | start | tt, N = 8 | tt, N = 6 | ss, N = 8 | sf, N = 8 |
|---|---|---|---|---|---|
| 1. commit 104cfc2, loop bench | from reset, preset codes | 625 / 445 ns, 28.9% | 465 / 445 ns, 4.4% | | |
| 2. branch loopfast, loop bench | warm, from the model's codes | 485 / 445 ns, 8.3% | 415 / 445 ns, 7.1% | 175 / 465 ns, 165% | 5.4 / 445 ns, 8112% |
| 3. commit 00f854c (line with junction areas), loop bench | warm, from the model's codes | 195 / 435 ns, 122.6% | 485 / 495 ns, 1.97% | | |
| 4. branch warmgear, loop bench | warm, 1 LSB gear to the first alternation | 465 / 435 ns, 6.54% | 525 / 495 ns, 5.79% | 565 / 505 ns, 10.69% | 455 / 435 ns, 4.48% |

Figures are transistors / model; runs are `signoff sim signoff/mdll.toml loop --corner C` on 2026-12-22, and for
run 4 `signoff sim signoff/mdll.toml loop --corner C --at nmul=N --out /tmp/warmgear/FOLDER` on 2026-12-23
(folders tt_8_d3, tt_6, ss_8_m15, sf_8). Run 4 also gave 535 / 505 ns, 5.68% at ss, N = 6 (ss_6) and
575 / 525 ns, 8.76% at ff, N = 6 (ff_6_d3), 485 / 425 ns, 12.45% at ff, N = 8 (ff_8) and 435 / 425 ns, 2.39% at sf, N = 6 (sf_6). At fs, N = 8 the loop
did not lock by 1.5 us (fs_8), so no figure. At fs, N = 6 the step moved A by about -42 LSB, and the accumulator
was still within 2 LSB of its new mean for fewer than 32 cycles when the record ended, 100 REF cycles after the
lock flag (STEP_CYCLES, the cap the model's settling 1.3 times and 34 cycles reached there): no figure (fs_6).

In runs 2 and 3, from the warm start, the model's lock code lay 1.8 to 3 LSB below the transistor loop's, so the
accumulator still ramped in the 1/16 LSB gear when the step came. At sf the step landed inside the pull-in and the settling
read is not the step's; at tt, N = 8 on the line with junction areas the step was taken up within 195 ns, less
than half the model's. In run 4 the warm start acquires as any start does, in the 1 LSB gear until the first sign
alternation, and the step comes after the lock flag's 32 cycles in the locked gear: the row is met wherever the
loop locked.

Run 5 (branch fsfit, `signoff sim signoff/mdll.toml loop --corner C --at nmul=N --out /tmp/fsfit/l_CN`,
2026-12-23) starts the loop and the model's step run warm at the lock code found on the line, the model with the
line's gain there: 465.4 / 475 ns, 2.06% at tt, N = 8 and 535.4 / 565 ns, 5.52% at fs, N = 6 (A moved by -22.0
LSB on transistors, -28 in the model). At fs, N = 8 the loop locked, but the step moved A by about 80 LSB in the
1 LSB gear (the model 81.5, settling in 1115 ns) and the record's 100 REF cycles ended with A still falling, so no
figure.

