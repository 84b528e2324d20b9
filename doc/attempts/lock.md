# Attempts at the row lock at ss, N = 8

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
