# Design failures

Each entry: what failed, how it showed, its cause and the fix. Figures name the run that made them; scratch runs
are plain ngspice decks at tt on the blocks named, with ideal bias sources where said.

## dcell: source-switched mirror too slow for 800 MHz
- Seen: a 4-stage ring of the first cells (input switch at the mirror device's source, as in the seed paper) ran
  at 1.6 to 2.0 ns whatever the bias current; with the mirror diodes forced fully on it still ran at 1594 ps
  (scratch ring deck, tt).
- Cause: with its switch open, the idle mirror device's source node floats to its gate voltage less a threshold
  (0.5 V on the NMOS side, 0.4 to 0.9 V below VDD on the PMOS side) and is dumped into v1 at the next edge, through
  the device's full gate-source capacitance; at the currents needed the PMOS device is 16 um wide.
- Fix: the input switches moved to the drain side (between v1 and the mirror devices); the same ring's floor fell
  to 1044 ps. This departs from the specification's 'source-switched mirror': it stays open on the pending list.

## dcell: mirror ratios made of different widths
- Seen: an output device of W = 2 um copied 1.6x, not 4x, the current of its W = 0.5 um diode.
- Cause: the kit's models are binned by width; devices of different widths are not scaled copies.
- Fix: every ratio is made of identical unit devices and m (mirrors, fine legs, band DAC).

## dcell: switch drop in the mirror's source
- Seen: with the switch at the source, the output copied 150 uA where 300 uA was set.
- Cause: the switch's drop (60 to 120 mV) comes off the output device's V_GS but not the diode's.
- Fix (source-switched version): a replica switch in the diode's source; obsolete once the switches moved to the
  drain side.

## dcell: Schmitt hysteresis too wide
- Seen: OUT moved only when v1 was within 0.2 V of the far rail; 90 to 150 ps from v1's mid-swing to OUT.
- Cause: feedback devices as wide as the stack (alpha, beta near 1.4) and a weak PMOS stack (SKY130's PMOS gives
  about a third of the NMOS current a micron).
- Fix: PMOS stack 3x the NMOS, feedback devices a quarter of the stack.

## bias_beta: core miswired
- Seen: the unit current did not follow the resistor.
- Cause: the degenerated device's drain was left on a stray node; the start-up device carried all the current.
- Fix: MN2's drain on the PMOS diode (vp).

## bias_beta: band DAC switches could not pass current
- Seen: VBN's diode carried 70 to 120 uA whatever the band.
- Cause: NMOS switches into VBN, which sits at 1.0 to 1.4 V, had 0.4 to 0.8 V of gate drive.
- Fix: PMOS switches at the units' drains, driven by inverted band bits.

## bias_beta: start-up device left on
- Seen: the unit current stopped following the resistor above about 5 uA.
- Cause: the start-up node sat at 0.75 V, so the start-up device kept pulling on the PMOS gate.
- Fix: the node's pull-down sized up (2 x 2 um at 0.15 um). (A weaker pull-up at L = 20 um was tried first: the
  kit's PMOS model of that length fails its own parameter check at the ss corner, and ngspice stops.)

## Loop: ring drifted for 500 ns after reset
- Seen: the free-running ring's period moved by 10% over the first 500 ns (scratch loop run, tt), so the first
  injection met a ring 13% slow.
- Cause: VBPF drives the gates of the line's 504 fine-leg units (about 4 pF at L = 2 um) from a diode carrying a
  few microamperes: a time constant near 160 ns.
- Fix: fine legs at L = 1 um and a VBPF diode of 64 units carrying 4x the current (same current a unit).

## Loop: injection stuck at the wrong phase
- Seen: scratch loop run, tt, N = 8: the select window opened after REF had risen, P0 rose at once, and a 1.09 ns
  cycle came back every REF cycle; static phase error 203 ps.
- Cause: nothing kept a window from opening while REF was high (second review, case 2).
- Fix: sel_gen samples NOT REF with EN at P0's fall; the logic restarts the divider on a REF rising edge.

## Loop: static phase error from unequal mux loads
- Seen: loop at tt, N = 8 locked with 26 ps of static phase error.
- Cause: during every select window INA drove the stage-1 input through its gate and INB drove nothing, so the
  detector compared a loaded edge with an unloaded one.
- Fix: dummy gates and dummy stage inputs in mux_front, so each inverter output always drives one stage-input load
  (static phase error 1.4 ps after the fix, loop tt).

## Loop: replaced cycle alternating with the detector's decision
- Seen: the replaced cycle took 1272 and 1245 ps on alternate REF cycles at constant code (loop at tt, N = 8).
- Cause: the mutex's request devices hung directly on INA and INB, which are nodes of the ring: their gate load
  depends on the mutex's state, so stage 1's delay followed the last decision.
- Fix: two inverters on each detector input, identical on both sides (replaced cycle p-p 13.1 ps after, loop tt).

## line_codes: ring stuck when started with 'uic'
- Seen: no oscillation at the upper bands when each run started from all nodes at zero.
- Cause: with the bias starting from zero the stage nodes settled into a static state before the bias came up.
- Fix: each run starts from the operating point with the stage outputs set by .ic (no uic).

## loop: the logic not loaded in a clone under a folder with capitals
- Seen: the first whole CI run, in a clone under /tmp/ci.uXkK, reported 'the loop did not lock' at every corner;
  loop.log said 'mismatched XSPICE/co-simulator input counts: 18/0' and 'Unable to open input file'.
- Cause: ngspice lowercases the d_cosim model's sim_args, so the Icarus image's absolute path no longer existed.
- Fix: the bench copies the image into its own run folder under a lowercase name, and fails with that message
  when the co-simulator reports no ports.

## CI: line_codes timed out on a slower machine
- Seen: the first submitted CI run ended SIGNOFF FAIL after 5463 s, where the same commit had ended SIGNOFF OPEN
  in 1848 s on this machine a day before. A clean-clone run here on the next day, 8 runs side by side, took
  29.8 minutes for line_codes at tt, and line_codes at ff and sf were stopped at the bench's 30-minute limit
  mid-sweep (their rows failed, not open); the same bench had taken 8 to 9 minutes the day before.
- Cause: each run's length was set by time, not by what it measures: every line run lasted 45 ns whatever its
  period, and every loop run 1.6 us whatever its lock time, so the benches used 30 to 60% of their minutes on a
  fast day and ran out on a machine half as fast.
- Fix: runs end by counts. line_codes stops each run 11 periods (of the band's A = 0 run) after its settling time;
  the loop halts on the lock flag's first rise and runs the 32-cycle window and two cycles more (160 REF cycles at
  most), from preset codes for each corner (printed by benches/presets.py from line_codes runs). The sign-off
  starts no more runs at once than the CPUs that the machine gives it (mk/jobs.sh).

## Loop at ss, N = 8: the select window opens after REF's edge
- Seen: loop at ss, N = 8 (scratch runs of the loop bench with per-corner presets). From the line's lock code the
  ring, 0.5% slow, ran free at 1256 ps: every window found REF already high and was skipped, and the
  accumulator's lock flag rose on the detector's alternating votes. From a start code 1% fast, the first window
  injected (P0 434 ps after REF), the next cycle was 106 ps long, and from then on the windows opened at or after
  REFB's edge: P0 rose on SEL's rise in every other REF cycle, 650 to 700 ps after REF, with a 1353 ps cycle
  after it (replaced cycle p-p 124 ps); the loop bench's injection check counted 32 late windows of 32.
- Cause: at N = 8 and ss the window opens one SEL delay (175 to 200 ps) after P0's fall, 4 stage delays (628 ps)
  before the N-th edge, and the edges that mux_front passed right after SEL moved were slow: REFB to P0 took
  402 ps inside the window and FB to P0 291 ps just after it, against 190 ps from FB in free run. mux_front drove
  one half of each transmission gate from SEL and the other from a minimum inverter loaded by 12 um of gates, so
  the device that passes the next edge (A's PMOS for INA's rise, B's NMOS for INB's fall) was likely still
  turning on: driving both halves made ss, N = 8 lock (below).
- Tried: a two-inverter select buffer in mux_front (selb 1.5/3, selp 2/4) driving both halves, SEL seeing 4.5 um
  (commit 38893e9, reverted). The clean-clone CI run of that commit: the loop injection-locked at every corner and
  N, ss, N = 8 included, but the static phase error became 21.7 ps at ss, N = 8 and 29.2 ps at sf, N = 8 (2.3 ps
  before), and the replaced cycle 141 ps at ff, N = 8 (13 ps before). Why faster gate switching moved the
  phase error at sf and ff is not known yet (not simulated: where the gates' switching charge lands on Y near
  the injected edge). Reverted; attempts in 'Attempts at the row spe'.
- Seen again with the window opened on FB's rise through two inverters (sel_gen of commit 87ebfc5; loop at ss,
  N = 8, `signoff sim signoff/mdll.toml loop --corner ss --at nmul=8`): the lock flag rose at 582 ns on a loop
  whose windows opened 5 to 189 ps after REFB's edge (SEL's rise made P0's edge, 600 to 700 ps after REFB). After
  the bench's 50 ps step the accumulator climbed from A = 290 to 321 and the loop injection-locked, SEL rising 87
  to 129 ps before REFB's edge, up to the run's end. There REFB to P0 took 420 ps, against about 190 ps from FB to
  P0 in free run, and P0's high time after the injected edge was 779 ps against 604 ps in the cycle before.
- Cause, from those waveforms: both edges near a select change are slow at ss. The injected edge passes A's gate
  while its PMOS (gate selb, from mux_front's minimum select inverter loading 12 um of gate) is still turning on;
  the ring's next edge passes B's gate just after SEL's fall, while B's NMOS is still turning on. The injected
  edge's 230 ps loss must be made up by the ring's own cycles, so the loop's lock code at ss, N = 8 lies near
  A = 314, not at the line's 251; a start 38 codes above the line's lock code is still on the slow side, where
  the windows open late and the accumulator settles on SEL's edge instead of REF's.
- Fix, in part: the window made by one complex gate on the taps themselves (sel_gen on P135 and P180, commit
  9691ea2), two gates from FB's rise to SEL: at ss, N = 8 SEL rises 209 to 243 ps before REFB's edge and the
  loop holds injection lock (locked = 1, loop at ss, N = 8). Still open: the edges next to SEL's changes stay slow
  (REFB to P0 409 ps; the cycle after the injected edge 1335 ps), so spe is 39.4 ps and the replaced cycle 124 ps
  there. That is the select's own speed, which belongs to stage 1's input (mux_front, merged into the cell by the
  cell's redesign): SEL and its complement both driven hard, so neither branch waits on a minimum inverter. The
  start point from the model must carry the injected edge's own delay, not the line's free-running code.

## line_codes: periods read on a 20 ps grid cannot resolve a code step
- Seen: the free ring of line_codes at band 16, tt, constant codes, read with `tran 20p 30n 0 20p`: cycle periods
  swing by 6.9 ps peak to peak, and the mean lies 3.5 ps above a run with a 2 ps maximum step (scratch runs of the
  line_codes deck at A = 0 and A = 1, 17 cycles from 6 ns, 2026-12-22). Leaving out the maximum step changes
  nothing (ngspice still caps the step at 20 ps); `reltol=1e-4` brings the swing to 0.75 ps.
- Cause: the step sits at its limit all along, so the error control never acts at the edges (review R13).
- Fix, built: line_codes reads periods under error control (reltol 1e-4, the 8-cycle mean within 0.1 ps of a
  0.5 ps-step run) and code steps as edge delays at a fixed 3 ps step (below); a 2 ps maximum step had given a
  swing of 0.011 ps and an A = 0 to 1 step of 0.068 ps at band 16, tt.

## line_codes: error control alone leaves runs one code apart not comparable
- Seen: at trtol 2, reltol 1e-4, edge delays of runs one code apart scattered by up to 0.32 ps cycle to cycle over
  bands 0 to 9 at tt; stage 1's F1 step read -0.014 ps at band 0, which would have counted as non-monotonic
  (line_codes tt, branch meas, 2026-12-22).
- Cause: the time steps the error control picks fall differently in each run and do not lock to the ring.
- Fix: step runs at a fixed 3 ps step (edge delays repeat to 0.015 ps; 2 ps gives 0.005, 4 ps 0.03).

## Model: line periods read on 20 ps steps run about 1.4% long
- Seen: tt, band 13, A = 275: the free ring read 1263.9 ps with `tran 20p` and 1246.8 ps with 3 ps steps
  (scratch runs of the model bench's decks, 2026-12-22); line_taps saw 2 to 6 ps too long, varying by about
  +-1 ps from code to code.
- Cause: the step sits at its 20 ps limit and the integration error lengthens every edge.
- Fix: the model's fit is shifted to a run at the lock point with a 5 ps or T/200 step; line_taps and duty measure
  with trtol=1 reltol=1e-4. benches/presets.py still reads the line's periods on the 20 ps grid.

## Model: the noise sum check passed anything
- Cause: `np.allclose`'s default atol of 1e-8 lies far above noise densities in A^2/Hz. Fix: atol = 0; ngspice
  lists no per-device noise for the kit's resistors (up to about 7% of the total), so the remainder is counted
  with the bias, at most 20% of the total.

## Model: the bandwidth run at sf read the wrong band
- Cause: the logic locked in band 25 while the fit chose band 26, and the bench read the fit's band. Fix: it reads
  the band the run locked in.

## Logic: SEL_EN cut a select window
- Cause: SEL_EN fell on REF's rising edge, while a window can be open between INA's and INB's edges; the line
  model's assertion caught SEL moving while they differed (logic bench). Fix: SEL_EN falls only on REF's falling
  edge.

## Logic: the trim restarted on the cycle its done pulse arrived
- Cause: `seq` checked only that the trim was not busy; the lock flag's window saw a half-finished trim (duty
  50.67% in the case nominal_n8). Fix: no start on `trim_done`.

## Logic: wrong reload code on a downward band step
- Cause: the code used (1 + b) units instead of (C0 + b - 1). Fix: the equal-period formula in `band_search`.

## Logic: modulus flip-flops with an asynchronous load of a variable
- Cause: `seq` loaded the modulus from its strap inside the asynchronous reset; synthesis made latches of it.
  Fix: synchronous load in reset.

## Logic bench: Icarus 13's `$isunknown` is wrong on a concatenation
- Cause: it returns 1 for known bits. Fix: the models test `(^x) === 1'bx` instead.

## line_taps and duty: ring stuck at start under mismatch
- Cause: sel_gen's enable latch settled high at the DC point while P0 was low, and with the divider's Q high SEL
  held the free ring still. Fix: the benches hold the divider in reset for 2.5 ns. The loop is not affected: its
  reset holds DIV_RSTB low.

## line_taps: a 2.6 ps code step left a band with no code near 1250 ps
- Seen: tt, sample 2, band 18, A = 254 to 255 (line_taps run of 2026-12-22). Cause: mismatch on the edge mirrors.
  Fix: the search tries the other band of the pair.

## line_taps: the code search on the 20 ps step ended off the period
- Seen: tt, sample 2: the search kept band 19, A = 221, whose measuring run read 1251.37 ps, and the run failed
  (signoff sim line_taps at tt, 2026-12-22). On the 20 ps step neighbouring codes read 1252.06 ps (A = 254),
  1257.73 ps (253) and 1266.96 ps (250); under the accurate options the same band steps by 0.3 to 0.5 ps a code.
- Cause: on the 20 ps step the period's error moves by several ps from code to code, so a secant search on it
  wanders, and the offset to the accurate run is not one number.
- Fix: every code trial runs under the accurate options, 3 cycles after the 3 ns start (the ring's period holds
  within 0.05 ps from 4 ns on), and a band whose best trial misses by 0.45 ps is left before its measuring run.
  Samples 1 and 2 at tt then pass the period check (6.217 and 12.808 ps, runs of 2026-12-22).

## duty_cmp settles in 173 ns, the trim waits 100 ns a step
- Seen: duty_cmp_tb at tt gave settle_ns = 173 for a 2% duty step (scratch run, 2026-12-22); R18 asks for 60 ns
  and duty_trim waits 10 REF cycles. Every duty run so far ends at d = -16, the end of the range, also where
  the trimmed duty overshoots 50% (50.13% at tt, N = 8, sample 1).
- Cause: the ladder's slow pole (about 50 ns with both stages) needs three time constants for 0.1% of a 2% step,
  so each step decides on an average still moving from the step before.
- Fix: a ladder whose second stage has six times the first one's resistance and about a sixth of its
  capacitance (100 kohm / 65 fF, then 600 kohm / 2.6 fF with the gate), so its two poles stay close. duty_cmp_tb
  (2026-12-23) settles in 43, 53 and 33 ns at tt, ss and ff at 600 and 800 MHz, offset at most 0.16%. duty_trim
  waits 8 REF cycles a step, which leaves the comparator its 60 ns.

## duty_cmp: the averages are not the duty the rows measure
- Seen: a duty run at tt, N = 8, sample 2 (branch dutyfast, first resistor 30 kohm) trimmed to 49.47% with the
  comparator calling d = 4 high. duty_path_tb (tap_buf, dqs_buf and duty_cmp as in mdll_core, no mismatch,
  2026-12-23) put the sampled VA - VB 0.91% of duty above the crossing duty at tt with that ladder, and 0.42%
  below it with the first ladder (400 kohm; a scratch copy of the deck gave 0.80% below at sf).
- Cause: the comparator averages waveforms while the rows measure VDD/2 crossings. DQS's edges into 0.5 pF and
  OUTB's fast ones are not shaped alike, and the ladder's input current loads OUTB's last inverter (N 1.02, P 0.8
  um, sized for a few fF), whose weak pull-up moves OUTB's edges and levels. duty_cmp_tb drives both inputs with
  exact complements and cannot see either.
- Fix: partial. The first resistor is 100 kohm, where the two effects partly cancel: duty_path_tb gives -0.12,
  -0.06, +0.02, -0.46 and -0.12% at tt, ss, ff, sf and fs, so sf stays outside the 0.3% offset. Open: OUTB's
  last stage sized for the ladder's current, with V2 resized to keep t_V2 = t1 + t_V3 (V3 at 2 / 6 um alone
  moved OUTB's duty by 6%, scratch run), or the averages' error carried in the offset budget.

## duty: the trim moves the period
- Seen: d = -16 moved the period by 13 to 15 ps at tt (duty runs of 2026-12-22). Cause: the eight edges' LSBs are
  not equal (stage 1's are a fraction of the others', R12), so the trim's opposite moves do not cancel. At N = 6
  the search drove d to -16 from an untrimmed 49.18% and ended at 50.12%, which points at duty_cmp's settling or
  offset (R18). Fix: the cell with equal LSBs (open: the candidate was not adopted, delay-cell note).

## Loop: run cut at 1.6 us
- Cause: the transient ended at 1.6 us and cut a late lock short (tt, N = 8 locked at 872 ns and printed
  locked = 0). Fix: the run's end leaves room for the step's 100 cycles after the lock flag's rise.

## Candidate cell: speed at ss bought by starving less
- Seen: wider selects, a smaller output inverter and more fine current shortened band 31 at ss (1364 to 1212 ps)
  and took band 0 at ff from 1610 to about 1050 ps (ring runs, 'Attempts at the ss speed of the line').
- Cause: they cut the starved share (charge shared from the select nodes into v1, less gate on v1), not the
  non-starved floor of about 155 ps an edge.
- Fix: none found in that cell; judge a cell by band 0 at ff over band 31 code 63 at ss (at least 1.33), not by
  ss alone. The landed line stays.

## Candidate cell: loop phase error after merging the multiplexer
- Seen: with the multiplexer in the cell the loop at tt locked with 25.3 / 54.2 ps of static phase error (N = 8 /
  6), against 2.1 / 0.4 ps with the landed line (loop tt on branch cell).
- Cause, not confirmed in waveforms: the deselected branch's input device has a floating source, so INB's load
  depends on SEL. Fix to try: a dummy load on the off branch, or the detector on inverters of its own.

## Tools: `signoff sim` empties its default run folder at start
- Seen: a second corner started into the same default folder wiped the first run's finished results. Fix: every
  run while designing gets its own `--out`.

## Loop: KLU's time step collapsed at ss
- Seen: the warm-started loop at ss, N = 8 stopped at 49.9 ns with 'Timestep too small' at bpdref#branch, while
  the ring stood still in the first select window waiting for REF's edge (signoff sim loop, ss, 2026-12-22). The
  same deck to 52 ns with the default solver ran through. At tt, N = 8 KLU had saved 7.5% of the run's CPU
  (1545 s against 1670 s) with spe_ps 8.68 against 8.49 and dj_pp_ps 19.1 against 20.2.
- Cause: not found. The steps shrank from 20 ps to under 0.1 ps over half a nanosecond in which no node moved.
- Fix: the loop bench keeps ngspice's default solver.

## Loop: the warm start's window holds the model's code error
- Seen: started from the model's codes, the lock flag's window at tt, N = 6 read spe_ps 13.5 and dj_pp_ps 24.5,
  against 2.8 and 13.1 when the loop acquired its own code first (loop tt, 2026-12-22, both). The ring's own cycles
  ran 1668.5 ps, about 1.8 ps long, and the accumulator climbed 1/16 LSB a cycle from A = 228.9 to 230.8 through
  the whole window, turning only after it.
- Cause: the model's lock code lies about 2 LSB below the transistor loop's at tt, N = 6 (1.8 LSB at N = 8,
  A = 267.9 to 269.8), and the locked gear moves 1/16 LSB a decision, so the 32 cycles are a ramp, not a dither.
- The step is read on the same ramp: at sf, N = 8 the accumulator rose from 267.9 to 269.8 in the window, then in
  the 1 LSB gear to 272.8 after 32 same-sign decisions, and dithered about 271 from 500 ns on; the 50 ps step at
  374.5 ns was lost in that pull-in and settle_ns read 5.4 ns against the model's 445 (loop sf, 2026-12-22). At
  ss, N = 8 the window ramped from 259.0 to 260.9 and settle_ns read 175 ns against 465.
- Fix: the warm start now acquires as any start does. The accumulator is loaded in the 1 LSB gear, takes the
  locked gear at its first sign alternation, and the lock flag counts its 32 REF cycles from there (the logic's own
  path; the logic bench's case warm_start holds it). At tt, N = 8 the loop stepped from the model's A = 236.0 down
  to 229.0 in 7 decisions, and settle_mismatch_pct went from 122.6 to 6.54 (loop tt on branch warmgear,
  2026-12-23). The window may still hold up to about 2 LSB of the locked gear's ramp after the 1 LSB gear's
  overshoot, as after a search.

## Line: 800 MHz lost at ss once junction areas were added
- Seen: with junction areas on every device of dcell, bias_beta and mux_front, band 31 at ss ran at 1250.4 ps at
  A = 504 (line_codes ss, 2026-12-22): cover -0.31%, and the bench stopped before the lock points.
- Cause: the drain junctions on v1 and on the stage outputs raise the non-starved floor from 106 to 133 ps an
  edge (same run).
- Fix: nfet_01v8_lvt for the input switch XSN and the Schmitt's N stack, and for mux_front's pass gates. Band 31
  at ss then reaches 1182.1 ps and the cover is 38.4% (line_codes ss, 'Attempts at the ss speed of the line', attempt 22).

## dcell: an lvt output pull-down skews the edges at ff
- Seen: with the parallel inverter's XMIN as lvt as well, stage t_R - t_F at ff rose to 47.7 ps at the N = 8
  lock point and 81.8 ps at N = 6, and the tap phases to 158.2 ps (line_codes ff, 2026-12-22), against 19.2,
  33.4 and 75.2 ps with regular devices.
- Cause, read from ring runs and not probed: an lvt N lowers the output stage's threshold against its regular P,
  so v1's falling (starved) ramp has further to go and the rising output edge comes later; cold and fast, the
  shift is largest.
- Fix: XMIN stays regular; XSN and the stack alone gave 17.3 / 10.8 ps in the ring at ff, band 6 (attempt 21).

## The pending list held rows on stretch rows (CI of eddfdc7)
- The CI of eddfdc7 ended SIGNOFF FAIL: the sign-off judges a stretch row as a printed note, so the pending rows
  under mdll:spec:jitter_stretch, duty_untrimmed and ripple_stretch had nothing failing under them. The same CI's
  ff, N = 6 loop run locked, so the row under mdll:spec:lock had nothing failing under it either, where the CI of
  00f854c had stopped that run on a convergence failure.
- Cause: a pending row must cover a failing item. A stretch row never fails, and the ff, N = 6 run was killed
  for memory in one CI and not in the other (next entries).
- Fix: the stretch rows stay on the list under the project's own keys. The loop deck saves only what it reads;
  the row under the lock stays while fs, N = 8 does not lock within the run.

## Line: the band span misses the temperature crossings
- Seen: on the drawn line, no band holds 800 MHz at tt, -40 C, 1.71 V, and none holds 600 or 800 MHz at ss,
  -40 C, 1.71 V (make crossings on ddcbea8, 2026-12-25): the fastest setting runs at 1383.1 and 1774.7 ps. Fast
  transistors hot keep both N inside a band (slowest setting 1927.7 ps at 105 C, 1.71 V and 1847.0 ps at 1.89 V).
  The crossings had been run once before, with the model bench on the schematic line (2026-12-23); its figures
  do not hold for the drawn line and are withdrawn.
- Cause: the bias's unit current falls 15 to 16% from 27 C to -40 C at every process corner (4.905 to 4.10 uA
  at tt, 1.71 V), and the cold, low supply slows the non-starved delay: at tt, -40 C, 1.71 V a unit current 38%
  higher moves the fastest setting by only 69 ps, so about 1.2 ns of it does not depend on the bias. More
  current in the cold also raises the edge diode's node vnr, under which the fine legs' NMOS switches choke
  (review R14), so the top band's fine range shrinks.
- Fix tried: an n+ diffusion resistor in the beta multiplier, a band span of 1.3 units a binary step, and both
  ('Attempts at the band cover of the cold crossings'). Both together reached 600 MHz at ss, -40 C, but took the
  fine range at tt, -40 C, 1.71 V from 198.1 to 132.3 ps against the row's 187.5; the change was reviewed and not
  adopted. The crossings stay listed until the leg switches get headroom in the cold and the line's fixed delay
  comes down (the line's code plan). The passive crossings (ff with high resistors and capacitors, ss with low
  ones) were run only on the schematic line.

## Loop: the ff, N = 6 run was killed for memory, not for convergence
- Seen: in the CI of 00f854c the loop at ff, N = 6 ended with 'ngspice failed on loop (exit -9)'. Its log ended
  with the lock flag's stop, 'doAnalyses: Too many iterations without convergence' and 'tran simulation
  interrupted'. In the CI of eddfdc7 the same run locked.
- Cause: exit -9 is a kill. The kernel's log holds an out-of-memory kill of that ngspice at the log's time, with
  3.7 GB resident, while the CI's loop runs went side by side on a machine of 23 GB without swap. The deck kept
  every node of mdll_core. The convergence line is not the cause: ngspice prints its last stored message at a
  'stop when' halt whenever the operating point needed gmin stepping, and the ff, N = 8 and sf, N = 8 runs of the
  same CI printed it too and finished.
- Fix: the deck saves only the vectors the bench reads (its wrdata list and the 48 code bits). The saved list is
  output only and changes neither a figure nor the time step. A loop run now peaks at 0.80 to 0.84 GB, and the
  ff, N = 6 run locked with every figure (loop ff --at nmul=6 on branch warmgear, 2026-12-23).

## Logic: the first decision took the free-running ring's phase
- Seen: in the logic bench, a warm start at A = 252 with the line's target at A = 256 to 272 took its first
  decision down and its second up. The accumulator left the 1 LSB gear after two decisions, and the lock flag rose
  at A = 254 with the target at 264 or 272 (case warm_start with edge_code varied, 2026-12-23).
- Cause: the first decision, two REF cycles after the divider's release, took the first select window's vote. In
  that window the ring's edge is its own, at whatever phase it reached while running free (1.1 ns before REF in
  that run), so the vote says nothing of the period. A start after the search has the same first window.
- Fix: the first decision is taken three REF cycles after the release (DEC_DELAY = 3), on the second window's
  vote, which follows an injected edge. The same cases then alternated after 6 to 23 decisions, at the target.
  Every lock comes one REF cycle later.

## Loop: at ss, N = 8 the loop locks 65 LSB above the model's code
- Seen: from the model's start (band 27, A = 244.8) the ss, N = 8 loop stepped 1 LSB up in every one of 67 cycles,
  alternated at A = 311.8 at 730 ns and raised the lock flag at 1060 ns (loop ss on branch warmgear,
  2026-12-23). The earlier limit of 0.6 us for the flag's rise ended the run unlocked at A = 297.
- Cause: the cycle that follows the injected edge runs about 1350 ps against 1240 to 1253 ps for the others
  (sel_window_margin: mux_front's late select). The model does not hold that cycle, so its code lies far from the
  transistor loop's. The old warm start hid it: its 32 cycles of 1/16 LSB steps ramped 2 LSB and raised the flag.
- Fix: the bench waits up to 1.5 us for the flag's rise (LOCK_MAX_US), 44 REF cycles beyond the slowest lock
  measured. The ss run then took 25.6 CPU-minutes. The longest run, ff at N = 8, took 33.8, so the loop's
  time-out goes from 60 to 70 minutes.

## Loop: at fs, N = 8 the loop does not lock within 1.5 us of the warm start
- Seen: from the model's start (band 29, A = 245.8) the accumulator rose 1 LSB in every REF cycle to A = 388.8
  at 1.5 us without one alternation, and the run ended unlocked. The ring's cycles moved only from 1254 to
  1249 ps over those 143 LSB (loop fs on branch warmgear, 2026-12-23). The CI of 00f854c had printed spe 43.7 ps
  at fs, N = 8, read on the old warm start's ramp of 1/16 LSB steps.
- Cause: the start lies about 155 LSB below the loop's own code, 112 LSB of it from the model's fit and 43 LSB
  from the injection. We read the loop run at fs, N = 8 of the CI of 9c7d400 cycle by cycle and ran the model
  bench's period deck (line alone, 6.25 ps steps) at other bands and codes (scratch runs at fs, 2026-12-23).
  - Fit: the model calibrates its fit once, at its first lock point (band 31, A = 220, measured 1233.15 ps, a shift
    of -16.8 ps), and then picks band 29 at A = 245.3 for 1250 ps. The line alone runs 1254.05 ps there and reaches
    1250 ps only at A = 357. The fitted curve is almost straight and spans 59 ps across band 29, where the line
    spans 31 ps and is strongly concave (band 30 moves 14.4 ps from A = 0 to 100 and 15.1 ps from 100 to 504).
  - Injection: in lock the cycle after the injected edge runs 9.5 ps longer than the ring's plain cycles, and the
    cycle that holds REF's falling edge 4.5 ps longer (read from the edge times, not probed). The other five
    differ by less than 1 ps. The 14.0 ps sum held from A = 246 to 383, so the plain cycles must run
    (10000 - 14.0) / 8 = 1248.25 ps. In the loop they run 0.3 to 0.5 ps faster than the line alone, so the line's
    own period at the lock is about 1248.65 ps.
  - Lock code: we take the detector's zero where the replaced cycle equals a plain one (INA and INB matched). That
    gives band 29, A = 399 from the line's periods. The replaced cycle's shortfall against the plain cycles
    fell from 41.8 ps at A = 246 to 6.6 ps at A = 377 (0.26 ps/LSB), which extrapolates to zero at A = 403. Band 29
    ends at A = 504 only 3 ps faster than that, so the code sits near the band's fast end, where one LSB moves the
    period by 0.031 ps. Band 30 holds the same period at A = 120, with 15.8 ps of range above it and 13.7 ps below.
  - Time: at 1 LSB a REF cycle the run would need about 155 decisions to its first alternation (near 1.6 us) and
    the flag would rise near 1.9 us, against the run's 1.5 us. From a start within 10 LSB of the loop's own code the
    flag rises about 50 REF cycles after the release, near 0.5 us.
- Fix: the model bench finds the loop's code on the line before the model runs (the model note, 'Lock code on
  the line'). It picks the band by period range with the slow ends of the two best bands run alone, reads
  INB - INA on mdll_core injected at fixed codes (5 ps steps), aims the line alone at its period less that phase
  over N, and corrects the code by a Newton and a secant step on the line alone, a step on the line's gain over
  A +- 16, and the injected deck again at that code. The fit's fine current now bends over the code, and the
  model takes the line's gain at the code and starts warm there, as the loop does.
- Measured (`signoff sim signoff/mdll.toml loop --corner fs --at nmul=8 --out /tmp/fsfit/l_fs8` on branch fsfit,
  2026-12-23, 41 minutes of one core with the model's part): band 30, whose slow end ran 1264.3 ps against
  band 31's 1252.6, 2.6 ps from the target, the injected deck at the fit's A = 19 read INB - INA 97.4 ps, an excess of 14.8 ps over eight line-alone
  periods, and at A = 120 it read 4.5 ps, which put the code at A = 127.1. The model started the loop at A = 128.
  The loop stepped down to A = 117 in 11 decisions, alternated, and raised the lock flag at 500 ns (locked = 1,
  spe_ps 6.11, dj_pp_ps 15.55, a_mean 117.0, no drop of the flag). The code lay 10 LSB above the loop's, about
  6 ps of INB - INA at the line's 0.08 ps an LSB there. At tt, N = 8 the same steps put the code at A = 230.1 and
  the loop locked at 229.4 (the model started it at 231).
- Still open: the 50 ps step moves A by about 80 LSB at fs, N = 8 (the model 81.5), about 110 REF cycles in the
  1 LSB gear before the 32-cycle hold. The record's 100 REF cycles after the flag end with A still falling
  (51.9 at 1.5 us), so the run gives no settling figure.

## Taps: delta shifted at the taps made the tap phases worse
- Seen: shifts of delta / 4, delta / 2 and 3 delta / 4 (15 ps a stage at tt) on the taps of stages 2, 3 and 4,
  as R21 plans, took the tap phases at N = 6 from 27.0 to 68.9 ps at tt and from 64.2 to 110.6 ps at sf
  (benches/blocks/tap_phases.py; attempts at the tap phases, attempt 1).
- Cause: with KF = 3 stage 1 is not a plain stage plus delta. KF takes two thirds of its starved part away, which
  more than cancels delta in the low bands (stage 1 - plain +4.6 ps at tt, band 2, -32.0 ps at ff, band 1) and not
  in the high ones (+91.7 ps at ss, band 27). The remainder follows the band, and no fixed shift follows it.
- Fix: none adopted. With stage 1 at KF = 1 its offset is a gate delay and the shifts cancel it (mean error within
  4.2 ps at every corner), but the line then misses 800 MHz at fs (band 31 at 1311 ps at A = 504).

## line_codes: stage 1's code steps read below the runs' resolution
- Seen: 63 non-monotonic steps at ss and 751 at fs (line_codes on branch jarea, 2026-12-22), each from one
  measured code-0 step of stage 1 between -0.0015 and -0.01 ps, spread by the bench's scaling over the band.
- Cause: stage 1's band current is KF = 3 times the others', so its steps are a tenth of theirs or less, about
  0.003 ps at ss in the upper bands. Single runs one code apart repeat to about 0.015 ps (Attempts at the row
  monotonic, items 1 and 2).
- Fix: the step runs of a band are copies of the line in one deck, on one time grid; a step no larger than its
  spread over the cycles counts against the row rather than for it.

## dcell: stage 1's rising edge has no fine control at fs
- Seen: at fs, band 24, stage 1's rising edge moved the period by 0.001 ps from code 0 to 63, where stage 3's
  moved it by 3.2 ps (scratch decks of copies of the line, Attempts at the row monotonic, item 4); its code-0
  step is within the runs' 0.01 ps of zero from about band 20 up.
- Cause, read from these runs and not probed: with KF = 3 the edge current of stage 1 is three times a plain
  stage's, and at fs (fast NMOS) its rising edge is no longer starved, so the fine current does not move it.
- Fix: none yet. The row monotonic cannot be shown at fs while an eighth of A moves nothing; stage 1's band
  share on the rising edge, or its mux_front, needs to change (R12, R21).

## Loop: the period swings by 306 ps under 20 mV of supply ripple
- Seen: with 20 mV at 1 MHz on VDD the loop at tt, N = 8 locked and held lock, but the cycle period at P0 swung
  by 305.8 ps p-p over two ripple periods, and by 46.5 ps p-p without the replaced cycles, against the stretch
  row's 10 ps (make ripple, 2026-12-23).
- Cause, measured on that run's waveforms (P0, REF, REFB, SEL and the accumulator, read by a scratch script):
  the replaced cycle takes up the phase that the seven free cycles before it gathered. In each of the 199 REF
  cycles of the window the replaced cycle and the seven before it add up to 10000 ps within 1.4 ps, and the
  replaced cycle's deviation is minus the sum of the seven others' deviations, less 18.5 ps, to 0.4 ps rms.
- The free cycles follow the supply at -0.98 ps/mV (-0.97 and -0.98 in the two ripple periods), so seven of
  them gather 7 x 0.98 x 40 = 273 ps p-p. The replaced cycles ran from 1073 ps with VDD 20 mV low to
  1379 ps with VDD 20 mV high, 289 and 281 ps p-p in the two ripple periods and 306 ps over both, as A's mean
  moved between them. The free cycles ran from 1230.5 to 1277.0 ps.
- The loop does not follow the ripple. The detector's sign follows the supply's: A rises while VDD is below
  1.8 V and falls while it is above, 32 decisions of 1/16 LSB after each change of sign and then 1 LSB a REF
  cycle. It swings about 20 LSB p-p (217.8 to 238.0 in the second ripple period) and turns at the supply's zero
  crossings, 90 degrees behind it. At 0.35 ps an LSB (fitted on the free cycles together with the supply) that
  moves a free cycle by about 7 ps p-p, in quadrature with the supply's 39 ps p-p.
- The injection held. SEL was open at REFB's edge in all 200 REF cycles, opening 159 to 499 ps before it (least
  with VDD 20 mV low, where the free cycles are slowest) and closing 470 to 502 ps after it. The opening margin
  shrinks by 7.6 ps a mV of supply drop, so it would run out near 40 mV of amplitude (extrapolated, not run).
- Fix: none built. The loop cannot take the swing out, and the line's supply sensitivity has to fall about 24
  times; the delay-cell design note, 'Supply ripple', splits it by block and lists the options. The stretch row
  stays on the pending list.

## Loop: a free cycle marked as replaced at the window's end
- Seen: in the ripple run's waveforms the window's last REF edge came about 45 ps before the window's end and its
  injected P0 edge about 360 ps after it, and the bench had marked the cycle ending at 2739.23 ns as replaced,
  where the injected edge was at 2740.33 ns (branch ripan, 2026-12-23).
- Cause: the loop and ripple benches marked as replaced the cycle ending nearest each REF edge of the window; for
  the last REF edge that is the free cycle before it. One of the 32 cycles was misplaced, which pulls spe_ps
  towards zero by about a 32nd.
- Fix: a replaced cycle ends at the first P0 edge after a REF edge and less than a period after it; a REF edge
  whose injected edge falls past the window marks none (tests of the loop bench).

## Loop: faster time-step options move the window's figures
- Seen: pairs on the CI's loop deck at tt, N = 8 (commit 270d421), its first 300 ns, one thread, each against the
  CI's own options (trtol 1, 20 ps maximum step), 2026-12-23. Figures over 140 to 300 ns, read as the bench reads
  its window.

| options | time points (rejected) | CPU s | spe_ps | dj_pp_ps | against the CI's options |
|---|---|---|---|---|---|
| CI's | 41878 (8876) | 398 | 9.03 | 13.99 | identical to the CI's run |
| `set xtrtol=7` | 24561 (709) | 257 | 13.91 | 20.89 | same decisions, P0's edges 4.5 ps late on average |
| `set xtrtol=2` | 32099 (4819) | 364 | 9.99 | 16.48 | decisions differ from REF cycle 13 on |
| 5 ps maximum step | 67690 (103) | 742 | 10.69 | 15.47 | decisions differ from REF cycle 13 on |
| `option bypass=1` | | | | | the step stalled at 0.42 ns, stopped after 14 minutes |

- Cause: in lock the detector decides on edges a fraction of a picosecond apart, so any change of the time
  points changes the dither sequence within a few REF cycles. The window's figures then moved by 1.0 to 2.5 ps,
  by up to 1.7 ps for the finer run. xtrtol=7 keeps the decisions but adds its integration error to every edge.
- Fix: none adopted; the loop keeps the CI's options. A change of options cannot meet the 0.2 ps agreement with
  the CI's figures, and one run's spe_ps and dj_pp_ps carry about that much numerical scatter.

## Line: the period overshoots a code change and settles over about 25 ns
- Seen: the line_taps core at tt, sample 1, band 11, stepped from A = 246 to 239 inside one run at 8 ns. The
  period, 1254.04 ps before, rose to 1257.30 ps within 8 ns and came back to 1256.62 ps by 39 ns, where A = 239
  started from its operating point runs at 1256.57 ps. A step from 239 to 300 read 1237.5 ps 8 ns after it
  against 1235.2 ps (scratch decks of the line_taps core, 2026-12-23).
- Cause, measured on the first run: VBPF, the fine legs' common gate, rose by 0.6 mV in the 6 ns after the step
  and fell back with a time constant near 10 ns, and the period followed it at about 1.2 ps a mV. The step of
  2.5 ps overshot by about 30%. Where the charge comes from was not probed (likely the switched legs' drain
  nodes, through the legs' gate-drain capacitance).
- Fix: none in the line. line_taps runs every code trial from its operating point. The loop moves A every REF
  cycle, so each of its steps arrives with this overshoot over two to three cycles, which the model does not hold.

## line_taps: the band search walked one band a trial at ss
- Seen: ss, sample 1 read bands 15, 19, 21, 22, 23, 24, 25 and 26, all eight of its band trials, before the pair
  was bracketed (signoff sim line_taps at ss, 2026-12-23). At fs, sample 1, the code search walked band 27 in
  steps of 17 to 35 codes where the band moves 0.03 to 0.12 ps a code.
- Cause: a step from one side took 2% of the period a band, where the upper bands at ss step by 0.6% (band 21 to
  26 from 1287 to 1248 ps). The code search's least slope of 0.15 ps a code sat above fs's fine step.
- Fix: in the runs with a measuring run, a band step from one side takes the slope of the last two bands read on
  that side, and the code search's least slope is 0.02 ps a code (a code trial under the accurate options reads within about 0.02 ps). The
  duty runs' search is unchanged.

## Line: at fs, sample 2 the fastest code runs at 1285.5 ps
- Seen: line_taps at fs, sample 2 searched up to band 31 and A = 504, whose measuring run read 1285.52 ps against
  1250 ps; band 31 read 1304.3 ps at A = 252 (20 ps step), and the run failed (signoff sim line_taps at fs,
  2026-12-23). Sample 1 reached 1250 ps in band 27.
- Cause, read from the run and not probed: with this sample's mismatch at fs, band 31 at A = 504, the line's
  fastest setting, runs 2.8% slower than the target.
- Fix: none. The row tap90_error cannot be measured at fs until the line reaches 1250 ps in every sample (a
  faster cell, as listed for the line's repair on the pending list).

## Model bench: the injected deck failed at its first time point at tt, N = 6
- Seen: the loop bench at tt, N = 6 stopped in the model's part: the injected deck of mdll_core (band 2, A = 251,
  codes held, no logic) ended 'Timestep too small; initial timepoint' after dynamic gmin stepping at the
  operating point (signoff sim loop at tt, N = 6 on commit 8d45a28, 2026-12-23). The same deck ran at fs and at
  tt, N = 8. The same deck with the method set to gear, with tstep 20 ps or with gmin 1e-13 failed the same way.
- Cause: not found. The operating point with the stage outputs held low leaves a node the first step cannot
  settle; we did not name the node.
- Fix: 1 Tohm from every node to ground in that deck (option rshunt), which ran it through (scratch copy,
  2026-12-23). It draws 2 pA at most against the microamperes of any branch.

## Model bench: the bandwidth sweep ended above the loop's bandwidth at fs, N = 8
- Seen: in the CI of 02c8293 the model bench at fs, N = 8 stopped with 'suppressed by less than 3 dB already at
  0.025 MHz' (-2.09 dB), so jitter, lock time and bandwidth gave no value there. The logic's search keeps band 29
  near A = 353, near the band's fast end, where one LSB moves the period about 0.03 ps.
- Fix: where the first point is not suppressed by 3 dB the sweep goes down by octaves to 6.25 kHz. signoff sim
  model at fs, N = 8 then read -26.40 dB at 12.5 kHz and bw_mhz = 0.024, rj_ps 7.115, lock_us 4.805
  (2026-12-23). The loop's gain there stays low (model_fit_fs, band choice).

## Loop bench: the model's start did not compile after INJ was wired
- Seen: the first loop run with the injection flag (signoff sim loop at tt, N = 8, 2026-12-23) stopped in the
  model's start point: iverilog could not bind `inj` in model_tb.
- Cause: `inj` was declared with the block nets, below mdll_ctrl's instance that uses it.
- Fix: `inj` declared with the logic's nets above the instance. model_tb then compiled with the run's fit header.

## Model bench: the model shifted in one band and locked in another
- Seen: with the injection excess in the model and its gain from the fit alone, the first cut shifted the fit at
  the fit's own lock point (band 13 at tt, N = 8; band 29 at ss, N = 8), while the model's count search kept
  band 12 at tt and band 27 at ss (`model` at tt and ss, N = 8, commit 99c5df2, 2026-12-23). In band 12 the
  fit ran 3.4 ps fast against the line alone (its code for 1250 ps at A = 285.9, the line's at 296.2), which
  would put the model's lock code about 10 LSB from the transistors' in that band.
- Cause: the shift holds only near the code where it was measured. Across bands the fit is off by a few ps
  (grid error up to 15.9 ps at tt).
- Fix: the fit is shifted in the band the model's search keeps, at the fit's code there, and the excess is
  measured at the same code ('Gain and calibration' in the model note).

## Model bench: the search went back and forth between two bands at tt, N = 8
- Seen: shifted in band 13 the model's search kept band 12, and shifted in band 12 it kept band 13 (`model` at
  tt, N = 8 on this branch, 2026-12-23).
- Cause: the count resolves one ring cycle in 256 (0.4%, 5 ps), and bands 12 and 13 put the target about equally
  near mid code (line codes 296 and 229). A shift a few ps off in the other band moves the choice.
- Fix: the search runs again after each shift, three times at most, and where it goes back to a band already
  shifted in, the band whose code lies nearest mid code is kept (band 13 at tt, N = 8), with a note. The model's
  lock run with search and trim (lock_us) still keeps band 12 there.

## Model: the fit shifted at its own first code missed the line's lock by 46 LSB at fs, N = 6
- Seen: shifted at the fit's code for 1666.7 ps in band 9 (A = 145), the model started from the line's code
  (A = 186) and locked at A = 232, where the line alone would need about 189 (`model` at fs, N = 6, commit
  e07f7f4, 2026-12-23).
- Cause: at fs the fit's gain in band 9 is about half the line's (0.18 against 0.34 ps an LSB), so 41 LSB from
  its shift the fit runs several ps off.
- Fix: the fit is shifted once more at the line's own code for the target (`line_code`), where the excess is
  read too. The model then locked at A = 192 (commit 625cc35).

## Model: a single excess figure left ss, N = 8 1.6 ps from the transistors
- Seen: with the excess read at band 30, A = 179 (99.8 ps), the model started where the transistor loop started
  (A = 222) locked at 220.2, against the transistors' 226.75 (`loop` at ss, N = 8, commit 83f7b24, 2026-12-23).
- Cause: the excess grows with the code at ss, to 107.7 ps at A = 218 (0.20 ps an LSB), 1.2 ps of period over
  the pull-in.
- Fix: where the model's lock code lies 8 LSB or more from the excess's code, the excess is read there too and
  taken as a straight line in A (INJ_EXCESS_SLOPE). The same model then locked at 224.0, 0.41 ps of period away.
- Still open: in band 27 (the model's own search at ss) the model locks 7 LSB above the code where the injected
  deck reads zero, 1.7 ps of period, from the fit's gain 7% low over the 60 LSB pull-in.

## Model bench: the bandwidth sweep at fs, N = 8 gave no figure on one commit
- Seen: on commits 625cc35 and 7ba4927 the sweep read +2.00, +1.03 and +0.15 dB at 25, 12.5 and 6.25 kHz and
  stopped ('suppressed by less than 3 dB already at 0.00625 MHz'); on e07f7f4 it read 0.020 MHz and on fe2e9d5
  0.040 MHz (`model` at fs, N = 8, 2026-12-23).
- Cause, not probed: the model locks near band 29's fast end, where an LSB moves the period 0.033 ps against
  0.34 ps of random jitter an edge, so the correction's part at the disturbance's frequency is mostly noise, and a
  small change of the model moves the reading by several dB.
- Fix: none here. The row stands on a figure that the run's noise can move across its end.

## Model bench: the bandwidth at ss and sf, N = 8 past its limit
- Seen: the CI of 3051990 read bw_mhz 2.325 at ss, N = 8 and 2.355 at sf, N = 8 against the limit of 2 MHz, where
  the same model at ss, N = 8 on the branch before the lock flag's injection rule had read 0.337 MHz
  (signoff sim model --corner ss --at nmul=8 on commits 8ae5460 and 3051990, 2026-12-23).
- Cause: the two runs differ only in the lock flag's rise, four REF cycles later with the new rule, and so in where
  the sweep's disturbance and the line's random jitter fall against the accumulator. The disturbance is one LSB
  of period, and the accumulator dithers between two codes (323 and 324 at 25 kHz), so the suppression reads -7.76
  dB in one run and -15.43 dB in the other, and the sweep is not monotonic (-3.43 dB at 0.1 MHz, -10.70 at 0.8).
- Fix: none yet. The row is on the pending list; a larger or averaged disturbance is a change of the measurement
  and is to be reviewed on its own.

## dcell layout: the output inverter's columns on local interconnect
- Seen: with XMIN's and XMIP's supply columns and XMIP's OUT column on local interconnect alone, the tile's OUT
  read 2.32 fF in Magic's C-only extraction, against 3.17 fF with the same columns on metal1 (dcell_kf1 alone,
  2026-12-23). The line's extraction reads no wire resistance, so the thin layer looked free.
- Cause: a 5.2 um column of local interconnect (about 72 ohm per um at 0.17 um) puts on the order of 100 ohm in
  series with XMIP's source and drain, a large part of its on-resistance. This is a hand estimate, not simulated.
- Fix: the inverter's columns stay on metal1, and the supply regions of XMIN and XMIP are drawn 0.6 um longer so
  that the supply columns sit farther from OUT (OUT 2.50 fF). Only the Schmitt core's small devices keep their
  x, y and supply links on local interconnect.

## Line layout: the first drawn line missed 800 MHz at tt
- Seen: the first layout that passed DRC and LVS ran the ring at 1376 ps at its fastest code (band 31, A = 504)
  at tt, against 1250 ps; at band 15, all codes 31, 1728 ps against 1153 ps on the schematic (line_ring at tt and a
  scratch deck of the extracted line, 2026-12-23).
- Cause: wiring on the ring's own nodes. The stage outputs carried 14 to 16 fF each (7.5 fF of it inside the
  stage tile, from the output inverter to a pin at the tile's far side) and each v1 3.5 fF. Removing the
  capacitors of the v1 nodes alone gave 1465 ps, of the stage outputs alone 1326 ps, of all 1186 ps: about 19 ps of
  period for each femtofarad on a v1 and 6.4 ps on a stage output.
- Fix: the stage tile was redrawn for its signal nodes (v1 on local interconnect between shared gate lines, 1.9 fF;
  OUT 2.5 fF; IN 0.7 fF) and narrowed from 24 to 16 um, which shortens every hop of the channel; the multiplexer
  tile was redrawn from 26.1 x 4.05 um to 8.96 x 11.5 um (INA and INB 3.4 fF each in the tile, Y 2.2 fF); the
  channel's nets share levels. The stage outputs now carry 8.9 to 9.9 fF, of which 6 to 7 fF is the channel's.

## Line layout: labels failed inside the layout procedures
- Seen: every port label of a tile drawn by a procedure in a Tcl namespace failed with an empty error message.
- Cause: inside namespace dev the bare name label resolved to dev::label itself, and ::label also fails there in
  Magic 8.3.629; magic::label and magic::port do not.
- Fix: the device procedures call magic::label and magic::port.

## Line layout: every via flagged by Magic's full rules
- Seen: drc(full) flagged each via1 and via2 ('Via1 width < 0.26um', 'via2 width < 0.28um').
- Cause: Magic paints a via type at the size of the cut with its least enclosure (0.26 um for via1, 0.28 um for
  via2), not at the cut's own 0.15 or 0.2 um.
- Fix: the via procedures paint the contact area at that size, with the metals' extra enclosure around it.

## Line layout: the multiplexer's well beside stage 1's
- Seen: 'N-well spacing < 1.27um' between the multiplexer tile and stage 1 when they abutted.
- Cause: the two tiles' wells end at their shared edge at different heights, so they neither merge nor keep
  the well-to-well spacing.
- Fix: the stages start 1.3 um right of the multiplexer tile.

## Line layout: the extracted line simulated five times slower than the schematic
- Seen: a 14 ns run of the free ring took 62 s on Magic's extraction and 11 s on the schematic (one run each,
  tt, 2026-12-23).
- Cause: the extraction lists every finger as a device of its own (1307 devices against 266 instances, many with
  m = 32), and ngspice evaluates each.
- Fix: make layout merges parallel fingers into one instance with m and the mean of their junction areas
  (layout/merge_fingers.py), the netlist the sign-off simulates through the cell's extracted key: the same period to
  0.1 ps (1730.0 ps both) in 12 s.

## Line layout: INA and INB unequal in the line
- Seen: with the detector inputs on neighbouring levels of the channel, INB read 0.27 fF more than INA (6.63
  against 6.36 fF), later 0.47 fF after S4's track was lengthened under INA.
- Cause: INB's drop crossed INA's track, and the two tracks had different neighbours.
- Fix: INA drops one level past INB's track, S4's stretch goes right, clear of them, and INA's track is 2 um
  longer than INB's: 6.38 and 6.37 fF.

## line_taps: an ngspice error in one sample's operating point
- Seen: line_taps at tt, sample 1 on the drawn line stopped with 'Error: 3.68013e+220, 2 out of range for ^' in
  duty_cmp's poly resistor xr2b, after 'singular matrix: check node xcore.xduty.vb' in the dynamic gmin stepping
  of an operating point. The search had found its code (band 29, A = 246); true gmin stepping went on, but the
  error voids the run (signoff sim mk/sweeps.toml line_taps --corner tt --samples 2, 2026-12-24). Sample 2 and
  the run without mismatch gave no such message.
- Cause, read from the log and not probed: the free core gave duty_cmp's RC averages no starting value, so the
  operating point's gmin stepping had to find them through 700 kohm of ladder, and under this sample's mismatch
  it took VB far out of range, where the resistor model's power overflows.
- Fix: the free core starts the four averages at VDD/2, as the duty trim run already did. Samples 1 and 2 then ran
  without an error (31.289 and 23.235 ps, the second 0.009 ps from its run without the starting values).

## Duty trim: the period moves with the trim
- Seen: at tt, N = 6 the trim at d = -16 lengthened the ring's period by 13.1 and 13.8 ps at the searched A, by
  20.0 and 13.6 ps at A = 128 and by 5.5 and 3.7 ps at A = 376 (d = -16 and -14), samples 1 and 2 (signoff sim
  mk/sweeps.toml duty --corner tt --at nmul=6 [--at acode=A] --samples 2, the drawn line, 2026-12-24). The codes'
  sum held in every run.
- Cause, not probed: the trim moves four edges by d and two by 2d the other way, which holds the period only if
  one LSB is the same time on every edge and at every code (R12). Stage 1's edges (R1 takes 2d) and the low codes
  that F1, F2, F3 and R4 reach likely step differently from the rest.
- Fix: none yet. In the loop the detector would move A to take the change back (not run); the free-running duty
  bench shows it in full.

## The every-band line sweep cut off by the bench's time-out
- Seen: the first `make sweeps` run of the line bench with carries in every band (signoff sim signoff/mdll.toml
  line_codes --at every_band=1, five corners side by side with two step sessions each, beside the tap and duty
  sweep, 2026-12-24) gave no figure: tt and sf were stopped by the bench's 80-minute time-out, tt in its last sum
  runs and sf after about 110 of its 224 step decks; ss, ff and fs had been stopped by hand for time. Fourteen ngspice runs of 0.8 to 1.3 GB on
  8 cores ran each step deck about four times slower than alone (28 CPU-seconds a three-copy deck).
- Cause: the every-band plan reused the sign-off bench's entry and its time-out, set for the sign-off's plan; the
  decks appear bound by memory traffic (not probed), so running more of them side by side than there are cores
  does not pay.
- Fix: the plan runs as its own bench entry, line_steps in mk/sweeps.toml, with 300 minutes; tt and sf ran again,
  those two corners only with three sessions each, and ended in 51 and 63 minutes beside the CI.

## The sign-off on a slow day: every bench past its time-out
- Seen: a clean-clone `.ci/run` of d793c6e (8 cores, for its first hour beside two or three other ngspice runs)
  took 170 minutes 52 seconds and ended SIGNOFF FAIL on time-outs alone: all five line_codes runs passed their
  80 minutes, both tt loops their 90 and all ten model runs their 15. The loop decks that finished ran 2 to 3
  times slower than in the CI of 67b75c1 and printed the same figures to the last digit.
- Cause: the time-outs kept about twice the longest run measured, and the machine's speed moves about twofold
  between days, before any other load. The run is bound by the CPU: its CPU-minutes over 8 cores come close to its
  wall minutes (the README's minutes table), so no order of the runs can save more than a few minutes.
- Fix: every bench prints its CPU and wall minutes by part (the README's minutes table), the time-outs are at
  least 2.5 times the longest run of this landing's CI, and make check starts the core's sign-off first with the
  tests and the line's sign-off beside it. No cut that keeps every figure was found beyond the step record's
  sizing already in force (the README's CI section). The clean-clone CI of cf856e3, run alone, took 64.9 minutes
  and about 446 CPU-minutes, with about 63 core-minutes idle at its end where the tool's order leaves four loops
  to run last: the 60 minutes stay unmet on such a day (bench_budget).

## The lock flag held without injection, and rose on counts one short
- Seen (review R33, with stimuli kept outside the project): after lock, with injection gone in every REF cycle,
  the flag stayed up for 94 to 230 REF cycles and fell only when the free ring's count drifted past 1%; with INJ
  high and every count 254 or 255 at N = 8 the flag rose.
- Cause: the fall had no INJ term, so a missing INJ only held off the next rise; and counts complete every 34 REF
  cycles, so a run of 32 injected cycles could hold no completed count, and the exact-count condition could not
  stop a rise.
- Fix: the flag falls after four REF cycles in a row without INJ, and its run must hold a completed count of
  exactly 32 N (rtl/lockdet.sv). The logic bench's cases injection_lost and inj_forced_slow, of the project's own,
  fail on a copy with the old lockdet.sv (2 and 14 failed checks) and pass with the new one.

## The search handed injection a count 3% off, and a warm loop never relocked from there
- Seen (review R32, logic bench, 2026-12-25): from a warm start 2.73% slow at N = 8 (7 counts, the bound the code
  search accepted after its step of 16) with the count live, the select windows missed REFB's edge in every REF
  cycle, the accumulator walked the wrong way, the count's loss of lock started a local search, and no lock came
  within 30 us. From 2% slow, from 2.73% fast and at N = 6 the loop locked in 0.8 to 1.1 us.
- Cause: the search accepted 3% while the injection holds only about 2% slow at N = 8, and the running count
  drops the lock at 1%. With the search skipped by the strap (the transistor bench's warm start) the local search's
  codes never reach the line, so the same start repeats.
- Fix: the code search hands injection only a count within 1% (2 counts at N = 8, 1 at N = 6), going on to steps
  of 8 down to 1 where the steps down to 16 end outside it; a local search hands over within 1% too. The logic
  cases handover_slow and handover_fast lock from that bound in 0.47 to 0.64 us. The skipped search's relock
  stays a listed miss (skip_search_relock): taking the search's codes there made the case inj_forced_slow tune its
  free ring to exactly 32 N under a forced INJ, which raised the flag.

## The injected edge reached the detector early, and the window closed on the next edge
- Seen (review R30 and R31; block bench inject at tt, N = 8 on the line of cf856e3, 2026-12-25): S4 to INB took
  11.5 ps less in the injected cycle than in the free ones, and selb rose 3.3 ps after INB's next fall had begun,
  so the first free cycle ran about 16 ps long.
- Cause: with SEL high INB drove the dummy YDB, a stub of 4.39 fF, instead of Y1 (5.84 fF) and lost Y1's opposing
  coupling; INA and INB lay side by side on the channel. The window's close went through sel_gen's minimum output
  inverter, SEL's wire and the multiplexer's own select inverter, some 260 ps after P0's injected rise.
- Fix: a VSS shield between INA and INB, each dummy output on a channel track of its own (YDB beside S4 and 8 um
  longer than Y1's), sel_gen's output stage three times wider and the select inverter 4.5 times minimum: S4 to
  INB within 0.73 ps and selb 52.8 ps ahead at tt, N = 8 ('The drawn line', the injected edge). Left: INA to Y1 runs
  1.6 to 5.2 ps faster than INB to Y1 on REFB's steeper edge (inab_paths), and the close's margin at ss
  (sel_window_margin).

## A lock flag that waits out the fine gear's ramp: tried, not kept
- Seen (loop tt, N = 8 on commit d8b294d, 2026-12-25, the start of review R32): the lock flag rose at 669.9 ns
  with the accumulator climbing in 1/16 LSB steps from 256 to 257.875 over the 30 REF cycles before it, and the
  static phase error read 23.685 ps over that window.
- Tried: a 1 LSB step in the locked gear restarts the flag's run, with `run_fast` 16 instead of 32, so that the
  flag waits until the ramp ends (rtl/lockdet.sv and rtl/regs.sv on a scratch branch).
- Result: the logic bench failed 22 checks, most cases never locking: the line takes A's integer part only, so in
  lock the accumulator walks 16 or more same-sign 1/16 LSB steps between two integer codes, and a run of 16 is
  the locked loop's own limit cycle, not a slew. Reverted; the flag's rule stands as in review R33.

## The flag on a ramp
- Seen (loop tt, N = 8 on commit d8b294d, from the search's worst hand-over, 32 LSB slow, 2026-12-25): the
  accumulator climbed in 1 LSB steps from 228 to 256, took one down decision there, and went on in the 1/16 LSB
  gear; the flag's 32 cycles ended at 669.9 ns with A at 257.875, 31 of their 32 decisions up, and the static
  phase error over that window read 23.685 ps. From the model's lock code (A = 260, the same deck otherwise, on a
  scratch work tree) the loop settled at A = 263.56 and read 5.800 ps.
- Cause: the flag's run asked for injection and an exact count, not for a settled code; one early alternation
  put the loop into the fine gear about 7 LSB short of its lock code, and the run went on while the code ramped.
  A first try, a run that a 1 LSB step restarts with `run_fast` 16, stopped the locked loop's own walk between
  two integer codes (the entry above). A second, a run that must hold decisions of both signs, let the ramp
  through on its single down decision (the same 23.685 ps, loop tt on a scratch branch).
- Fix: the flag rises only where the last 32 decisions moved A by at most 1 LSB (rtl/lockdet.sv): at tt, N = 8
  the flag rose at 1079.9 ns with A at 263.22 and the static phase error read 6.864 ps (loop tt on commit
  3327a0b); in the logic bench the flag rises 6 to 17 REF cycles later than before; a detector stuck from the
  first alternation on no longer raises the flag (logic case stuck_detector).
