# Delay cell: design note

The line's delay element, `blocks/dcell.sp`, starts from the fully programmable switched-current-mirror cell of
'Digitally Controllable Delay Element Using Switched-Current Mirror' (Kobenge and Yang), published at 0.18 um and
1 V. This note records what changed for SKY130 at 1.8 V and why, with the numbers behind each change. Figures name
the run that made them: 'ring deck' is a scratch 4-stage ring (stage 1 behind an inverting front end, 4 fF on each
stage output, ideal bias sources), 'line_codes' is the project's line bench.

## Kept from the paper
- A current-starved input inverter driving a Schmitt output stage; two separately coded edges.
- Binary-weighted PMOS control legs, one 6-bit code for the rising edge (R) and one for the falling edge (F), summed
  with a fixed current into a mirror diode whose output device starves the edge. The legs are identical unit
  devices with m = 1, 2, 4 ... 32, so their weights are exact at every corner (the kit's models are binned by
  width: an output device of W = 2 um copied 1.6x, not 4x, the current of its W = 0.5 um diode).
- Monotonic by construction: more code is more current and a shorter edge.

## Changed, and why
1. **Band current.** The fixed current of the paper (its M3) becomes the band current, (12 + BAND) units from
   bias_beta through VBN, copied into both edges' diodes; stage 1 scales it by KF (below). The fine legs sit on
   VBPF, whose unit current is (c0 + BAND) u / 416 with c0 = 3, so the fine step tracks the band (review R7).
2. **Switches on the drain side (departure, open).** The paper puts the input switch at the mirror device's source.
   Built that way, the cell could not run a 4-stage ring at 800 MHz: with the mirrors forced fully on, the ring
   deck measured 1594 ps (the first cell) and 1518 to 1819 ps for three later source-switched variants, against
   660 ps with the switches between v1 and the mirror drains. With the switch open, the idle mirror device's source
   node follows its gate less a threshold and is dumped into v1 at the next edge through the device's gate-source
   capacitance; the switch drop also comes off the mirror's V_GS. Tying the diode's source to the switched node,
   as the paper does, removes the drop but lets the diode node drift while the switch is open: rising and falling
   edges then differ by about 100 ps (ring deck). The specification's source-switched mirror therefore stays open
   on the pending list.
3. **Output stage.** The paper's 6-transistor Schmitt, sized for 1.8 V from its switching-threshold equations,
   is kept as a minimum-size core, with a plain inverter in parallel (below).
4. **Mirror lengths.** Mirror and starving devices are at 0.3 um (twice the minimum), fine legs at 1 um; only
   switches are at the minimum. At 0.15 um the mirror devices left saturation in the second half of the v1 ramp
   and band 31's fine range halved (102 against 204 ps, ring deck, tt).
5. **Decoupling.** Each edge's diode node has a 25 um2 MOS capacitor: it holds the node against the kick through
   the output device's gate-drain capacitance and filters the skew of the 48 code bits (review R9).

## Schmitt thresholds at 1.8 V
The paper's switching thresholds, with alpha = sqrt(k18/k13) and beta = sqrt(k17/k16):

- V_H = (alpha VDD + V_TN) / (1 + alpha)
- V_L = (VDD - |V_TP|) / (1 + beta)

The paper chose alpha = 0.25, beta = 1 for V_L = 0.2 V and V_H = 0.7 V at 1 V. At 1.8 V, with V_TN about 0.6 V
(the stacked device's source sits above ground) and |V_TP| about 0.45 V, the condition V_H + V_L = VDD that
keeps the skewed corners from moving t_R - t_F (review R6) is met by alpha = 1 and beta = 0.65 (k18 = k13:
both 0.42 um; k17 = 0.42 k16: 0.42 against 1 um):

- V_H = (1.8 + 0.6) / 2 = 1.2 V, V_L = (1.8 - 0.45) / 1.65 = 0.82 V, V_H + V_L = 2.0 V.

A 6T stage this size alone, loaded by the next stage, took 70 ps from v1 crossing its threshold to OUT crossing
mid-rail (ring deck, tt): the stack's middle node must slew about 0.7 V against the feedback device before the
output moves, and the full-size 6T doubled the non-starved delay. A plain inverter (N 2, P 5.2 um) in parallel
sets the speed and pulls the thresholds together: measured V_H = 0.896 V and V_L = 0.837 V at tt, 0.901 V and
0.822 V at ss (V_H + V_L = 1.73 V); the hysteresis is about 60 mV. This is a departure from the paper's wide
hysteresis; it is listed as open.

## Mirror lengths from the threshold-mismatch relation
sigma(dI/I) = 2 A_VT / (sqrt(WL) (V_GS - V_T)), with A_VT from the kit mismatch bench
(`benches/blocks/avt.py`, 600 samples a size, tt): NMOS 11.7 mV um at 1 x 0.15 um, 7.2 at 1 x 0.5, 5.9 at 2 x 1,
5.0 at 4 x 2 (the kit's NMOS mismatch has size factors); PMOS 8.3 to 8.5 mV um from 1 x 0.5 up, 7.0 at
1 x 0.15. The bench also measured a mirror pair directly: at 60 uA, sigma(dI/I) = 16.9% for NMOS 1 x 0.15,
3.4% for NMOS 1 x 0.5 and 5.2% for PMOS 2 x 0.15; the square-law form overestimates at short L (it assumes
g_m/I_D = 2/(V_GS - V_T)), and g_m/I_D from the model agrees within 10%.

For the edge mirrors (output 3 units of W 3 x L 0.3 against a 1-unit diode, V_GS - V_T about 0.3 V, A_VT about
8 mV um): sigma(dI/I) = 2 x 8 / (0.95 x 300) = 5.6% a unit pair, about 4.6% for the 3:1 mirror. A stage's edge
delay moves by the same fraction of its starved part (about 100 ps), about 4.6 ps sigma. The 90-degree tap budget
(3 sigma of two stages and two taps within 5 ps) asks for about 1.2% a mirror, that is W L near 25 um2 a unit:
twenty times the area at this length, and a v1 capacitance that the ring cannot carry at 800 MHz. The lengths are
therefore set by speed (0.3 um, twice the minimum, for the flicker rule) and the mismatch row is expected to miss;
it stays pending until the line bench with mismatch samples is built.

## Stage 1
Stage 1 is mux_front (an inverter and a transmission gate, plus the detector's input buffers on its inverter
outputs) followed by a dcell with KF = 3 (band current tripled in both edges). The mux's delay is a fixed gate
delay, while KF removes a share of the starved delay, so the two do not track: in CI's line_codes, stage 1 minus a
plain stage at A = 252 is -78, +9 and +35 ps in bands 0, 16 and 31 at tt, and up to 125 ps at sf (second review,
case 1). Open.

## Tap phases
We split each tap's error against k T / 8 into the mean of its rising and falling errors, which a shift of the
tap's delay can cancel, and half their difference, which follows the stages' t_R - t_F. Both were measured at the
lock points of both N at every corner with `benches/blocks/tap_phases.py`, which runs line_codes' lock-point deck
and gives its tt figures within 0.03 ps (attempts at the tap phases, runs of 2026-12-23).

- Stage 1 against a plain stage, INB's delta included, moves by 31 to 39 ps between the two N at KF = 3 and runs
  from +92 ps (ss, band 27) to -32 ps (ff, band 1). KF takes away starved delay, which follows the band, so a
  fixed shift at the taps cannot cancel it: delta / 4 a stage made the row worse at four corners, and the best
  fixed shifts left its worst figure at 76.7 ps.
- At KF = 1 the offset is a gate delay, 64 to 112 ps over the corners and within 5 ps between the N. A chain of
  four inverters after each tap's INV1, loaded on two nodes (`benches/blocks/tap_comp/`), shifts both edges alike
  and follows that offset over the corners; the mean error then stays within 4.2 ps everywhere. KF = 1 however
  takes band 31 at fs to 1311 ps at A = 504 (its fine range there is 36 ps, R14), so the line would lose 800 MHz
  at fs. line_codes on copies of the line with KF = 1 found the same at fs (cover -174.6%); with it the least fine
  range went from 135.4 to 173.7 ps at tt and from 122.9 to 153.7 ps at ss, the non-monotonic steps from 63 (ss)
  and 751 (fs) to none, and the cover at ss from 38.4 to 25.8% (runs of 2026-12-23). The loop at tt, N = 8 with
  KF = 1 and the chain locked with 91.7 ps of static phase error, and with KF = 1 and the landed taps with 4.695 ps
  (4.69 ps landed): the chain's own delay on P0 and P135 must come down before any shift is adopted.
- The half difference is left: up to 24 ps at ss, N = 8, and 47 ps at sf, N = 6, where the stages' t_R - t_F is
  -15 and +29 ps a stage. The row needs R6 in any form of the line; the pseudo-differential pair corrected only
  16% of the rails' skew a stage ('The candidate with the multiplexer in the cell', below).

| tap phases (ps), N = 8 / 6 | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| landed line | 21.9 / 27.0 | 83.4 / 39.6 | 27.6 / 71.6 | 31.3 / 25.9 | 55.3 / 64.2 |
| KF = 1 with shifts (not adopted) | 5.2 / 14.2 | 25.8 / 18.3 | 15.4 / 33.7 | 8.2 (1310.5 ps) / 14.9 | 27.5 / 47.6 |

Nothing of this is adopted: the line and its taps are as landed.

## The 90-degree tap's error, split
line_taps splits each edge's error into parts that add up to it, from the stage outputs' edges over its own 16
or more cycles. With m_k a stage's mean delay and s_k its t_R - t_F, t(P90) - t(P0) - T/4 is
- stage 1's offset, o = m1 - (m2 + m3 + m4) / 3, entering as -o / 2,
- the skew of stages 2 and 3, as +(s2 + s3) / 2 on the rising edge and -(s2 + s3) / 2 on the falling edge,
- the plain stages' spread, (m2 + m3 - 2 m4) / 3,
- the tap buffers, P90's delay from S3 less P0's from S1, each taken from the stage output's crossing of VDD/2,
  so a tap's own input threshold against its stage's edge counts here.

A sample's mismatch share is its figure less that of the run without mismatch. `signoff sim` gives that run with
`--samples 0`, which leaves the row out but still runs the bench once, with the kit's mismatch switched off. It
takes no `--samples 1`, so samples 1 and 2 ran together. The runs were `signoff sim mk/sweeps.toml line_taps
--corner tt --samples 2` and the same with `--samples 0`, on the drawn line, 2026-12-24.

| line_taps at tt (ps) | no mismatch | sample 1 | sample 2 |
|---|---|---|---|
| band, A | 30, 250 | 29, 246 | 31, 247 |
| rising error | -31.304 | -21.825 | -13.786 |
| stage 1's offset | -34.738 | -35.137 | -34.596 |
| skew | -0.998 | 1.625 | -0.353 |
| plain stages' spread | -0.691 | -1.072 | -1.328 |
| tap buffers | 5.123 | 12.758 | 22.490 |
| falling error | -32.695 | -31.289 | -23.235 |
| stage 1's offset | -34.737 | -35.137 | -34.596 |
| skew | 0.997 | -1.626 | 0.353 |
| plain stages' spread | -0.692 | -1.072 | -1.327 |
| tap buffers | 1.737 | 6.545 | 12.335 |

Stage 1 runs 69.2 to 70.3 ps longer than a plain stage in all three runs, and that alone puts -34.7 ps into
each edge, three times the row's 12 ps. Mismatch moves it by 0.4 ps at most. Without it the run without mismatch
would leave 3.4 ps rising and 2.0 ps falling. The mismatch share lies mostly in the tap buffers, +7.6 and +17.4 ps
on the rising edge and +4.8 and +10.6 ps on the falling edge for samples 1 and 2, against 2.6 ps at most from skew
and 0.6 ps from the spread. These two draws make P90 late and so work against stage 1's offset; a draw of the
other sign adds to it. The samples lock one band either side of the run without mismatch, so their share also
holds that band's change.

## Bias spread and non-starved delay (review R7)
line_codes fits T(b, 0) = T0 + K / (12 + b) over the 32 bands of its corner and prints T0 / 8, the non-starved
delay of an edge, and the starved delay of an edge at band 16 (README results, each corner's run). At ss the fit
gives 106 ps non-starved and 76 ps starved at band 16 (line_codes ss, fit error 5 ps): with bias_beta, the loop's
loads and the real taps the non-starved part is well above the ring deck's 79 ps and the budget's 45 ps. The
period at band 16, code 0 spans 1202 ps (ff) to 1625 ps (sf) over the five corners, 1.35x (line_codes).

## Measuring the code steps
The rows fine_step and monotonic cover all 504 steps of A in every band, and a step of A moves one edge by one
code, so line_codes measures each edge's step rather than 505 periods a band. We take three kinds of run:

- Edge currents. With the ring held open (SEL high), a DC sweep sets all eight edges to each code 0 to 63 in
  every band and reads the drain current of each edge's mirror diode. This table is exact at transistor level
  and shows every carry that could turn the current back.
- Steps in place. Runs that start alike (DC bias, the same initial stage outputs) differ only in some codes, and
  are compared cycle by cycle on the stage outputs, at a fixed 3 ps step (reltol 1e-5). Stages 1 and 3, then 2
  and 4, go one code up together. No two of those edges follow each other
  in the ring, so the step of an edge alone is the change of its own delay plus the change it makes in the next
  edge (through its output slope), and the four of a run add up exactly to the change of the period. This is
  done at code 0 in every band, and at every binary carry (all codes at 2^m - 1, m = 1 to 5) in band 16 in the
  sign-off; `make sweeps` runs the carries in every band (bench line_steps).
  The step runs of a band are copies of the line in one deck, so that they share one time grid: separate runs
  repeat to about 0.015 ps, copies to about 0.005 ps at ss and 0.01 ps at fs. A step no larger than its spread
  over the two cycles does not show its sign, and all the steps of that edge in that band then count against
  the row.
- Stage 1. Its steps are the smallest (about 0.003 ps at ss in the upper bands); at fs its rising edge is not
  starved in the upper bands, and its whole range moves the period by less than 0.005 ps there
  (Attempts at the row monotonic, items 2 to 4).
- The sum check (the specification's condition for summing T(b, A) from the edges). With all eight codes at
  c + 1, the ring's period must lie within 0.1 ps of the ring at all codes c less the eight steps measured at c.
  It runs at c = 0, 15 and 31 (the ring at A = 8, 128 and 256) in band 16 and at c = 0 in bands 0 and 31 in the sign-off, at
  the three codes in every band in `make sweeps`; a miss stops the bench before it prints a figure. The ring at
  c + 1 is a step set's base where one exists (code 1) and otherwise a run of its own, one or two copies on one
  grid, compared across runs that repeat to about 0.015 ps. It shows that an edge's step does not depend on its
  neighbours' codes and that the eight steps are the whole change of the period.

Why the measured steps bound the others. An edge's delay is its starved part, a charge over the edge current,
plus a fixed part, so its step at code c is close to s(r) dI(c) / dI(r) x I(r) I(r + 1) / (I(c) I(c + 1)), with r
a measured code. A step from c to c + 1 turns off the low bits that are 1 and turns on the next, so codes with
the same trailing ones switch the same legs and have the same dI, which the current table confirms at every
code. Their base current I(c) is at least that of the carry 2^m - 1, so the measured carry bounds them; where
dI(c) > 0 the step has the sign of a shorter period. Codes whose carry is not measured scale from code 0, where
the current is least. The bench prints which figure rests on this scaling (fine_step_bound), how far the code-0
scaling misses the measured carries (carry_scale_err_max_ps) and how well the 504 scaled steps of each band add
up to T(b, 0) - T(b, 504) (step_sum_err_max_pct).

The measured carries beside the argument (line_steps at 9d16361, every band, tt, 2026-12-24): in all 32 bands the
carries of every edge were measured, 0.0213 to 0.9505 ps, every one positive and resolved; the code-0 scaling
misses them by at most 0.0525 ps, and the largest step of the corner is a measured carry (band 10, code 1 to 2,
edge R4, 0.9505 ps), 0.0014 ps above the sign-off's largest, a code-0 step. The sum check held at 96 codes within
0.0058 ps. At sf likewise: carries 0.0303 to 1.5456 ps, the
largest step a measured carry (band 10, code 1 to 2, R4), 0.0031 ps above the sign-off's, scaling within 0.0827
ps of the carries, the sum within 0.0157 ps. The every-band plan has not yet run to its end at ss, ff and fs.

Resolution. On a 20 ps grid the error control never acts and a band-16 ring at tt swings by 6.9 ps a cycle at
constant codes. With reltol 1e-4 the cycles scatter by 0.15 ps and the mean of 8 lies within 0.1 ps of a run at a 0.5 ps step
(0.08 ps at band 16, tt), which is what T(b, 0) and T(b, 504) use. Error control alone does not keep two runs comparable edge by edge: their time
steps fall differently, and at trtol 2 the edge delays of runs one code apart scattered by up to 0.3 ps from
cycle to cycle over bands 0 to 9 (line_codes tt). At a fixed step they repeat to about 0.005 ps at 2 ps and
0.015 ps at 3 ps from the second cycle, and a 4 ps step scatters by 0.03 ps, so the step runs use 3 ps (scratch
runs, bands 0 and 16, tt). The A = 0 to 1 step of one edge at band 16 reads 0.807 ps at 2 ps and 0.806 ps at
5 ps.

Results (line_codes tt, ff and sf, signoff sim, 2026-12-22). The largest step is measured, not scaled: 0.89 ps
at tt and ff, edge F4 at code 0 (bands 7 and 6), and 1.30 ps at sf, edge R4 at code 0 (band 11), against the
specification's 1.2 ps, so fine_step misses at sf. No step turns the period back at any of the three
corners, and no edge current falls with code at any code of any band. The smallest measured steps are stage 1's
(0.021, 0.012 and 0.028 ps at tt, ff and sf), whose band current is three times the others'. The sum check holds
within 0.016, 0.013 and 0.013 ps; the code-0 scaling misses the measured carries of band 16 by at most 0.028,
0.038 and 0.050 ps; the 504 scaled steps of a band add up to its fine range within 3.7%, 3.9% and 4.1%.

## The candidate with the multiplexer in the cell (measured, not adopted)
The repair the architecture asks for (R12, R14 to R16, R20, R21) was built as a candidate and measured
(branch cell, 211f64a; its netlists are kept as the ring bench's inputs in `benches/blocks/cell_mux_in_cell/`):
every cell with two input branches, each an input device on v1 with its select device stacked on the mirror side;
stage 1 on INA/INB with SEL/SELB, stages 2 to 4 on the previous stage with the dummy branch off; KF gone; INA and
INB one identical inverter each (`in_inv`); the rising edge's band current from VBP through one mirror; fine legs
switched by PMOS devices at their supply side; lvt pull-downs; junction areas on every device; wire loads from a
2 x 2 floorplan estimate (6 fF on stage outputs, 3 fF on INA/INB). 'ring' is `benches/blocks/ring.py CORNER RUN`
(four cells as a free ring with the line's loads and wires, bias_beta at band 31 codes 0 and 63, bands 16 and 0 at
code 0); non-starved is T0 / 8 of the fit T(b, 0) = T0 + K / (12 + b).

| ring at ss | b31 c0 | b31 c63 | b16 c0 | b0 c0 | non-starved (ps an edge) |
|---|---|---|---|---|---|
| landed cell with junction areas, stage 1 behind INB (`--old`) | 1362 | 1188 | 1592 | 2384 | 122 |
| one branch, no select (reference) | 1247 | 1083 | 1452 | 2168 | 112 |
| source-switched mirrors with replica switches, two branches | 3291 | 2856 | | | |
| the Schmitt alone at alpha = beta = 0.5 | 3358 | 2995 | | | |
| the candidate as built | 1526 | 1364 | 1689 | 2265 | 156 |
| best of the speed attempts (selects N 4 / P 7, smaller output inverter, VBPF 16) | 1335 | 1212 | 1422 | 1612 | 152 |

- Source switching puts the edge mirrors' drains on v1: 2.4 times the period of the drain-switched cell. With
  the switch open the output device's source rises to its gate less a threshold and is dumped into v1 at the next
  edge; the replica switches remove the static drop, not this. The specification's form stays open
  (dcell_source_switching).
- The 6T Schmitt alone, with the stacks it needs to drive the next stage, made every edge 2.5 times slower; its
  thresholds (transient sweep) were V_H 0.88 to 0.97 V and V_L 0.70 to 0.74 V at tt and V_L about 0.5 V at sf,
  far from the derived ones (dcell_schmitt_thresholds).
- The stacked selects cost the speed: any select on v1 loads it, and at the mirror side the charge that the select
  nodes share into v1 is a fixed share of every edge. The candidate's non-starved part, 156 ps an edge at ss
  (8 x 156 = 1248 ps), leaves no starved part for band 31 at 800 MHz: the fastest code ran at 1364 ps against
  the budget's 1050 ps, and INB's delay was 59 / 47 ps against 40 ps.
- Fifteen speed attempts ('Attempts at the ss speed of the line') reached 1212 ps only by starving less, which took band 0 at
  ff from 1610 to about 1050 ps, while band 0 at ff must hold 1666.7 ps: the ratio that must be met is band 0
  code 0 at ff over band 31 code 63 at ss, at least 1.33, and it fell from 1.18 to 0.86 as ss sped up. A lower
  non-starved floor and a wider band span are both needed; no change of the cell tried moved the floor.
- On the line (line_codes on that branch, 2026-12-22): band cover -70.4% at ss and -31.5% at ff (800 MHz in no
  band at ss, 600 MHz in no band at ff), 47.7 / 16.9 / 45.6% at tt / sf / fs; least fine range 188.1 ps tt, 160.8
  ss, 161.5 ff, 298.0 sf, 254.0 fs; stage 1 against a plain stage 3.6 ps at tt and 15.0 at ff; stage t_R - t_F +10
  to +22 ps at tt, ff, sf and fs. The loop at tt locked at both N with 25.3 / 54.2 ps of static phase error and
  36.8 / 72.9 ps replaced cycle (N = 8 / 6), against 2.1 / 0.4 and 10.9 / 17.9 ps with the landed line.
- dcell_op (fine legs at code 63, every corner): every leg keeps V_SD >= 0.55 V, so R14's choke is gone; fine
  current -1.3 to -2.8% of its design value in band 0, -6.3 to -8.7% in band 16 and -8.6 to -11.5% in band 31
  (worst at sf), against 5%.
So the candidate would lose the rows band_cover (ss, ff), spe and replaced_cycle at tt that the landed line meets;
the landed line stays, and the repair is open on the pending list with these figures.

The architecture's fallback, a pseudo-differential line (a true and a complement cell a stage, a weak
cross-coupled pair between them, the rails crossed at the ring's end), was reviewed before building and not built
(review table, P1 to P11). In three-stage chains of the candidate cell a rail at ss, band 31, code 63, a stage
took 170 ps without a pair and 181 ps with a quarter-strength pair (about 1450 ps a period), while the pair
corrected only 16% of the rails' skew a stage, which leaves about 46 ps of steady skew for the duty cycle and the
injected edge; a pair strong enough to hold the skew at 5.7 ps made a stage 243 ps. Both rails equal also proved a
stable state. Any form of the line first needs a faster cell: about 100 ps an edge at ss with its loads, against
the 156 to 170 ps measured.

## Junction areas and lvt pull-downs
Every device of dcell, bias_beta and mux_front now carries its junction areas (ad = as = 0.29 W, pd = ps =
2 W + 0.58 um, per unit where m is set), as tap_buf and the other blocks did. On the line at ss they raised the
non-starved delay from 106 to 133 ps an edge and took band 31 at A = 504 to 1250.4 ps, just outside 1250 ps
(line_codes ss, 2026-12-22): 800 MHz lay in no band. We took back the speed inside the landed form with
nfet_01v8_lvt for the input switch XSN and the Schmitt's N stack (and ref_buf's replica of it), and for
mux_front's pass gates and its dummy stage inputs. The output inverter's N stays regular: as lvt it gained a
further 52 ps at ss in the ring but raised stage t_R - t_F at ff to 48 to 82 ps ('Attempts at the ss speed of the line',
attempts 16 to 22).

| line_codes (2026-12-22) | cover (%) | overlap (%) | least fine range (ps) | largest step (ps) | non-starved (ps an edge) | tap phases (ps) |
|---|---|---|---|---|---|---|
| ss, junction areas only | -0.3 | 42.2 | 126.6 | 0.73 | 133.3 | not reached |
| ff, junction areas only | 36.4 | 38.7 | 141.4 | 0.77 | 80.9 | 75.2 |
| ss, with the lvt pull-downs | 38.4 | 42.1 | 122.9 | 0.71 | 125.6 | 83.4 |
| ff, with the lvt pull-downs | 43.9 | 36.2 | 136.8 | 0.77 | 74.7 | 71.6 |
| tt, with the lvt pull-downs | 33.9 | 39.7 | 135.4 | 0.74 | 96.8 | 27.0 |
| fs, with the lvt pull-downs | 42.7 | 40.5 | 28.2 | 0.86 | 102.6 | 31.3 |

At ss with the lvt pull-downs, one measured step of stage 1 (KF = 3, whose steps are the smallest) read
-0.0015 ps, within the step runs' repeatability of about 0.015 ps, and the bench's scaling turned it into 63
non-monotonic steps; at fs a measured step of -0.01 ps gave 751. line_codes now takes the step runs of a band
as copies of the line in one deck and counts a step it does not resolve against the row (Attempts at the row
monotonic). With the landed cell (line_codes tt, ss and fs, branch mono, 2026-12-23):

| corner | non-monotonic | of them unresolved | least stage-1 step (ps) | sum check (ps) |
|---|---|---|---|---|
| tt | 0 | 0 | 0.0196 (band 27, F1) | 0.002 |
| ss | 252 | 252 | -0.0014 (band 27, R1) | 0.003 |
| fs | 1449 | 1323 | -0.0132 (band 24, R1) | 0.004 |

All of them are stage 1's rising edge. At ss its code-0 step is about 0.003 ps in the upper bands (scratch
copies at 1 ps, reltol 1e-6), positive, but copies on a 3 ps grid still scatter by about 0.005 ps and leave
four bands unresolved. At fs the edge is not starved from about band 20 up (its whole range moves the period
by 0.001 ps at band 24), and no run resolves its steps; the -0.0132 ps of band 24 repeats over both cycles and
is the grid's error (finer runs read -0.001 ps). The row monotonic therefore stays open at ss (a finer step for
stage 1's copies would show it, at about three times the step runs' time) and at fs (the cell: stage 1's rising
edge needs fine control, R12).

## Supply ripple
Under 20 mV at 1 MHz on VDD the loop's replaced cycle swings by 306 ps p-p, because it takes up the phase of the
seven free cycles before it ('Design failures', the ripple entry). Those cycles moved at -0.98 ps/mV (make ripple,
tt, N = 8, 2026-12-23). We split that sensitivity in scratch decks of the model's lock-point ring (the ripple
run's own deck: band 12, A = 241, tt, the ring free with 10 fF on each tap, 2026-12-23), with the supply held at
1.78, 1.80 and 1.82 V. The period went from 1286.5 through 1268.9 to 1252.3 ps, -0.86 ps/mV, close to the
loop's figure, so the 1 MHz ripple acts on the ring as a slow supply change. For the split, bias_beta was
replaced by ideal sources at its 1.8 V operating point (VBN fixed, VBPF a fixed drop below VDD), and one group
of devices at a time was put on its own supply.

| moved by 40 mV | ps/mV | share |
|---|---|---|
| bias_beta (whole line minus ideal bias) | -0.12 | 14% |
| dcell input switches, mirrors and legs | -0.26 | 31% |
| dcell Schmitt and output inverter | -0.36 | 42% |
| mux_front | -0.12 | 14% |
| tap_buf | +0.01 | 0% |
| whole line, bias_beta on VDD | -0.86 | |

Every group in the ring speeds up with the supply, the starved input as well. The row needs seven free cycles to move by
less than 10 ps over 40 mV p-p, which is 0.036 ps/mV, 24 times (28 dB) below the line's. Less is left in fact,
since the loop's static phase error (7.58 ps at tt, N = 8, CI of 9c7d400) sits in the same figure. None of the following is
built.

- Bias supply rejection (a cascoded beta multiplier, for example) takes out at most the bias's 14%.
- A regulated supply for the line and its bias, with a replica of the line's load and about 30 dB of rejection at
  1 MHz, covers every group. The line then runs below 1.8 V and slower, which it cannot afford at ss while band
  31 reaches only 1182 ps against 1050 ps ('Still to do').
- A band current that falls with the supply could make the starved part cancel the rest. At tt it would have to
  slow each period by 0.86 ps/mV, and nothing measured says it would hold over the corners.
- The loop's gear cannot do it alone. At 0.35 ps an LSB, cancelling 19.5 ps a cycle at 1 MHz needs +-56 LSB and
  up to 3.5 LSB a REF cycle. Even a linear loop that corrected each REF cycle from the one before would leave
  2 sin(pi x 1 MHz x 10 ns), 6% of the swing, about 17 ps p-p over seven cycles. The bang-bang gear (1/16 LSB
  for 32 decisions, then 1 LSB) is much slower than that.

## Still to do
- Speed: the non-starved part is 96.8 ps an edge at tt and 125.6 ps at ss on the line with junction areas
  (line_codes, branch jarea), against the architecture's 95 ps at ss; band 31 at ss reaches 1182 ps at A = 504
  against the budget's 1050 ps, so the drawn line's wires will take 800 MHz at ss unless the floor comes down.
- Stage 1: mux_front and KF = 3 keep stage 1 off a plain stage (91.7 ps at ss, N = 8) and its LSB at a fraction of
  the others', which costs the tap phases, the fine range and, at ss and fs, the monotonic count (R12, R21). At
  KF = 1 the taps' shifts cancel its offset ('Tap phases') once band 31 reaches 1250 ps at fs. At fs its rising
  edge has no fine control in the upper bands.
- Stage t_R - t_F: -12 to -16 ps at ss and up to +16 ps at ff at the N = 8 lock point, against 3 ps (R6).
- The specification's form (source-switched mirrors, a Schmitt at its derived thresholds) stays open, with the
  figures above.
