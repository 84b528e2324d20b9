# The logic

`mdll_ctrl` runs at the REF rate (100 MHz). It starts the bias, finds the band and the start code by counting
ring cycles with SEL low, starts injection, closes the bang-bang loop through the integral accumulator, trims
the DQS duty cycle, and watches the lock. The register map is in the README.

| module | does |
|---|---|
| `seq` | start-up, search, injection, trim, loss of lock and N change |
| `freq_count` | ring cycles over 32 REF cycles, from the divider's Q and Johnson state |
| `band_search` | binary band search at mid code, code search, band steps, local search, scan from the slow side |
| `accum` | integral accumulator with its gears and end stops |
| `spread` | registered round-robin spread of A over the eight edge codes, with the trim's offsets |
| `duty_trim` | binary search of the duty offset d on DUTY_HI |
| `lockdet` | lock flag on proof of injection, and loss of lock |
| `regs` | register port, straps, the band, A and trim kept for each N, status |

## Start-up

We release the reset through a two-flop synchroniser; `bias_en` rises on the second REF edge after `rstn`.
After 20 REF cycles of bias settling the divider is released and the band search starts with SEL low, so the
ring runs free. The preset codes (band 16, A = 252) are in force until then.

A warm start (the strap and register WARM at 0xC: [0] warm, [4:1] fraction) skips the bias settling and the
search. It is a test start, for benches that begin from known codes: the transistor loop bench starts it from
the model's codes. The divider and SEL_EN start on the second REF edge after the reset ends, and the accumulator
holds the preset A with the given fraction. From there the loop acquires exactly as after a search, in the 1 LSB
gear until the first sign alternation, and the lock flag rises 32 injected REF cycles after that alternation. So the flag's
window never holds the pull-in from a start code that is a few LSB off the loop's own. The bias is the bench's to
settle: its deck starts from an operating point with the bias up.

Each trial of the search sets a band and a code, waits 20 REF cycles after a band change (the bias settles in
200 ns) or 4 after a code change, and counts ring cycles over 32 REF cycles against 32·N:

1. Five trials at A = 252 find, bit by bit, the highest band that is still slow at mid code. The trials of the
   band above it and of the band itself have both been counted on the way, so the band whose count at mid code
   lies nearer 32·N is kept without another trial (its lock code lies nearest mid, R3). Only when no band is slow
   down to band 1 is band 0 counted as well.
2. A successive approximation of A in steps of 128, 64 and so on down to 1 follows, starting from the count in
   hand. It stops as soon as a count is within 1% of 32·N (2 cycles at N = 8, 1 at N = 6), and injection is
   handed only such a count (review R32): from 3% slow at N = 8 the select windows miss REFB's edge, the
   accumulator walks the wrong way and the count loses the lock again. Steps of 8 to 1 cost a count each (36
   REF cycles) and run only where the steps down to 16 ended outside 1%; no logic case needs them (the cases'
   lock times did not move, logic bench, 2026-12-25). A local search (after a loss of lock by count, or one band on)
   likewise hands over only within 1%, else it searches the code.
3. A code search that ends outside 1% but within 3% (7 cycles at N = 8, 5 at N = 6) is accepted; outside 3% the
   band cannot reach the target: the search steps one band towards it with A reloaded at the equal period and
   searches the code again. A step back the other way means the target lies between two bands (search failed). In band 31 or
   band 0 one last trial at A = 504 or A = 0 decides: still slow (fast) there sets `range_err`, and the loop
   stays in free run without lock until `run` falls or N changes.

Injection then starts on a REF rising edge: the divider is held in reset for one REF cycle and released
together with SEL_EN, so the N-th ring edge falls within one ring period before the next REF edge. The first
decision is taken three REF cycles later. The first select window's vote is not used: it compares the phase the
ring reached while it ran free, not its period, and taken as a decision it could end the 1 LSB gear at once. EARLY and DUTY_HI are captured on REF's falling edge (R9) and decided on
the next rising edge; the codes change on that edge, all 48 bits at once.

The accumulator steps 1 LSB a decision until the first sign alternation, then 1/16 LSB. After 32 same-sign
decisions it steps 1 LSB again until the sign alternates (R5). The loop's lock is declared after 32 injected REF
cycles past the first alternation (see Lock flag). The duty trim then runs (5 steps of 8 REF cycles), and the lock flag rises once the trim
is in force. With the trim held at 0 through OVR the flag rises with the loop's lock.

## Cycle count

Two 8-bit Gray counters in the ring domain count the rises of the divider's Q (count N−1 entered) and its falls
(count 0 entered). Both are cleared while the divider is held in reset, so they stay in step with its count.
They and the four Johnson bits pass a two-flop synchroniser at REF; one bit of each word moves at a time, so a
sample is the old or the new value. The position is wraps·N plus the count within the wrap decoded from the
Johnson bits. At count 0 the rise counter is read, which moved a ring period earlier; at every other count the
fall counter is read. Either was clocked one ring period before the count that selects it was entered, less
Q's decode gate and the counter's clock-to-output delay, so neither is read while it moves as long as that delay
stays under one ring period (0.8 ns at the fastest code of ff). A window is the position difference over 32 REF
cycles, resolving one ring cycle (0.4% at N = 8, 0.52% at N = 6). The logic bench checks every count against
the P0 edges in its window. tb_freq_count does the same over ring periods of 0.76 to 2.4 ns at both N with the
counters moving 500 ps after the Johnson bits (264 windows within one cycle); with a lag of 1 ns, more than a ring
period, it finds wrong counts.

## Locked operation

The lock flag falls on an accumulator end stop, on a count off by more than 1% (R5) or on a stuck detector
(see Lock flag), and each fall is counted in STATUS.

- An end stop at A = 504 (A = 0) steps one band up (down) with A reloaded at the equal period,
  504·(f(3 + b) − 1)/(f(4 + b)) up or 504/(f(2 + b)) down, f being the fine current at full code in (3 + b)
  units. The new band and code are checked by count, then injection restarts. An end stop at band 31 with
  A = 504 or band 0 with A = 0 sets `range_err` (R3).
- While the loop runs, counts follow one another. Injection holds the count at exactly 32·N, so a count off by
  more than 1% means the select windows no longer capture REF. The band and code in force are counted again
  (a local search: the code, then one band, then every band from the slow side), and injection restarts.

## Lock flag

A loop that is not injection-locked can still look locked to the accumulator. With the ring free and 0.5% slow
the detector's vote alternates as the phase walks, so the accumulator enters its locked gear, and the count reads
254 or 255 of 256, inside its 1% (review R26). The flag therefore asks the analog side for proof of injection.

sel_gen's output INJ is SEL taken at REF's rising edge by a static flip-flop and held to the next edge. Its two
clock inverters put the sampling instant a gate or two after REF's rise, near where REFB's edge reaches
mux_front. We have not measured that instant against ref_buf's delay. We clock it
from REF and not REFB because REFB's load is matched to stage 4's (R10), and a clock gate there would move the
detector's reference. REF is driven from outside the line and already feeds ref_buf, the window's permit and
duty_cmp. SEL gains 1.3 fF (a minimum inverter) on its 15 fF, which moves its edges by about 3 ps (the block bench
below). In lock SEL has been high for about five stage delays when REFB's edge comes, so this instant needs no
trim. The logic captures INJ on REF's falling edge, as it does EARLY, and uses it on the next rising edge.

The flag rises after `lock_cycles` (32) consecutive REF cycles in the locked gear in each of which INJ read 1. A
cycle without it restarts the count. While the count is live, every count that completes inside that span must
read exactly 32·N (256 or 192), and any other value restarts the count as well; and the span must hold at least
one such count (R33). Counts complete every 34 REF cycles, so a span of 32 can hold none: the flag then waits,
the span going on, for the next count, up to 34 REF cycles more. The flag also waits until the last 32 decisions
have moved A by at most 1 LSB: a locked bang-bang loop walks to and fro between two integer codes, while a loop
still ramping in the 1/16 LSB gear moves about 2 LSB in 32 cycles. At tt, N = 8, started where the search's worst
hand-over leaves it (R32), the transistor loop took its first alternation about 7 LSB short of its lock code, and
without this rule the flag rose 30 REF cycles into the ramp that followed, 31 of its 32 decisions up ('Design
failures', the flag on a ramp). A detector stuck from the first alternation on cannot raise the flag either. In
the logic bench the rule moves the flag 6 to 17 REF cycles later. Once up, the flag falls, and the fall is counted,
on

- four consecutive REF cycles without INJ (R33). In lock INJ reads 1 in every REF cycle. Four rides out a window
  that misses REFB's edge once, which can happen where its close is marginal (ss, N = 8, `sel_window_margin` on
  the pending list), and drops the flag 40 ns after injection ends; before this rule the flag stayed up until
  the free ring's count drifted past 1%, 94 to 230 REF cycles in the review's cases,
- an accumulator end stop,
- a count off by more than 1%,
- more than X consecutive 1 LSB decisions in the locked gear, all of one sign by the gear rule (a stuck detector).
  The run is counted from the first 1 LSB step after `run_fast` (32) same-sign 1/16 LSB steps, and any 1/16 LSB
  step ends it. While such a run lasts past X the flag cannot rise again.

A single missing INJ while the flag is up does not drop it; it holds off the next rise.

X is 96 by default, set in GEAR[15:12] in units of 8 decisions (reset value 12). The loop bench applies a 50 ps
step to the detector's reference input after the flag's first rise and counts any fall of the flag after that
as "not locked". That step needs a run of about 50 ps / (N·g) LSB in the fast gear, g being the line's period
step an LSB at the lock code. With the gains measured on the line at the loop's lock codes (the loop's model, 'Lock code
on the line') this is about 18 LSB at tt, N = 8 (g = 0.35 ps), 31 at fs, N = 6 (0.27 ps) and 76 at fs, N = 8
(0.082 ps), the largest. X = 96 leaves about 25% over that. A bare reading of R26, a stuck detector dropped
within about 40 REF cycles, would leave 8 fast decisions after the 32 slow ones, and the flag would fall on the
step even at tt. A detector that sticks while the flag is up therefore drops it within `run_fast` + X + a few REF
cycles of its onset, about 1.4 µs (the logic case stuck_after_lock: 130 REF cycles), or sooner by an end stop;
one stuck before the flag's rise never raises it (stuck_detector).

sel_gen's block bench places six REF edges: in open windows 1 and 3 (the late one) and 8, where INJ must read
1; 100 ps after FB's rise in window 4 with Q made 400 ps late there, so that the window opens after REF's edge;
in window 5 with EN low; and at the window 7 pulse that the REF permit skips. The last three must read 0. The
same bench on the project's main line gives the SEL timing before the flip-flop (no REF edge falls in its power
span, so the power figures do not compare).

| figure (ngspice -b benches/blocks/sel_gen_tb.sp, 2026-12-23) | tt | ss |
|---|---|---|
| INJ 3 ns after the six REF edges, want 1 1 0 0 0 1 | 1 1 0 0 0 1 | 1 1 0 0 0 1 |
| INJ's fall, rise after REF's rise (ps) | 210, 182 | 297, 256 |
| window 4 opens after REF's rise (ps) | 299 | 337 |
| SEL's rise after FB's rise, with INJ / before (ps) | 112.3 / 109.3 | 147.8 / 144.3 |
| SEL's fall after P0's rise, with INJ / before (ps) | 154.1 / 151.8 | 196.5 / 193.4 |
| Q's rise after P0's rise, with INJ / before (ps) | 282.7 / 282.0 | 367.8 / 367.0 |

The ss deck is the tt deck with the ss models, res_high__cap_high, 105 C and 1.71 V, as its header says. At ss,
N = 8 the window's opening is the tightest (Design failures, 'Loop at ss, N = 8: the select window opens after
REF's edge'), and SEL now opens 3.5 ps later there. We have not run the loop at ss with it.

| GEAR bits | field | reset |
|---|---|---|
| [5:0] | same-sign decisions before the 1 LSB gear (`run_fast`) | 32 |
| [11:6] | injected REF cycles before the flag (`lock_cycles`) | 32 |
| [15:12] | 1 LSB decisions of one sign that the flag survives, in units of 8 (X / 8) | 12 |

SEL_EN rises on REF's rising edge, when the divider is still in reset, but falls only on REF's falling edge,
half a REF cycle away from any select window. A fall on the rising edge could cut a window between INA's and
INB's edges and put a short pulse on stage 1.

## N change

SEL is low through the change and the ring is never faster than the period in force (R2).

| change | sequence |
|---|---|
| 8 → 6 | load the band and A kept for N = 6 (band 0, A = 0 when none are kept), wait 200 ns, switch the modulus (the divider takes it at its terminal count), wait 2 REF cycles, search |
| 6 → 8 | switch the modulus, wait 2 REF cycles, search from the codes kept for N = 8 |

With codes kept for the new N the search is a local one (the kept band and A by count, the code, one band).
With nothing kept, or when the local search fails, every band is counted from band 0 upwards at mid code until
one is fast, the nearer of the last two is kept, and the code search follows (second review, case 4). The trim
kept for the new N is loaded at the change; with none kept the trim searches again after lock. The band, A and
trim of a lock are kept once its flag has risen, and again when N changes.

## Duty trim

A signed offset d (|d| ≤ 16) adds to F1, F2, F3 and R4 and takes 2d from R1 and F4, so the 90° tap's high time
moves by about 4·d·s while the period and P90's rising edge stay (R4). Where R1 or F4 has no room for 2d, R2
and R3 take the rest in equal shares, and the codes still sum to A for every A within 128…376 (R23). The search
steps d by 8, 4, 2, 1 and 1, each after 8 REF cycles. The codes take a new d at the next REF edge and
DUTY_HI is taken one edge before the step, so the comparator has its 60 ns to settle.

The duty bench holds A at a value given by `--at acode=A` (design review R23). The search then compares the bands
at that A and keeps the one whose period there lies nearest 10 ns / N, and the trim runs at the held A. We ran
`signoff sim mk/sweeps.toml duty --corner tt --at nmul=6 --at acode=A --samples 2` for A = 128 and 376, and the
same without `acode` for the searched A, on the drawn line, 2026-12-24. `signoff sim` takes no `--samples 1`, so
samples 1 and 2 ran together.

| tt, N = 6, samples 1 / 2 | A = 128 | A = 376 | A searched |
|---|---|---|---|
| band | 10 / 10 | 7 / 8 | 8 / 9 |
| A | 128 / 128 | 376 / 376 | 274 / 234 |
| band's code for 1666.7 ps | 103 / 156 | 368 / 336 | 274 / 234 |
| duty_untrimmed_pct | 48.240 / 48.428 | 48.189 / 48.618 | 48.165 / 48.485 |
| duty_trimmed_pct | 49.678 / 49.969 | 49.743 / 49.947 | 49.583 / 49.889 |
| trim_code | -16 / -16 | -16 / -14 | -16 / -16 |
| period_ps | 1670.443 / 1688.733 | 1662.384 / 1646.906 | 1675.622 / 1675.240 |
| trimmed_period_shift_ps | 19.955 / 13.616 | 5.542 / 3.652 | 13.065 / 13.841 |

The trimmed duty stays within 48 to 52% at both extremes. The trim ends at or near its stop of -16 in every run.
At A = 376 that is the case R23 names: R1 and F4 need 47 + 32 and hold 63, so R2 and R3 take 16 codes each
(12 at d = -14). At A = 128 a negative d only takes F1, F2, F3 and R4 down to 0 and R1 and F4 up to 48, so these
runs do not reach the clipped side there, which needs a positive d. The codes' sum holds in every run, but the
period does not. It grows by 3.7 to 20.0 ps after the trim, and by 13.1 and 13.8 ps at the searched A too, so the
shift is not the extremes' own. The likely cause, not probed, is that one LSB is not the same time on every edge
and at every code, which the trim assumes (R12).

`make sweeps` at 5cfc8f6 ran the duty bench at every corner, both N and five samples (`signoff sim mk/sweeps.toml
line_taps duty`, the drawn line, 2026-12-24; the runs at sf and fs with the period check of 7dd1bce). Trimmed duty
in %, least to largest of the five samples, with the untrimmed duty and the trim's codes:

| N = 8 / 6 | trimmed | untrimmed | d | period's move with the trim (ps) |
|---|---|---|---|---|
| tt, 8 | 50.11 to 50.49 | 49.01 to 50.28 | -16 to 2 | -0.6 to 14.7 |
| tt, 6 | 49.58 to 50.37 | 48.05 to 49.15 | -16 to -10 | 9.1 to 25.2 |
| ss, 6 | 49.80 to 50.38 | 49.13 to 50.68 | -16 to 10 | -3.7 to 13.4 |
| ff, 8 | 50.11 to 50.25 | 48.83 to 49.92 | -12 to -2 | 3.8 to 12.1 |
| ff, 6 | 49.08 to 50.28 | 47.37 to 49.20 | -16 to -12 | 6.2 to 21.4 |
| sf, 6 | 48.52 to 49.39 | 46.88 to 47.64 | -16 in all five | 12.2 to 27.7 |
| fs, 6 | 48.27 to 49.60 | 48.06 to 49.32 | -16 in all five | -1.3 to 8.9 |

Every trimmed figure lies within 48 to 52%. At ss, sf and fs, N = 8 the line reaches no 1250 ps (band_cover), so
there is no figure: the runs at sf and fs stop at the search's period check, and those at ss, which ran before the
check, found too few cycles in the window at 1450 ps. At sf and fs, N = 6 the trim ends on its stop of -16 in every
sample: the trim's range, 16 codes of about 0.1% of duty each, is used up there, and at sf the trimmed duty ends
only 0.5 to 1.4% above the row's lower limit. The period moves with the trim by up to
27.7 ps ('Design failures', the duty trim's period).

## Block models

`model/*.sv` are real-number models of the analog blocks, timescale 1 ps, each with assertions on its inputs
(`$error`, which the logic bench counts as a failure). Their parameters are to be fitted per corner from the
block benches; the line's defaults come from the fit T(b, 0) = T0 + K/(12 + b) of line_codes at tt (83 ps of
non-starved delay an edge), the divider's and the select window's delays from their block benches at tt, the
rest from the architecture's budgets.

| model | parameters | behaviour |
|---|---|---|
| `line_model` | `T_NS_R`, `T_NS_F`, `K_R`, `K_F`, `FINE`, `C0`, `DELTA_R`, `DELTA_F`, `TAP_PS`, `SCALE`, `RJ_PS`, `SEED` | each edge T_NS + K/((12 + b) + FINE·(C0 + b)·c/63) with its own code c, plus Gaussian jitter of RJ_PS rms; stage 1 takes INA while SEL is high; INB and INA one inverter each; taps offset by k·δ/4; `scale` (starved parts) and `ref_step` (added to INA's edges) may be moved while it runs |
| `div_model` | `T_CQ`, `T_MIN` | the Johnson counter of div_tspc, modulus taken at count N−1 or in reset |
| `sel_model` | `T_OPEN`, `T_CLOSE` | opens T_OPEN after P0's fall at count N−1 if REF was low then and both inputs are low; closes T_CLOSE after both have risen; INJ is SEL at REFB's fall |
| `bbpd_model` | `OFFSET_PS`, `APERTURE_PS`, `T_RESOLVE`, `SEED` | compares INA's and INB's rises inside a window; closer than the aperture the vote is random |
| `duty_model` | `TAU_PS`, `OFFSET` | two equal RC poles on DQS, compared on REF's rising edge |
| `dqs_model` | `T_R`, `T_F` | DQS's rise and fall delays |

## Logic bench

`benches/logic.py` runs one Icarus simulation a case of `tests/cases/logic`, with mdll_ctrl closed round the
models. Every case checks that no output is unknown from the third REF edge in reset on, that the codes sum to A
within 128…376, that P0 and DQS pulses stay above 40% of the period in force after the first lock, that every
count is within one cycle of the P0 edges in its window, and that lock never falls unless the case makes it.
At lock it checks the period against 10 ns/N (0.1%), the DQS duty after trim (50 ± 0.5%) and the registers.

Four cases test the lock flag's proof of injection (reviews R26 and R33):

- `free_ring_slow`: a warm start at the preset with the ring 0.5% slow and stage 1 never taking INA, so the ring
  runs free while the window and the detector work on. The count is live. The flag must not rise within 1000
  REF cycles, and the case fails unless that is at least 400 cycles past the cycle where the rule without
  injection (32 cycles in the locked gear) would have raised it. It would have at REF cycle 58.
- `stuck_detector`: EARLY stuck at its vote from the first sign alternation on, with injection working and a
  quarter of the fine range, so that the ring stays injected through the run. The flag must rise, then fall
  within `lock_cycles` + `run_fast` + X + 8 REF cycles (168) of the onset, and the fall must be counted.
- `injection_lost`: locked from the warm start, then INJ held low in every REF cycle with the ring still on
  frequency, so that neither the count nor an end stop can drop the flag. It must fall within 4 + 3 REF cycles
  (INJ taken on REF's falling edge, the run counted and the fall registered on rising ones), counted, and stay
  down for 300 cycles.
- `inj_forced_slow`: the ring free and 0.5% slow, INJ reading 1 in every REF cycle, so every count reads 254
  or 255 and INJ alone proves nothing. The flag must not rise within 1000 REF cycles.

Results (`signoff sim signoff/mdll.toml logic --out /tmp/lock/logic2`, 2026-12-23, 26 cases, failures = 0, 17 s of
one CPU):

| case | result |
|---|---|
| free_ring_slow | no lock in 1000 REF cycles; the old rule would have locked at REF cycle 58 |
| stuck_detector | lock 32 REF cycles after the onset, fall 130 cycles after it (limit 168), counted once |

On a copy with the new conditions taken out (no INJ or exact-count qualification, no stuck run), the logic bench
ran both cases by hand (2026-12-23): free_ring_slow failed 14 checks (the flag rose at 0.615 µs and kept falling
and rising), and stuck_detector failed with the flag falling 232 REF cycles after the onset. With the full fine
range the count dropped that copy's flag 130 cycles after the onset as well, which is why the case narrows the
fine range.

Measured with the logic bench before these two cases (24 cases, 20 s of one CPU on this machine, 2026-12-22): lock 3.9 to 5.2 µs after
reset with the search (0.6 µs on the preset path); the N change relocks in 0.9 to 1.0 µs from kept codes, and in
5.0 to 17.0 µs when every band is counted from the slow side (17.0 µs when band 28 is reached from band 0); the unreachable lines set `range_err` 5.0 and
5.5 µs after reset.

## The logic in the transistor loop

The loop bench co-simulates mdll_ctrl through `mdll_cosim` (d_cosim on Icarus). The wrapper now takes INJ and
the divider's Q and Johnson state from mdll_core (its ports INJ, DIVQ and DJ0 to DJ3) at the ring's rate, and the
count's loss of lock is live (OVR[3] count_off = 0). The trim stays held at 0 and DUTY_HI tied low, since the
static phase error is specified untrimmed. The input vector is 31 bits and the outputs stay in three ports of at
most 32 bits.

One run at tt, N = 8 (`signoff sim signoff/mdll.toml loop --corner tt --at nmul=8 --out /tmp/lock/loop_tt8`,
2026-12-23), against the CI of 02c8293 before the change:

| figure | this run | CI of 02c8293 |
|---|---|---|
| locked | 1 | 1 |
| lock flag's rise (ns) | 400 | 420 |
| lock drops after the first rise, 50 ps step included | 0 | 0 |
| static phase error (ps) | 7.38 | 10.59 |
| replaced cycle p-p (ps) | 16.385 | 18.42 |
| settle, transistors / model (ns) | 435.4 / 475.0 | |
| settle mismatch (%) | 9.09 | 2.06 |
| supply power (mW) | 4.482 | 4.47 |
| short pulses | 0 | 0 |
| period (ps) | 1250.024 | |

The start was band 13, A = 230, fraction 14 (the model's start at the lock code found on the line).

To separate the logic from the rest we ran the same deck by hand on the same day as a control
(`ngspice -b loop_ctrl.sp` in /tmp/lock/ctrl, 2026-12-23): the logic of the main line built from its sources,
INJ left out, the divider's inputs tied low and the count's loss of lock off, as before this change, with the
same netlists (sel_gen with its flip-flop). Its record, read with the loop bench's own functions, gave the lock
flag's rise at 400.0 ns, no fall, A from 230.44 at the rise to 213.06 at the end, and a settling of 465.4 ns
(2.0% from the model's 475). Our run gave 400.0 ns, no fall, 230.06 to 212.94 and 435.4 ns. So the new rule did
not delay the flag here (no missing INJ and no count other than 256 restarted its span), and the 20 ns against
the CI come from the netlist or the day's start, not from the rule. The accumulator's rules are the same in both logics, and the 30 ns of settling between the
two runs are three REF cycles of decisions that moved with the time points (Design failures, faster time-step
options).

| ngspice run of the loop deck (loop.log, rusage) | elapsed s | accepted points | rejected points |
|---|---|---|---|
| this change: INJ, Q and DJ0 to DJ3 into d_cosim | 1350.6 | 150098 | 40853 |
| control: those inputs tied low | 1224.5 | 150372 | 40799 |

Both runs had one thread each beside other runs on the machine. The ring-rate inputs cost about 10% of the
deck's run (2.1 minutes) at almost the same time points, so the cost is d_cosim's event handling and not the
solver. The whole bench, with the model's start, took 26.9 minutes of wall time against the 36.9 CPU-minutes of
the earlier run at tt, N = 8 on another day. The machine's speed moves by about two between days, so only the
control compares.
