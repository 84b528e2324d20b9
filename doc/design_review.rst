Design review table
===================

One row for each finding of the project's four reviews (the review of the architecture, R1 to R11; of the first
transistor loop, R12 to R19; of the amended plan, R20 to R25; of the whole logic, the model and the benches, R26 to
R29; of the drawn line's loop and the lock flag, R30 to R34) and each case of the second review of the plan
(C1 to C4), of the pseudo-differential plan (P1 to P11) and of the drawn line (L0 to L9, in its own table below): the failing case, its severity, the fix or the reason for none, the test or run that covers it, and
its result. Runs: 'line_codes C' is ``signoff sim signoff/mdll.toml line_codes --corner C``, 'loop C' likewise;
'CI' is the clean-clone ``.ci/run`` named in the README; block benches are in ``benches/blocks``. Severity:
*high* loses a row of the specification at some corner, *medium* costs budget or run time, *low* costs a figure's
trust.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 24 20 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - result
   * - R1
     - PD vote wrong for a slow ring: a band trial 10-27% slow walks the search the wrong way
     - high
     - acquisition by a count of ring cycles over 32 REF cycles with SEL low; injection only within +-3%
     - logic bench cases too_slow_start, too_fast_start, unreachable_slow/fast (signoff sim logic); the transistor loop starts from presets, not the search
     - logic bench: failures = 0 over 24 cases; not run on transistors (logic_cosim_inputs)
   * - R2
     - the N change makes short pulses (8 -> 6 stalls the ring)
     - high
     - codes kept for each N, SEL low through the change, the ring never faster than the period in force
     - logic bench case n_change; model bench mode_change and mode_relock
     - model tt: mode_glitches 0, relock failures 0 (model tt on commit 104cfc2); every corner in this commit's CI
   * - R3
     - band chosen at mid code hangs at an end stop
     - high
     - nearest-mid band, one-band step with A reloaded at the equal period, range_err only at the band ends
     - logic bench cases band_edge_slow/fast, end_stop_drift, unreachable_*
     - failures = 0
   * - R4
     - duty trim gain and clipping
     - medium
     - F1 F2 F3 R4 one way, R1 F4 twice the other (4 d s / T)
     - logic bench trim cases; duty bench (built, out of the sign-off: bench_budget)
     - duty with duty_cmp settling in 33 to 53 ns (branch dutyfast, 2026-12-23): trimmed 49.76 / 50.64% tt, N = 8, 48.61 / 50.25% tt, N = 6, 50.43 / 50.64% ss, N = 8 (samples 1 / 2), trim codes -16 to 0; earlier runs all ended at d = -16 (duty_cmp settled in 173 ns)
   * - R5
     - loss of lock inside the loop's own slew
     - high
     - 32 same-sign decisions raise the gear; loss of lock on an end stop or a count off by > 1%
     - logic bench loss_relock; loop bench lock_drops through the 50 ps step
     - loop tt: lock_drops 0 at both N with the step (loop tt on commit 104cfc2)
   * - R6
     - 90-degree tap error from stage rise/fall skew
     - high
     - |t_R - t_F| <= 3 ps a stage
     - line_codes stage skews; line_taps
     - open: landed line 12 ps stage 1 at tt, 23-45 ps at sf (stage_skew); line_taps tt 8.0 / 14.9 ps, ss 28.3 ps
   * - R7
     - fine range, step and band cover over corners
     - high
     - non-starved budget, fine reference (c0 + BAND), bias spread measured
     - line_codes every corner
     - band cover and overlap met (landed line); fine_range 163.9-226.7 ps (pending); fine_step 0.89 tt / ff, 1.30 sf
   * - R8
     - SPE from unequal mux and PD paths
     - high
     - identical INA/INB paths, symmetric arbiter, dummy loads
     - loop spe every corner
     - loop tt: 3.76 / 2.80 ps (N = 8 / 6, loop tt on commit 104cfc2); ss, N = 8 39.35 ps (pending spe)
   * - R9
     - codes change on the running ring; EARLY read unsettled
     - medium
     - registered spread, EARLY and DUTY_HI on REF's fall
     - tb_spread, tb_mdll_ctrl; loop dither_err_ps
     - tests pass; loop tt dither_err 7.3 / 9.8 ps
   * - R10
     - unequal stage loads; benches without the loop's loads
     - medium
     - every loop load on tap buffers; benches carry the loads
     - line_codes and line_taps with the loop's loads (line_taps runs the whole core free)
     - built
   * - R11
     - sign-off time without margin
     - medium
     - runs end by counts, settled starts
     - README minutes; bench_budget
     - open: line_codes, loop, line_taps, duty, ripple over their lines (bench_budget); the last three out of the sign-off; no faster time-step option keeps the loop's figures (branch loopspeed, 2026-12-23)
   * - R12
     - stage 1 a different circuit (mux_front, KF = 3)
     - high
     - multiplexer inside every cell, KF gone
     - ring and line_codes on the candidate (branch cell)
     - candidate: stage 1 within 3.6 ps tt; lost band_cover at ss, ff and spe at tt: not adopted (line_repair)
   * - R13
     - code steps unresolved on a 20 ps grid
     - high
     - edge delays at a fixed 3 ps step, currents at every code, carries, sum check
     - line_codes fine_step, monotonic; mdll_meas step tests (known answer, one-LSB error, swapped, truncated)
     - every step of a band on one deck of copies at 3 ps (branch mono, 2026-12-23): sum check within 0.004 ps, monotonic 0 tt, 252 ss (stage 1's +0.003 ps steps unresolved), 1449 fs (stage 1's rising edge without fine control); tests pass
   * - R14
     - NMOS leg switches choke at fs, cold
     - high
     - PMOS supply-side switches
     - dcell_op on the candidate
     - candidate: V_SD >= 0.55 V, current 11.5% short at sf band 31 (5% limit); landed line unchanged (dcell_fine_current)
   * - R15
     - rising edge through two mirrors
     - medium
     - VBP straight to the rising edge
     - candidate's bias_beta and dcell
     - built in the candidate only
   * - R16
     - no junction areas
     - high
     - ad, as, pd, ps on every device
     - block benches at tt and ss
     - on every device of every block (branch jarea, 2026-12-22); band 31 at ss 1182.1 ps with the lvt pull-downs
   * - R17
     - Schmitt thresholds set by a parallel inverter
     - medium
     - the cell at its derived thresholds
     - threshold sweep in the candidate ring
     - 6T alone 2.5x slower; thresholds 0.88-0.97 / 0.70-0.74 V at tt: open (dcell_schmitt_thresholds)
   * - R18
     - sign-off run time
     - medium
     - budget about 500 CPU-minutes
     - README minutes
     - open (bench_budget)
   * - R19
     - no speed margin for the drawn line
     - high
     - band 31 at ss <= 1050 ps
     - ring ss
     - landed cell with areas 1188 ps; candidate 1364 ps; best attempt 1212 ps ('Attempts at the ss speed of the line')
   * - R20
     - amended cell misses the ss budget
     - high
     - ring at ss first, speed levers
     - ring ss, fifteen attempts
     - non-starved 152-156 ps an edge against 95: unmet (line_repair)
   * - R21
     - delta cannot be cancelled by sizing stage 1
     - high
     - delta at the taps (k delta / 4)
     - line_codes tap_phases
     - four attempts at the taps (benches/blocks/tap_phases.py, branch taps2): k delta / 4 worse (up to 110.6 ps at sf) with KF = 3; with KF = 1 within 4.2 ps mean but 800 MHz lost at fs; not adopted (tap_phases)
   * - R22
     - tap mismatch budget 2.4x too small
     - high
     - edge mirrors near 1.7%
     - line_taps 10 samples
     - open: line_taps 18.8 / 24.5 ps tt, 47.0 / 63.8 ss, 15.4 fs, samples 1 / 2 (branch tapsfast2, 2026-12-23; edge_mismatch)
   * - R23
     - duty trim's doubled edges clip
     - medium
     - R2 and R3 take the rest
     - logic bench trim_a128, trim_a376; duty bench with A held (``--at acode=A``)
     - failures = 0; duty at tt, N = 6, A = 128 and 376, samples 1 and 2 (signoff sim mk/sweeps.toml duty, the drawn line, 2026-12-24): trimmed 49.68 to 49.97%, at A = 376 R2 and R3 take 16 codes each; the period moved 3.7 to 20.0 ps with the trim, as at the searched A (duty_trim_period); A = 128 reached only the side that does not clip
   * - R24
     - loop run too short for the step
     - medium
     - window inside the lock flag's 32 cycles, then the step
     - loop bench
     - started at the lock code found on the line (commit 8d45a28 and branch fsfit, 2026-12-23): every corner and N locked, settle mismatch 1.7 to 13.4% where measured; fs, N = 8 no figure (its record would need about 179 REF cycles against the cap of 100); runs 37 to 41 CPU-minutes against 12
   * - R25
     - delta moves with the lock point; tap buffers' mismatch left out
     - high
     - offsets sized at both N's lock points
     - line_codes delta_ps at both lock points
     - delta moves 6 to 10 ps between the two N and 5 to 37 ps between its edges, stage 1 against a plain stage 31 to 39 ps ('Attempts at the tap phases', branch taps2): beyond the +-4 ps; the fallback reviewed (P1 to P11) and not built
   * - R26
     - the lock flag rises on a ring that is not injection-locked: free and 0.5% slow, the detector's vote alternates as the phase walks and the counts read 254 and 255 of 256; with the detector stuck after one alternation the flag stays up while A runs to its end stop
     - high
     - the flag rises only after 32 REF cycles in the locked gear each with sel_gen's INJ (SEL taken at REF's edge, a new output of the block) and every count in that span exactly 32 N; it falls after more than 96 same-sign 1 LSB decisions (GEAR[15:12]); the transistor decks feed the divider's state and INJ to the logic, the count's loss of lock live. 96 and not the 8 that would drop a stuck detector within about 40 REF cycles: the loop bench's 50 ps step needs about 18 such decisions at tt, N = 8 and 76 at fs, N = 8, and the flag must hold through it
     - logic bench cases free_ring_slow and stuck_detector; sel_gen_tb (INJ at six REF edges, tt and ss); loop at every corner with the count and INJ live (CI)
     - logic: failures = 0 over 26 cases, free_ring_slow never locks in 1000 REF cycles (the old rule locked at cycle 58), stuck_detector drops the flag 130 cycles after the stuck onset (logic, 2026-12-23); sel_gen_tb reads INJ 1 1 0 0 0 1 as wanted at tt and ss; the loop results are in R27's row
   * - R27
     - the transistor loop starts at the code where its detector already reads zero, 35 to 189 LSB from the free ring's code, with the count tied low, so lock and lock_tt cannot fail for a loop that does not acquire; the model has no injection excess and cannot stand in for the pull-in
     - high
     - at tt, both N, the transistors start where the count search leaves the loop (the model's search band and the code at which the line alone runs at the target period) with a 100 ps phase error of its own and the count live, and must pull in; at the other corners the model pulls in from the same start with its injection excess (line_model INJ_EXCESS_PS, measured on the injected core deck at the model's own code) and the transistors start at the model's lock code; both lock codes printed, and their period difference on the fitted line
     - loop at every corner and N (lock_code_diff_ps, pull_in), model bench (inj_excess_ps, model_lock_a)
     - CI of 3051990 (2026-12-23): every corner and N locked with the count and INJ live, lock_drops 0; tt pulled in from the search's start (band 13, A = 229 and band 2, A = 308, 100 ps off) and locked at A = 230.92 and 307.97, the flag at 409.9 and 399.9 ns; lock_code_diff_ps 0.025 to 0.652 at seven points, missed at sf, N = 6 (1.595), fs, N = 6 (1.130) and fs, N = 8 (1.023), listed as lock_code_agreement; the injected decks went from two a loop run to one or two a corner at the model's own code (inj_excess_ps -2.4 to 106.2)
   * - R28
     - fine_step and monotonic are mostly scaled: in 31 of 32 bands 8 of the 504 steps are simulated and the rest scaled from the DC current table on a 1/I law, which adds up to a band's range only within 3.7 to 7.1%; the sum check runs at one code in three bands and gates nothing
     - low
     - line_codes measures the binary carries of every edge on its copy decks and runs the sum check (the ring at all codes c + 1 against the ring at c less the eight measured steps) at c = 0, 15 and 31, gated at 0.1 ps before any figure is printed; it prints each band's simulated and scaled steps and which row figures rest on scaled steps. The sign-off runs this in band 16 (and the sum at code 0 in bands 0 and 31); with every band a corner takes 224 step decks, 161 to 176 CPU-minutes (make sweeps, 2026-12-24), so the every-band plan runs in make sweeps (bench line_steps)
     - line_codes at every corner (CI); line_steps with ``--at every_band=1`` (make sweeps); tests/test_line_pairs.py (plans, sum runs, the gate on synthetic rings)
     - CI of 67b75c1 (sign-off's plan): sum check within 0.0013 ps at its 5 codes at tt, figures of the rows unchanged; line_steps at 9d16361, tt, every band (2026-12-24): 1536 steps simulated, carries 0.0213 to 0.9505 ps in all 32 bands, the largest step a measured carry (0.9505 against 0.9491 ps), monotonic 0, the sum check within 0.0058 ps at 96 codes; at sf the same plan gave carries 0.0303 to 1.5456 ps, the largest step a measured carry (1.5456 against 1.5425, fine_step still missed there), monotonic 0, the sum within 0.0157 ps; at ss, ff and fs (line_steps on the work tree of 68e46f7, 2026-12-24) the sum within 0.0059, 0.0214 and 0.0071 ps at 96 codes each, the largest step 0.9410 (code 0, as the sign-off's plan), 0.9657 (a measured carry, against 0.9558) and 1.0702 ps (code 0), monotonic 567 at ss and 1890 at fs against 315 and 1575 (every counted step in an edge whose measured step is no larger than its spread), 0 at ff; every sum check of every corner passed its 0.1 ps gate
   * - R29
     - settle_agreement agrees by construction: the model takes its LSB gain from the transistor line at the loop's own lock code, and the shared gear rule then fixes the settling
     - high
     - the model's line is its block fit alone (match_gain and the shift to the loop's lock code removed), its excess from the injected core deck at its own code; the loop bench also prints the accumulator's trajectory after the step, transistors against the model, in LSB (step_traj_diff_lsb); a test applies a patch to a copy of the model
     - tests/test_model_patch.py (no injection excess, fine exponent one grid step low, on recorded tt and ss figures); loop at every corner (settle_mismatch_pct, step_traj_diff_lsb)
     - test_model_patch: the fine exponent one grid step low fails the 1 ps agreement at tt (2.84 ps) and ss (2.96); the excess removed fails at ss (13.88 ps) and cannot fail at tt, where the excess is worth 0.46 ps of period; CI of 3051990: settle mismatch 0.09 to 12.45% at eight points, 41.79% at fs, N = 6 (the fit's gain about half the line's, now listed), fs, N = 8 no figure as before; step_traj_diff_lsb 0.56 to 4.36, 23.14 at fs, N = 6
   * - R30
     - the injected edge reaches the detector 12.6 ps early: with SEL high INB drives the dummy YDB (4.39 fF) instead of Y1 (5.84 fF) and loses Y1's opposing coupling; INA and INB couple by 1.33 fF, REFB to S4 by 0.76 fF; INA to Y1 is 5.3 ps faster than INB to Y1; -17.9 ps on the replaced cycle at tt, N = 8
     - high
     - the multiplexer kept; INB's load alike in both states: a VSS shield between the INA and INB tracks, each dummy output on a channel track of its own (YDB beside S4 as Y1 is, 8 um longer than Y1's for Y1's floating share), S4's hop 3 um shorter (layout/line.tcl, layout/mux_front.tcl; 'The drawn line', the injected edge)
     - block bench inject (benches/inject.py, make inject, outside CI: S4 to INB and INA to Y1, injected against free cycles) at the seven points with a band; loop at tt, N = 8 and 6
     - make inject on commit 53b9507 (2026-12-25): S4 to INB -0.73 ps at tt, N = 8 (was -11.5), -0.84 to -2.60 elsewhere, within 1 ps at four of the seven points; INA to Y1 still 1.56 to 5.18 ps faster than INB to Y1 (REFB's edge twice as steep as S4's; inab_paths, open); loop results in the README
   * - R31
     - the select window closes on the ring's next edge: selb falls 4 ps after INB's next falling edge has started to pull Y1, and the first free cycle runs 15.8 ps long at tt, N = 8
     - high
     - sel_gen's output inverter (6/3 um) and closing pair (5.04 um) three times wider, the multiplexer's select inverter 4.5 times minimum (blocks/sel_gen.sp, blocks/mux_front.sp); selb from sel_gen on its own wire not drawn
     - the same block bench (selb's 90% point against INB's next fall, the first free cycle's excess)
     - make inject on commit 53b9507: selb settled 52.8 ps before INB's next fall at tt, N = 8 (was -3.3), 90.4 to 405.4 elsewhere; the first free cycle within 1.41 ps of the later ones (was 15.8); at ss with 156 ps stages about 11 ps by estimate, short of 50 (sel_window_margin, open)
   * - R32
     - at tt the transistors start 2 LSB from lock, while the count search stops anywhere within its tolerance, about 30 LSB on the drawn line
     - medium
     - the code search hands injection only a count within 1% (2 counts at N = 8, 1 at N = 6), going on to steps of 8 down to 1 where the steps down to 16 end outside it (rtl/band_search.sv), since from 3% slow at N = 8 the select windows miss and the warm loop never relocked; the transistors at tt start at the code of that worst accepted count on the slow side (benches/loop.py, handover_code); the fast side is not run (budget)
     - logic cases handover_slow and handover_fast at N = 8 and 6, residual_* at the old 3% bound (residual_slow_n8 a listed miss, skip_search_relock); loop at tt, both N
     - logic bench (2026-12-25): the handover cases lock in 0.47 to 0.64 us; from 3% slow at N = 8 no lock in 30 us with the old and the new search (the skipped search's codes never reach the line), 3% fast and N = 6 lock in 0.82 to 1.09 us; loop tt at 2d33140 (2026-12-25): from 32 LSB slow at N = 8 and 17 at N = 6 both locked with no drops and no short pulses, the flag at 719.9 and 499.9 ns, spe 27.482 and 27.866 ps against 23.044 and 24.239 from the old start; on the line after R30 and R31 (loop tt on d8b294d) 23.685 / 11.384 ps, the N = 8 flag rising during a 1/16 LSB ramp 7 LSB short of lock ('Design failures', the flag on a ramp); with the flag's new rule, the last 32 decisions within 1 LSB (commit 3327a0b), 6.864 / 4.953 ps, the flag at 1079.9 / 899.9 ns, both within the limit; the logic cases stuck_detector and stuck_after_lock for the rule
   * - R33
     - after lock, with injection gone in every REF cycle, the flag stayed up 94 to 230 REF cycles until the free ring's count drifted past 1%; and a 32-cycle run can hold no completed count, so with INJ high and every count 254 or 255 at N = 8 the flag rose
     - high
     - the flag falls after four consecutive REF cycles without INJ (a single missed window ridden out), and its run must hold a completed count of exactly 32 N, waiting up to 34 REF cycles more for one (rtl/lockdet.sv; doc/logic.md, the lock flag)
     - logic bench cases injection_lost and inj_forced_slow (stimuli of the project's own)
     - logic bench: both cases pass with the new rule; with the old lockdet.sv on a copy, injection_lost failed 2 checks (the flag held 207 REF cycles without INJ) and inj_forced_slow 14 (the flag rose at 0.775 us)
   * - R34
     - the loop bench's injection check reads sel_gen's SEL, which the multiplexer sees as selb 83 to 95 ps later; REF is an ideal 50% pulse; the model's single injection excess is the net of three cycles, so its implied static phase error has the wrong sign
     - medium
     - the injection check reads the multiplexer's own selb beside SEL (benches/loop.py, injection_misses); REF at ref_buf's input with 50 ps edges, its duty at 45% and 55% (loop, --at ref_duty; make ref_duty, outside CI); the model takes the injection excess cycle by cycle after the injected edge, measured on the injected deck, and prints its static phase error and replaced cycle at lock (benches/model.py, line_model; The loop's model, Injection excess)
     - tests/test_loop_bench.py (selb 95, 900 and 1100 ps behind SEL on synthetic waves); loop at every corner; tests/test_model_cycles.py (cycles, their sum and the spe on synthetic edges); model at tt, N = 8 and 6
     - the test passes; the CI result is in the README; model at tt on commit b37b7db: cycles -18.40, +15.55, ..., +9.76 (cycle 4) ps at N = 8, sum 5.73 against 5.97; the model's spe 21.95 ps (1.27 with the single excess) against the transistors' 23.04, replaced cycle 35.80 against 43.98; at N = 6 spe 15.61 (4.19) against 24.24, still short; make ref_duty (tt, N = 8, 2026-12-25): spe 19.234 ps at 45% and 19.683 at 55% against 23.044 at 50%, the lock code 2.4 to 2.5 LSB lower, locked with no drops
   * - C1
     - stage 1 cannot match by KF
     - high
     - as R12, R21
     - as R12
     - as R12
   * - C2
     - injection starts at an arbitrary phase
     - high
     - divider restart on REF's edge; window only with REF low at P0's fall
     - row injection_start (tt, both N)
     - short_pulses 0 at tt (loop tt on commit 104cfc2)
   * - C3
     - terminal counts resolve 3.1%
     - high
     - count ring cycles from the divider's Johnson state and Gray wrap counters
     - tb_freq_count; logic bench
     - 264 windows within one cycle; count check in every logic case
   * - C4
     - first change to an unused N has no codes
     - high
     - full search from the slow side
     - logic bench n_change; model mode_relock
     - failures = 0; relock failures 0 at tt
   * - P1
     - pseudo-differential line: removing INB saves two deltas (about 106 ps a period at ss), but the weak pair and the dummy inverters on every output add more back
     - high
     - not built: no form of this cell found that fits; an edge must fall from about 170 to about 100 ps at ss before a pair fits
     - review's stage chain at ss, band 31, code 63 (three stages of the candidate cell a rail, scratch)
     - about 181 ps a stage with a quarter-strength pair, about 1450 ps a period, against 1250 needed and 1050 budgeted (the single-ended candidate ring: 1364 ps)
   * - P2
     - both rails equal is a stable state: eight non-inverting cells hold all-high or all-low and a pair up to full strength does not break it, so a free-running count reads 0
     - high
     - not built; a fix would hold SEL high for a REF half-cycle after reset and before every count, restart on a count of 0, and start simulations from T = 0, C = VDD
     - review's stage chain (equal-rail pulse through three stages at pair strengths 0.25, 0.5 and 1)
     - the pulse passed unchanged at every strength tried
   * - P3
     - third-harmonic mode T = 1010, C = 0101 satisfies every pair (period 8d/3)
     - medium
     - the SEL hold of P2 would clear it; the single-ended ring shares the mode
     - hand analysis only
     - not run
   * - P4
     - DQS high time becomes T/2 - s with s the pair's steady T/C skew; a weak pair makes s larger than the single-ended line's stage skew
     - high
     - a pair with f >= 0.25 needs half strength (+28.5 ps a stage at ss), or |t_R - t_F| <= 3 ps first (R6)
     - review's stage chain, tt and ss
     - duty error 1.8% tt and 3.7% ss against 0.85% and 1.9% for the single-ended line
   * - P5
     - injection resets stage 1's T/C skew from s to the REFT - REFC skew x; the detector sees one rail only and cannot cancel it
     - high
     - small s (P4) and x <= 3 ps at every corner, or a detector that sees both rails
     - hand analysis from the chain's f and s
     - x = 0: about 8 ps p-p and 5.5 ps SPE at tt, 16 and 11 at ss; x of one inverter at ss: about 34 ps replaced cycle and 24 ps SPE
   * - P6
     - REFT and REFC cannot come through identical paths from a single-ended REF: one more inversion on one side
     - medium
     - a splitter balanced by a pass gate, or a latched splitter, with a dummy equal to INA on REFC
     - hand analysis
     - x about one gate, 47 to 59 ps at ss, unbalanced
   * - P7
     - SEL and SELB each drive two cells, and the window needs four inputs quiet
     - medium
     - larger SEL drivers; open the window on an earlier tap
     - hand analysis against sel_window_margin
     - window about 46 ps shorter at ss against a 25 ps margin today
   * - P8
     - pairing two cells scales an edge's sigma by sqrt((1 - f)^2 + f^2), about 0.85 at the measured f, not 1/sqrt(2)
     - high
     - R22's mirror area in eight cells, which slows the ring further (P1)
     - hand analysis from the chain's f
     - tap sigma about 4.5 to 5 ps against 2.5
   * - P9
     - power: four more cells, four more tap buffers, the pairs and dummies
     - low
     - none needed
     - hand estimate
     - about 6.0 to 6.5 mW of 8 at tt, N = 8, before the logic
   * - P10
     - run time: the line's instances about double (loop deck 1.56 times)
     - medium
     - none found
     - hand count of instances
     - about 250 to 300 CPU-minutes more over the sign-off, already over its budget
   * - P11
     - VBPF drives twice the unit gates: its settling doubles
     - low
     - wait 300 ns after a band step
     - hand estimate
     - lock from preset about 5.4 to 6.4 us, inside 10
   * - T1
     - no band for 800 MHz at tt, or 600 at ss, -40 C, 1.71 V
     - high
     - bias resistor and band span tried; reviewed, not adopted: fine range lost at tt, -40 C
     - make crossings
     - unmet, listed (corner_crossings)

Second review of the plan: the cases
------------------------------------

C1. Stage 1 cannot match the plain stages by scaling its fixed legs. Measured on the line at tt (scratch line deck,
A = 252, KF = 3): stage 1 about 28 ps slower than a plain stage at band 16 and about 58 ps faster at band 0; KF
above 3 barely moved the band-16 figure. The fix is R12's and R21's (row C1 above).

C2. Injection started at an arbitrary phase to REF. A scratch loop run at tt, before the fix, opened its first
window 0.9 ns after REF had risen: P0 rose at once (a 1.09 ns cycle at N = 8), and the same short cycle came back
every REF cycle while the ring ran 3% slow; the static phase error read 203 ps. Fixed in two parts: the logic
restarts the divider on a REF rising edge, so the N-th edge falls within one ring period before the next REF
edge; and sel_gen opens a window only if REF was still low when P0 fell. If REF is late, P0 waits for it: a long
pulse, never a short one. The permit's cost: a ring that runs slow reaches its windows after REF has risen and is
never pulled in (sel_window_margin on the pending list).

C3. Counting divider terminal counts resolves 3.1%, not 0.4%: 32 REF cycles hold about 32 terminal counts. Rule:
count ring cycles, compare with 32 x N, and capture the divider's state at both ends of the window.

C4. The first change to an unused N has no stored codes: a local search of one band either side of a default
covers about +-3.6% of current, against the 1.4x spread of the starved delay over corners. Rule: with no valid
stored result, or when the local search fails, search all bands from the slow side in free run, then inject and
trim; the mode-change bench requires relock.

The pseudo-differential plan
----------------------------

The architecture names a pseudo-differential line as the fallback for the tap phases: four stages of a true and a
complement dcell with a weak cross-coupled pair between their outputs, the rails crossed at the ring's end so that
no inverter sits in the ring, REF injected as a true and a complement copy, and the eight phases taken from the
rising edges of the eight cells. Before building it, one fresh reviewer read the specification, the plan and the
changed plan and hunted failing cases (rows P1 to P11). Its runs were three-stage chains of the candidate cell
(``benches/blocks/cell_mux_in_cell``) a rail with the plan's loads at tt and ss, band 31, code 63, at pair
strengths 0, 0.25, 0.5 and 1 of the cell's output inverter (scratch, 2026-12-22, about 16 CPU-minutes); sf, fs
and a closed ring were not run.

The pair corrects a fraction f of the T/C skew a stage (0.16 at a quarter strength, 0.40 at full strength, ss), so
its steady skew is 46 ps at a quarter strength and 5.7 ps at full strength, while the stage delay grows from 170 to
181 and 243 ps. The gains are real (no delta, the eight phases equal by symmetry) but smaller than three faults
that block rows: the ring is slower at ss than the single-ended candidate (P1), both rails equal is a stable
state (P2), and duty and injection errors at a quarter-strength pair are about twice the single-ended line's
(P4, P5). We did not build it. The line stays single-ended, and the work goes to what blocks any form of the line:
the cell's speed floor (about 170 ps an edge at ss with its loads) and its rise/fall difference (R6).

Review of the drawn line
------------------------

A reviewer who had no part in the layout read the scripts in ``layout/``, the extracted netlists and the figures,
and ran scratch decks of its own (copy of the tree at commit 1fba893, 2026-12-24). Its findings, L0 to L9, with the
fix made on the commits that follow it (branch layfix, landed with the line) or the reason for none:

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - result
   * - L0
     - the C-only extraction hides period: the free ring at tt, band 16, codes 31 runs 1480 ps on it, 1765 ps on
       Magic's RC extraction of the same GDS (1570 ps with ideal supply networks); the 90-degree tap's rising error
       moves from -4.1 to -21.2 ps
     - high
     - the line is signed off on capacitance only, as its configuration asks; the supply network's share is cut
       by L6. An RC comparison at every corner is not built (its runs take about 13 times the C-only ones)
     - open: listed as layout_rc on the pending list
   * - L1
     - the merged netlist wrote m without mult, and the kit scales mismatch with mult: sigma(dI/I) of XN's form
       read 20.7% as m = 6 against 8.3% as six devices (tt_mm, 60 seeds); the schematic's own W = 3, m = 3 reads
       13.1%
     - high
     - the merge writes mult beside m (m = 6 mult = 6 read 8.7%), and every kit device with m in blocks/ now
       carries the same mult (bias_beta, dcell, dqs_buf); nominal currents do not move (m = 6 and m = 6 mult = 6
       give the same drain current, scratch deck at tt)
     - fixed; the mismatch figures on the pending list (tap90_error, edge_mismatch, duty) were taken before the
       fix and are to be measured again
   * - L2
     - INA and INB have equal totals but unequal paths: with SEL high INA drives Y1 (5.84 fF) and INB YDB
       (4.39 fF), and they couple to REFB and S4 unequally; a race bench of the multiplexer with the extracted
       devices puts INA 4 to 11 ps behind INB over the corners, against 0.9 to 3.1 ps without wire
     - medium
     - not mended here: YDA and YDB need a dummy run as long as Y1's track, which needs the tile to bring them
       out
     - open: listed as inab_paths; the loop's static phase error carries it
   * - L3
     - REFB carried 6.89 fF of wire against S4's 9.91, so REFB's edges arrive 3 to 6 ps early
     - medium
     - REFB's track runs 32 um longer than S4's (it lacks the stage's output column and the hop's drops)
     - REFB 9.53 fF, S4 9.54 fF in the extraction
   * - L4
     - the stage outputs were equal in track length, not in capacitance: 8.89, 9.71, 9.30, 9.91 fF, from the
       hops' different neighbours (S2 beside S1 and S3)
     - medium
     - each hop's track is trimmed from the extraction
     - 9.43, 9.40, 9.51, 9.54 fF
   * - L5
     - VBPF's metal2 column runs 0.4 um beside R5's through the leg array: 4.34 fF of coupling, so an R5 carry
       kicks VBPF by 4.4 mV and leaves it 1.64 mV high 10 ns later (about 0.7 LSB on every edge for a REF cycle)
     - medium
     - not mended here: the column's neighbours are fixed by the leg rows; a shield or a move of R5 is a redraw of
       the leg array
     - open: listed as vbpf_coupling
   * - L6
     - the supply straps were too thin: the stage row's VDD rail met the ring through single cuts, the left bridge
       fed only the multiplexer, and each stage's VDD came through one cut and a 0.26 um trunk 70 um long (about
       34 ohm) at about four times a cut's average current rating
     - high
     - three cuts on each bridge at both ends of both rows, the stage row's VDD rail over the multiplexer, the
       metal3 VSS and VDD shields tied to their rings at both ends, the stage's VDD trunk widened to 0.39 um
     - DRC and LVS clean; not simulated with resistance (L0)
   * - L7
     - the drawn line is about 27% slower than its schematic (tt, band 16: 1480 against 1164 ps) and misses
       800 MHz at ss
     - high
     - the cell's speed, the next step of the architecture's order of work; the layout's own share was cut as far
       as this floorplan goes (doc/layout.md)
     - band_cover on the pending list, with its attempts
   * - L8
     - the dummy tap's loads sat at fixed x, so a tap buffer whose input moved 1.3 um right would land on them
     - low
     - the loads are placed from the dummy tap, with a check against the core's edge
     - DRC and LVS clean
   * - L9
     - header summaries in the merge script; the INA/INB comment implied equal paths
     - low
     - the docstring cut to its first line and usage, the comment reworded
     - done

The reviewer found sound: the fault entry (LVS refuses the patched layout for the reason it gives), the merge
script apart from L1 (every net's areas, perimeters, widths and capacitors kept, only parallel devices merged, a
garbled line refused, the same period and tap errors as Magic's netlist within 0.01 ps), the four v1 nodes (1.884
to 1.893 fF each, no code bit, SEL or other stage within 0.015 fF), VBN (22.46 of its 24.87 fF on its shields,
0.04 mV p-p in the running ring), the multiplexer's equal diffusions, and the taps and rings (no diffusion more than
6.8 um from a tap, both rings closed). It did not check antennas, the RC netlist at corners other than tt, or
which signal resistances move the tap.
