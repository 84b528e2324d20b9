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
about 1%, so the period at the model's lock point is measured again with fine steps (5 ps, or the jitter run's
T/200) and the fit is shifted to it.

In `line_model`, D, K, G, c0, p and p31 are T_NS, K, FINE, C0, FINE_EXP and FINE_EXP31; S (with half the
calibration each) is DELTA; Q is Q1.

## Lock code on the line

The model's line has no injection, and the fit is a few ps off near any one code, so the code where the model
locks is not where the transistor loop locks. For the loop's warm start, and for the model runs that are compared
with it, the bench finds that code on the line itself (`loop_code`):

1. Band. The two bands whose fitted range puts the target farthest from either end are run alone at A = 0
   (5 ps steps), the fit is shifted to each measured slow end in turn, and the band whose range then puts the
   target farthest from either end is kept.
2. Injection. mdll_core runs with its codes held at the fit's code in that band (no logic; the divider and the
   select window released on a REF edge, as the logic releases them; 5 ps steps), and INB - INA at the detector
   is read over 2 REF cycles after the first two windows. The cycle after the injected edge and the one that
   holds REF's falling edge run long, so the loop locks where the line alone runs faster than the REF period
   over N. The line alone's aim is its period at that code less (INB - INA - the detector's flip) / N.
3. Code. One step on the fit's gain and one secant step on the line alone towards the aim, the line's gain
   measured over A +- 16 (5 ps steps) and a step on it. The injected deck runs again at that code, and its
   INB - INA sets the last correction on the same gain.
4. Model. The fit's G is scaled so that its gain over the same span is the line's, and the fit is shifted so
   that the model locks at that code.

The loop bench runs every step. The model bench, at one N, skips the injected decks (about 4 minutes) and aims
the line alone at the REF period over N, so its lock code lies the injection's share away from the loop's
(about 30 LSB at fs, N = 8). It prints the fit's gain before the scaling (`fit_gain_ps_lsb`), the line's
(`line_gain_ps_lsb`) and the model's after it (`model_gain_ps_lsb`), with the code's other figures (`code_*`).
The model's start and step runs begin warm at that code, as the loop bench's logic does.

The fit's gain against the line's, over A +- 16 about the code (ps an LSB, branch fsfit, 2026-12-23; model
runs `signoff sim signoff/mdll.toml model --corner C --at nmul=N --out /tmp/fsfit/m4_CN`, loop runs
`... loop ... --out /tmp/fsfit/l_CN`, which aim with the injection's share):

| corner, N | bench | band, A | fit | line |
|---|---|---|---|---|
| fs, 8 | model | 30, 94.3 | 0.102 | 0.090 |
| fs, 8 | loop | 30, 127.1 | 0.093 | 0.082 |
| fs, 6 | model | 10, 83.7 | 0.218 | 0.401 |
| fs, 6 | loop | 9, 191.2 | 0.171 | 0.268 |
| tt, 8 | model | 13, 228.9 | 0.377 | 0.351 |
| tt, 8 | loop | 13, 230.1 | 0.377 | 0.351 |

Before the bend was fitted, the fit gave 0.11 ps an LSB at fs, N = 8 (band 29, A = 245) where the line moves
0.031. With the bend the fit holds band 29 and 30 within about 1 ps from A = 64 up, but it still misses the low
bands at fs by a factor of up to 1.8 (band 9 and 10), so the model takes the line's gain through G at the code.

On 20 ps steps the injected ring's plain cycles ran about 2 ps longer than in the loop bench's run at the same
code (tt, band 13, A = 229), which moved INB - INA by about 20 ps. On 5 ps steps they ran within 0.3 ps of the
loop's, and INB - INA read +3.2 ps, which puts the lock at A = 230.1 against the loop's 229.4 (the loop bench at
tt, N = 8 in the CI of 9c7d400).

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
- Settling (`settle_ns`): started warm at the lock code on the line, as the loop bench starts, and locked with
  the trim held at 0 and no random noise (as on transistors), the detector's reference input is delayed by 50 ps.
  Settling is the time from the step to the first REF cycle from which the accumulator (A + frac/16, in LSB,
  sampled once a REF cycle) stays within 2 LSB of its new mean for 32 cycles; the new mean is that of the run's
  last 32 cycles. The loop bench applies the same definition (`model/settle.py`) to its transistor run and
  compares.
- Start point (`benches/model.py: start_point`): the band, A, fraction bits and detector phase where the model
  holds lock with the trim at 0, started warm at the lock code on the line, for the loop bench to start from.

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
