# The loop's model

The model closes the loop around `mdll_ctrl` with a real-number SystemVerilog model of each block
(`model/*.sv`, run in Icarus by `benches/model_tb.sv`). The `model` bench measures the blocks at the corner
on transistors, fits the models to them, runs the model and estimates random jitter. Every figure it prints comes
from that run at that corner; nothing is shared between runs.

## Line

Each edge of a stage is a non-starved delay plus a starved one that falls with the current of its edge:

    d(e, b, c) = D_e + K_e / (12 + b + G (c0 + b) (c / 63)^q(b))

where e is the rising (R) or falling (F) output edge, b the band and c the edge's 6-bit code. The band current is
(12 + b) units and the fine legs add G (c0 + b) units at full code. The fine current bends over the code: its
exponent q goes linearly from p at band 0 to p31 at band 31. At tt it is close to 1 in every band. At fs the legs
of the high code bits deliver far less than their share in the high bands (the delay-cell note's NMOS leg
switches, cold), and band 30 moves 14.4 ps from A = 0 to 100 and only 15.1 ps from 100 to 504. Stage 1 also
carries the extra inverter INB and its input branch, so its edges get S_e + Q_e / (12 + b + ...) on top. The
ring's period is the sum of the eight edge delays.

The bench runs the free ring at bands 0, 16 and 31 with A = 0, 64, 252 and 504, and reads every stage's rising
and falling delay from the taps. D and K of each edge come from linear least squares inside a grid over G, c0, p
and p31; S and Q of stage 1 come from its residuals. These runs use 20 ps steps, which lengthen the period by
about 1%, so the period at the model's lock point is measured again with fine steps (5 ps) and the fit is
shifted to it. The model bench then shifts it once more, to the line alone at the fit's code in the band where the
model's own search locks ('Gain and calibration').

In `line_model`, D, K, G, c0, p and p31 are T_NS, K, FINE, C0, FINE_EXP and FINE_EXP31; S (with half the
calibration each) is DELTA; Q is Q1.

## Gain and calibration

The model's line is the fitted equation and nothing else. Its gain (period change an LSB) is the fit's at the
code where the model runs, and no figure of the transistor loop's lock point enters it. The one correction is a
shift of the whole period (T_cal, carried by DELTA), set by the line alone on 5 ps steps at a code the model
itself chooses:

1. Search. The model runs from reset with the preset codes, through its count search (`search_band`). The
   search counts the free ring, which the injection excess does not touch, so this run needs no excess.
2. First shift. The line alone runs at the fit's code for the REF period over N in the band the search kept,
   and the fit is shifted to it.
3. Again. The count resolves 0.4% at N = 8, so two bands can lie about equally near, and the fit is a few ps off
   in a band it was not shifted in. The search therefore runs again after the shift, up to three times, until it
   keeps the band the fit was shifted in. At tt, N = 8 it went 13, 12, 13: shifted in band 13 it keeps 12 (the
   fit runs band 12 about 3.4 ps fast there), and shifted in 12 it keeps 13. Where it goes back to a band already
   shifted in, the bench keeps the band whose code for the target lies nearest mid code, which is the search's
   own rule, and says so in a note.
4. Last shift. From the first shift's run, one step on the fit's gain, one secant step on the line alone and a
   step on the line's gain over A +- 16 find the code where the line alone runs at the REF period over N
   (`line_code`). The line alone runs at that code, and the fit is shifted there. The fit's own lock point
   without injection is then the line's. A shift at the fit's first code is not enough where the fit's gain is
   poor: at fs, N = 6 the fit's code in band 9 was A = 145 and the line's 186, and the model locked at 232.

The bench prints the fit's gain and the line's over A +- 16 about the search start (`fit_gain_ps_lsb`,
`line_gain_ps_lsb`), but the model does not take the line's. Where the two differ, the model's settling after a
step differs from the transistors' as the loop's gain does. At tt, ss and fs, N = 8 they agree within 8%, at
tt, N = 6 within 16%. At fs, N = 6 the fit's gain is about half the line's in band 9 (0.18 against 0.34 ps
an LSB), which this change leaves as it is.

## Injection excess

In a REF cycle with injection the transistor ring's cycles do not add up to N free cycles at the same code. The
cycle after the injected edge and the one that holds REF's falling edge run long (at fs, N = 8 by 9.5 and 4.5 ps
in the loop's run, 'Design failures'), and the injected edge has its own delay from REFB. We call the sum the
injection excess. The detector reads zero where N free periods plus the excess make the REF period, so the
transistor loop locks where the line alone runs the excess over N faster than the REF period over N.

`line_model` carries it cycle by cycle after the injected edge: INJ_EXCESS_K0 to K7 (cycle 0 the replaced one,
1 to N - 1 the free ones after the injected edge), each with its change a unit of A (INJ_SLOPE_K0 to K7) about
the code INJ_EXCESS_A (A being the sum of the eight edge codes), for the N of INJ_N. Cycle k's excess goes on
stage 1's falling edge in that cycle; the replaced cycle's goes on the one before the INB edge that the
injection replaces, so the detector sees it as on transistors. Until review R34 the model took the single excess
on the first free cycle: the detector's zero was the same, but the replaced cycle ran as long as the others, so
the model's static phase error and replaced cycle were not the transistors'.

The bench measures it where the fit was shifted last (`excess_ps`): mdll_core with its codes held there and no
logic (the injected deck, 5 ps steps, INB - INA over 2 REF cycles after the first two windows). The excess is
that INB - INA plus the REF period, less N periods of the line alone at the same code (the shift's own run). It
does not include the detector's flip, which the detector model carries. Where that excess puts the model's own
lock code on the fit 8 LSB or more away, the bench reads the excess there too (the line alone and the injected
deck once more) and takes a straight line in A between the two codes, each cycle's excess likewise.

The same injected deck reads P0's rising edges too. Over the same REF cycles it gives each cycle's length less
the line-alone period (`inj_cycle0_excess_ps` ...), averaged. The replaced cycle runs from the P0 edge before the
injected one to where the free ring's would have come: the injected edge plus that cycle's INB - INA. The cycles
then add up to the single excess but for the deck's own settling: the bench stops with an error where their sum
(`inj_cycle_sum_ps`) and the single excess differ by more than 0.5 ps plus the spread of INB - INA over the REF
cycles read. The model's lock run then gives its static phase error and replaced cycle over its 32 REF cycles
after the lock flag (`model_spe_ps`, `model_replaced_pp_ps`, the loop bench's definitions of spe_ps and dj_pp_ps),
and the same with the single excess on the first free cycle (`model_lump_*`).

Figures of `signoff sim signoff/mdll.toml model --corner tt --at nmul=N` on commit b37b7db (2026-12-25, the
drawn line), against the transistor loop on the drawn line (review R34):

| figure (ps) | tt, 8 | tt, 6 |
|---|---|---|
| injection excess, `inj_excess_ps` | 5.97 | -8.50 |
| cycle 0 (replaced) | -18.40 | -16.51 |
| cycle 1 | 15.55 | 0.07 |
| cycle 2, 3 | -0.31, -0.30 | -0.41, 8.93 |
| cycle 4, 5 | 9.76, -0.19 | -0.30, -0.31 |
| cycle 6, 7 | -0.19, -0.18 | |
| sum of the cycles | 5.73 | -8.53 |
| model's static phase error, per cycle / single excess | 21.95 / 1.27 | 15.61 / 4.19 |
| model's replaced cycle p-p, per cycle / single excess | 35.80 / 8.10 | 26.10 / 12.20 |
| transistors' spe_ps / dj_pp_ps | 23.04 / 43.98 | 24.24 / 36.27 |

At tt, N = 8 the sum falls 0.24 ps short of the single excess (INB - INA spread 0.38 ps): the replaced cycle to
the free ring's edge holds within 0.04 ps over the two REF cycles read while INB - INA still falls. The long
cycle that holds REF's falling edge is cycle 4 at N = 8 and cycle 3 at N = 6; at N = 6 the first free cycle does
not run long. The model's static phase error still falls short of the transistors' at N = 6 (15.6 against
24.2 ps); why is not yet known (the deck runs with INB - INA at -9.5 ps, the locked loop near zero). Each injected deck took under a minute; we
did not try a smaller deck of line, ref_buf, sel_gen and divider, which could save only part of that.

On the line after review R30 and R31, with the lock flag's 32-decision rule (CI of 2de291a, 2026-12-25, the loop
bench's model part against its transistor deck at each point with a band):

| point | tt, 8 | tt, 6 | ss, 6 | ff, 8 | ff, 6 | sf, 6 | fs, 6 |
|---|---|---|---|---|---|---|---|
| model's injection excess (ps) | 2.79 | 1.21 | 3.57 | 0.27 | 0.49 | 3.38 | 2.40 |
| model's spe / transistors' (ps) | 7.21 / 6.86 | 5.24 / 4.95 | 7.40 / 8.11 | 2.34 / 4.20 | 4.64 / 4.61 | 6.80 / 6.14 | 6.08 / 8.52 |
| model's replaced cycle / transistors' (ps) | 13.4 / 13.7 | 9.8 / 13.9 | 12.0 / 16.0 | 8.7 / 12.3 | 9.6 / 36.0 | 15.8 / 17.5 | 11.1 / 15.2 |

The static phase errors now agree within 2.5 ps at every point; the transistors' replaced cycle at ff, N = 6 is
not in the model (36.0 against 9.6 ps), not yet split by cycle.

How much it moves with the code:

| corner, N, band | A, excess (ps) | A, excess (ps) | slope (ps an LSB) | of period over the pull-in |
|---|---|---|---|---|
| tt, 8, 13 | 195, 1.9 | 229, 3.7 | 0.05 | 0.01 ps over 2 LSB |
| ss, 8, 30 | 179, 99.8 | 218, 107.7 | 0.20 | 1.2 ps over 48 LSB |
| ss, 8, 27 | 250, 100.7 | 303, 111.0 | 0.19 | 1.5 ps over 60 LSB |

The tt figure at A = 195 and the band 30 figures at ss come from the loop bench's own injected decks (`loop` at
tt and ss, N = 8, commit 83f7b24, 2026-12-23, less the flip of -0.15 ps), the others from the model bench on this
branch. At tt the slope does not matter. At ss it does, which is why the second reading exists.

## Search start and the model's lock

For the transistor loop's start the bench gives where the count search leaves it (`search_start`): the band the
model's search kept, and the code of the last shift, where the line alone runs at the REF period over N in that
band. The fraction is 0.

The model then pulls in from that start as the transistors must (`model_lock`): warm, in the 1 LSB gear, trim
held at 0, to the lock flag and 32 REF cycles more. Its lock code (`model_lock_band`, `model_lock_a`, the mean of
A + frac/16 over those cycles) is compared with the transistors' in period, on the fitted line
(`model_lock_period_ps`; `period_ps`). The settling run (`settle_run`) starts from the same start. The bench
prints these before the bandwidth sweep, so that a failed sweep leaves them.

Figures of `signoff sim signoff/mdll.toml model --corner C --at nmul=N` (2026-12-23): tt and fs, N = 6 and tt,
N = 8 on commit 625cc35 (the second excess reading changes nothing there, the pull-in being under 8 LSB), ss and
fs, N = 8 on commit fe2e9d5. Codes are band, A; gains in ps an LSB over A +- 16 about the start.

| figure | tt, 8 | tt, 6 | ss, 8 | fs, 8 | fs, 6 |
|---|---|---|---|---|---|
| search's band (runs of the search) | 13 (3) | 2 (2) | 27 (2) | 29 (2) | 9 (2) |
| search start and shift: line alone at T / N | 13, 229 | 2, 308 | 27, 250 | 29, 355 | 9, 186 |
| line alone there (ps) | 1249.94 | 1666.76 | 1250.14 | 1250.00 | 1666.73 |
| INB - INA on the injected deck (ps) | 3.21 | -0.13 | 101.76 | 15.24 | 6.67 |
| injection excess, `inj_excess_ps` (ps) | 3.71 | -0.69 | 100.67 | 15.27 | 6.30 |
| second reading: A, excess (ps) | | | 303, 110.97 | 417, 15.78 | |
| slope (ps an LSB) | 0 | 0 | 0.194 | 0.008 | 0 |
| fit's gain / line's gain | 0.377 / 0.351 | 0.370 / 0.319 | 0.250 / 0.268 | 0.0324 / 0.0331 | 0.182 / 0.343 |
| model's lock, `model_lock_a` | 13, 230.58 | 2, 308.57 | 27, 309.97 | 29, 420.58 | 9, 191.97 |
| its period on the fit (ps) | 1249.24 | 1666.49 | 1235.79 | 1248.00 | 1665.45 |
| lock flag after release (ns) | 425 | 415 | 1005 | 1065 | 465 |
| settle_ns, 50 ps step | 465 | 505 | 615 | 2155 | 745 |
| lock with search and trim (lock_us): band, A | 12, 288.92 | 2, 309.03 | 27, 310.17 | 29, 421.56 | 9, 193.14 |
| lock_us (us) | 4.165 | 4.665 | 4.385 | 5.495 | 4.415 |
| bw_mhz (MHz) | 0.318 | 0.395 | 0.337 | 0.040 | 0.075 |
| rj_ps (ps) | 6.467 | 6.264 | 4.137 | 7.051 | 7.066 |
| CPU-minutes of the run | 5.6 | 5.5 | 6.6 | 7.0 | 5.7 |

The excess pulls the model's code from the start by its share: about 1 LSB at tt, 60 LSB at ss and 66 LSB at
fs, N = 8, where band 29's fast end moves 0.033 ps an LSB. There the 50 ps step moves A by some 190 LSB, hence
the model's 2155 ns. Two readings tell how near the model comes to the transistors by the blocks alone: the
injected deck at the second code read INB - INA of 0.08 ps at ss (A = 303) and -0.12 ps at fs (A = 417), within
0.2 ps of the detector's flip, so the transistors' detector reads zero there. The model locks 7.0 LSB above that
at ss (1.7 ps of period on the fit, whose gain is 7% low over the 60 LSB from its shift) and 3.6 LSB above at fs
(0.12 ps). At fs, N = 6 the search start moved from A = 145 (the fit's code) to 186 with the last shift, and the
model now locks at 192 instead of 232. The runs took 5.5 to 7.0 CPU-minutes, against 4.4 to 5.5 before, two or
three side by side with other runs beside them; the N change (`model --corner tt`, no N) took about 2.

Against the transistors (`signoff sim signoff/mdll.toml loop --corner C --at nmul=8` on commit 83f7b24,
2026-12-23, each started where that commit's loop bench starts, near its own lock code). The model is built from
the block figures of the same corner, shifted and its excess read as the bench does but in the transistors' band,
and started at the same code (tests/test_model_patch.py, which holds the figures and names their runs). Periods
are on the fitted line.

| corner | transistors' start | transistors' lock | model's lock | apart (ps) | fine exponent 0.05 low | no excess |
|---|---|---|---|---|---|---|
| tt | 13, 231 | 228.56 | 230.11 | -0.68 | 2.84 ps | -0.20 ps |
| ss | 30, 222 | 226.75 | 223.97 | 0.41 | 2.96 ps | 13.88 ps |

The unpatched model lies within 1 ps of period at both. A fine exponent one step of the fit's grid low fails at
both. The model without the excess fails at ss, and at tt it cannot, the excess there being worth 0.46 ps of
period. The ss model is shifted at the fit's code (A = 179), not at the line's, since that run held no line-alone
run at the line's code. With the excess at A = 179 alone, the model locked at 220.2, 1.6 ps from the
transistors, which is what the slope fixed. No transistor run from the search start (the loop bench's start at tt, review
R27) was made here.

## Other blocks

| parameter | from |
|---|---|
| PD_OFFSET_PS, PD_APERTURE_PS | bbpd_sa with single edge pairs 0.3 ps apart near the flip (40 ps ramps); the aperture is the sweep's step there |
| DQS_TR_PS, DQS_TF_PS | a tap buffer driving dqs_buf into 0.5 pF at the period in force |
| SEL_OPEN_PS | sel_gen with Q and EN high, FB three stages after P0: P0's fall to SEL's rise, measured signed; a window that opens before P0's fall is printed and the model keeps its default, since its select model opens a delay after P0's fall |
| DIV_TCQ_PS, SEL_CLOSE_PS, DUTY_TAU_PS, DUTY_OFFSET, TAP_PS, REFBUF_PS | the block models' defaults, not measured by this bench |

## Runs

- Lock (`lock_us`): from the release of reset with the preset band 16 and A = 252, through band search, fine
  acquisition and duty trim, to the lock flag.
- Bandwidth (`bw_mhz`): after lock, the starved delay of every edge is modulated by a sine whose amplitude is one
  LSB of period step at the code where the lock run's own search locked (`searched_band`, `searched_a`). The
  search keeps the band whose count at mid code lies nearest, which at fs, N = 8 is band 29 near A = 370, not
  the loop's start in band 30. The code's correction is read as the fitted period of each REF cycle's A, and the
  residual (disturbance plus correction) is fitted to the sine over whole periods, with an offset and a linear
  drift, since at fs the code still pulls in slowly after the trim's last step. The bandwidth is the frequency
  where the residual reaches -3 dB of the disturbance, interpolated on a log scale between 0.025, 0.05, 0.1, ...
  MHz. The line carries seeded random period noise (each edge with the rms of `model_edge_jitter_ps`, from the
  jitter estimate's white part) and REF 0.3 ps rms.
- N change (`mode_glitches`, `mode_relock_failures`): locked at N = 8, CTRL is written to N = 6, and after the lock
  flag rises again, back to N = 8. Every tap and DQS is watched from the first write to 1 us after the last relock;
  a high or low time under 40% of the period of the N in force is a glitch. A change that does not end in lock
  within 40 us is a relock failure.
- Settling (`settle_ns`): started warm from the search start (as the transistor loop starts) and locked with
  the trim held at 0 and no random noise (as on transistors), the detector's reference input is delayed by 50 ps.
  Settling is the time from the step to the first REF cycle from which the accumulator (A + frac/16, in LSB,
  sampled once a REF cycle) stays within 2 LSB of its new mean for 32 cycles; the new mean is that of the run's
  last 32 cycles. The loop bench applies the same definition (`model/settle.py`) to its transistor run and
  compares.
- N change: this run has no N of its own, so it measures no injection excess, and its model runs with none.

## Random jitter (an estimate)

ngspice's devices are silent in a transient, so `rj_ps` is built from device noise and the impulse sensitivity
function (ISF) of the running line at its lock point.

- ISF: 30 kicks of 0.5 fC (20 ps triangles) into stage 2's starved node, one a cycle, each a thirtieth of a cycle
  later in phase, in one transient at T/200 steps. The shift of the next P0 edge against the unkicked period gives
  h = shift / charge. Each kick is weighted by its share of the cycle. The kicks are spaced by the period of a
  short run of the same line (eight cycles at the same step), since the fitted period is about 1% off and a 1%
  error moves each kick by a third of its spacing, so 30 kicks then cover only 70 to 76% of the cycle. The
  estimate fails when two neighbouring kicks lie more than two spacings apart.
- Noise: `.noise` (default solver) with the starved node held by a source at its two rest levels and at mid-swing,
  with the stage's input high (pull-down driving) and low (pull-up driving); the source's current is the output.
  Device contributions split the noise into the stage's own and the bias generator's, which is common to all
  stages.
- Rate: the timing x of the line drifts as dx/dt = h(t) i(t). Each kick takes the noise of its nearest bias point.
  Own noise enters as (mean of |h| sqrt(S(f)))^2 plus the rest of its power at f0, four stages in power; bias noise
  adds in amplitude over the stages and both edges, an upper bound.
- Loop: dx/dt is high-passed by the bang-bang loop (first order at `bw_mhz`), and the phase restarts at every
  injected edge, which weights x by 2 (1 - sin(2 pi f T) / (2 pi f T)) with T the REF period. REF's 0.3 ps rms is
  added in power. The figure integrates 10 kHz to 50 MHz; `rj_no_injection_ps` is the same without the reset, an
  upper bound that credits the injection with nothing.
- Parts: `rj_own_ps`, `rj_bias_ps` and `rj_ref_ps` are the same integral with one source alone, and they add up
  to `rj_ps` in power (`rj_parts_ps`; the bench fails beyond 1%, the log interpolation of a sum not being exact).
  Each device's noise is split into its 1/f part (ngspice's `.1overf`) and the rest, which is white
  (`rj_own_flicker_ps`, `rj_own_white_ps`, `rj_bias_flicker_ps`, `rj_bias_white_ps`). Flicker and white of a
  group do not add up exactly, since each enters by its amplitude summed over the cycle, but each rules its own
  end of the band. The kit's resistors list no contribution, so what the devices leave of the total counts as
  bias white.

## Figures

Each column is `signoff sim signoff/mdll.toml model --corner C` on 2026-12-22 (one run at each N and one with no
N, the N change); tt, ss and ff ran with 40 kicks, fs and sf with 30. N = 8 / N = 6. A run at one N took about
2 minutes (grid, jitter runs, blocks and Icarus) and the N change's run about 1.3 minutes on this machine with other
runs beside it (sf); the three runs of a corner took 5.3 to 7.7 CPU-minutes.

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| rj_ps, estimate (ps) | 10 (7 stretch) | 3.9 / 20.8 | 4.9 / 18.3 | 4.2 / 12.8 | 5.8 / 3.7 | 6.6 / 6.2 |
| lock_us (us) | 10 | 3.90 / 4.13 | 3.90 / 4.14 | 3.97 / 4.68 | 3.90 / 5.07 | 4.16 / 3.90 |
| bw_mhz (MHz) | 2 | 0.96 / 0.34 | 0.78 / 0.39 | 0.91 / 0.33 | 0.84 / 1.11 | 0.21 / 0.36 |
| settle_ns, 50 ps step (ns) | | 455 / 425 | 445 / 435 | 405 / 465 | 445 / 435 | 695 / 615 |
| trim at lock (codes) | | -6 / -4 | -2 / not recorded | -2 / -4 | -16 / -16 | -16 / -10 |
| model_edge_jitter_ps (ps) | | 0.39 / 1.21 | 0.33 / 1.12 | 0.42 / 0.85 | 0.33 / 0.36 | 0.36 / 0.57 |
| mode_glitches, mode_relock_failures | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The rj_ps row above came before the ISF's kicks were spaced by the measured period. Those runs sampled 70 to 76%
of the cycle: at N = 8 they missed the pull-up edge's sensitive window, and at N = 6 one kick took a sixth of
the cycle's weight, which made N = 6 read 2.5 to 3 times N = 8. With the measured spacing the model bench gives
(ps, `signoff sim signoff/mdll.toml model --corner C --at nmul=N`, 2026-12-22, one run each):

| N | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 8 | 6.43 | 4.67 | 6.26 | 5.14 | 6.53 |
| 6 | 7.04 | 6.83 | 7.18 | 7.03 | 7.53 |

The limit holds at every corner and N. The bias generator's part rules (5.4 to 6.6 ps of 6.3 to 7.5 ps at tt,
ff and fs), and most of it is the white noise of its beta-multiplier core on the DAC's gate line. The attempts'
note on the jitter row has the breakdown and the attempts at it. The model's period noise comes from the same
estimate, so bw_mhz and model_edge_jitter_ps moved as well (tt, N = 6: 0.60 MHz and 0.67 ps; N = 8: 0.87 MHz
and 0.46 ps). At sf and fs the duty trim ends at its stop (-16) at N = 8, which the duty bench judges on
transistors.
