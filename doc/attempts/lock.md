# Attempts at the row lock

## ss, N = 8

The loop held lock at every other corner and N. At ss, N = 8 the bench printed locked = 0, because the select
windows of the measuring window opened after REFB's edge, until attempt 5. The same three runs are recorded under the row spe
(its attempts note), since the two rows fail for the one cause:

1. Preset at the line's own lock code: the ring ran free, every window skipped.
2. Start code 1% fast: windows at or after REFB's edge in 32 of 32 REF cycles of the window.
3. A select buffer in mux_front: locked at ss, N = 8, but moved sf, N = 8 and ff, N = 8 out of their rows; reverted.
4. sel_gen opens the window on FB's rise through two input inverters (commit 87ebfc5; sel_gen_tb at ss: SEL 250 ps
   after FB's rise, 94 ps after P0's fall where the old window rose 195 ps after it). Loop at ss, N = 8
   (`signoff sim signoff/mdll.toml loop --corner ss --at nmul=8`, 1781 s): locked = 0. The lock flag rose at
   582 ns, but in 30 of the 32 cycles of its window SEL rose 5 to 189 ps after REFB's edge, so SEL's rise made P0's
   edge (600 to 700 ps after REFB). The 50 ps step at 587 ns pushed the accumulator from A = 290 to 321 and the
   loop into injection lock: SEL then rose 87 to 129 ps before REFB's edge and held there to the run's end
   (1582 ns, A = 313 to 314, no drop of the lock flag). What the waveforms show is in the design failures
   ('Loop at ss, N = 8'): the injected edge takes 420 ps from REFB to P0 against about 190 ps for a ring edge, so
   the ring's own cycles must run faster than the line's lock code says (A near 314, not 251), and the preset
   start (A = 289) lies on the side where the windows open late.
5. sel_gen's window gate on the taps themselves (FB = P135, P0B = P180; commit 9691ea2, the run made on its files
   before the commit): two gates from FB's rise to SEL. Loop at ss, N = 8 (`signoff sim signoff/mdll.toml loop
   --corner ss --at nmul=8`, 1872 s): locked = 1, the lock flag up at 602 ns and never down to the run's end
   (1600 ns, through the 50 ps step at 607 ns); SEL rose 209 to 243 ps before REFB's edge in every cycle. The
   row is met there; spe (39.4 ps) and replaced_cycle (124 ps) are not (their attempts notes).
   At tt, N = 8 on the same commit (`signoff sim signoff/mdll.toml loop --corner tt --at nmul=8`, 2332 s) the loop
   injection-locked (SEL 278 to 409 ps before REFB's edge), the lock flag rose at 872 ns, and the run was cut at
   1.6 us, 728 ns after it, short of the step's 100 cycles, so the bench printed locked = 0: the bench's own
   length, fixed in the next commit (the transient ends LOCK_MAX_US plus the step's cycles); not re-run.

## fs, N = 8

At fs, N = 8 the loop climbed 1 LSB a REF cycle from the model's start (band 29, A = 245.8) to A = 388.8 and did
not lock within the run's 1.5 us (design failures, 'Loop: at fs, N = 8 the loop does not lock within 1.5 us of
the warm start').

6. Analysis, not a design change (2026-12-23). We read the loop run at fs, N = 8 of the CI of 9c7d400 cycle by
   cycle and ran the model bench's period deck (line alone, band and codes changed, 6.25 ps steps, one thread) at
   the points below. The run at band 31, A = 220 repeats the model's 1233.15 ps to 0.02 ps.

   | band | A | line alone (ps) | model's calibrated fit (ps) |
   |---|---|---|---|
   | 29 | 245 | 1254.05 | 1250.04 |
   | 29 | 366 | 1249.68 | 1236.33 |
   | 29 | 403 | 1248.54 | 1232.39 |
   | 29 | 504 | 1245.58 | 1221.74 |
   | 30 | 0 | 1264.40 | 1269.83 |
   | 30 | 100 | 1250.00 | 1257.19 |
   | 30 | 120 | 1248.63 | 1254.64 |
   | 30 | 504 | 1234.93 | 1212.32 |
   | 31 | 220 | 1233.17 | 1233.15 |

   In the loop the cycle after the injected edge ran 9.5 ps longer than the plain cycles and the cycle holding
   REF's falling edge 4.5 ps longer, 14.0 ps in all from A = 246 to 383. With the detector's zero where the
   replaced cycle equals a plain one, the loop's own code is band 29, A = 399 to 403, about 155 LSB above the
   start: 112 LSB of fit error (the line alone gives 1250 ps at A = 357) and 43 LSB of the injection's excess.
   From that start the flag would have risen near 1.9 us. A start at band 29, A = 400 or band 30, A = 120, the
   second with 13.7 ps of fine range left on its fast side against 3 ps for the first, would lock in about
   50 REF cycles. Not run on the loop.

7. The lock code found on the line (branch fsfit, 2026-12-23; the model note, 'Lock code on the line'). The model
   bench picks the band by period range with the slow ends measured, measures INB - INA on mdll_core injected at
   fixed codes, and corrects the code on the line alone and on a second injected deck; the model then starts
   warm there. The fit's fine current bends over the code, with an exponent from p at band 0 to p31 at band 31.
   Runs `signoff sim signoff/mdll.toml loop --corner C --at nmul=N --out /tmp/fsfit/l_CN`, three side by side:

   | corner, N | start band, A (model) | code on the line | loop's a_mean | locked | flag (ns) | spe_ps | dj_pp_ps | settle_mismatch_pct | minutes of one core |
   |---|---|---|---|---|---|---|---|---|---|
   | fs, 8 | 30, 128 | 127.1 | 117.0 | 1 | 500 | 6.11 | 15.55 | no figure | 41.0 |
   | fs, 6 | 9, 191 | 191.2 | 185.5 | 1 | 460 | 5.31 | 11.14 | 5.52 | 38.5 |
   | tt, 8 | 13, 231 | 230.1 | 229.4 | 1 | 410 | 7.64 | 14.93 | 2.06 | 36.9 |

   The row is met at fs, N = 8 (band 30 against band 29 before; the fit's code there was A = 19, the line's
   127). At fs, N = 8 the record ends before the settling's 32-cycle hold (the design failures entry). The
   minutes hold about 8 of the model's part (grid, band ends, line-alone runs and two injected decks of about
   2 minutes each).

