# Attempts at the row jitter (random jitter 10 kHz to 50 MHz, at most 10 ps; stretch 7 ps), N = 6

Every figure here is the model bench's estimate (`signoff sim signoff/mdll.toml model --corner C --at nmul=N`,
one run at a time, 2026-12-22), from .noise and the impulse sensitivity function as the model note describes.

## Why N = 6 read 2.5 to 3 times N = 8

Most of the gap was the estimate's own fault. The ISF run spaced its 30 kicks by the fitted period at the
target (1249.9 and 1666.9 ps at tt), while the line ran at 1259.6 and 1683.1 ps. Each kick then moved by 0.025
and 0.023 of the cycle instead of a thirtieth, so the kicks covered only 76% (N = 8) and 70% (N = 6) of it, and
the weighting spread each gap over the two kicks beside it.

- At N = 8 the unsampled part (0.43 to 0.71 of the cycle after the stage's input rose) held the whole
  sensitive window of the pull-up edge. The estimate saw one edge of two.
- At N = 6 the gap (0.18 to 0.51) lay just ahead of the pull-up window. The first kick after it (-15.1 ps/fC)
  took a share of 0.18 of the cycle where its own spacing is 0.03.

The bench now measures the period in a short run of the same line before it places the kicks, and fails when
two neighbouring kicks lie more than two spacings apart (the largest gap in the runs below is 1.1 to 1.3
spacings). With that change alone:

| tt | N = 8 before | N = 8 after | N = 6 before | N = 6 after |
|---|---|---|---|---|
| weighted mean of \|ISF\| (ps/fC) | 1.25 | 2.19 | 5.68 | 3.42 |
| rj_ps (ps) | 3.95 | 6.43 | 12.15 | 7.04 |

The runs before the change are /tmp/jitter/base_tt_n8 and base_tt_n6 (commit 4720bdf), after it fix_tt_n8 and
fix_tt_n6 (commit c74d5fe).

What is left of the difference between the two N comes from the lock point:

- N = 6 locks in band 4 (A = 229) and N = 8 in band 13 (A = 268) at tt, so the starved current is 16 against
  25 units. The ISF grows by the same ratio (mean 3.42 against 2.19 ps/fC, peak 15.2 against 9.7 ps/fC).
- The stage's own noise current falls with its current, so the own part grows less than the ISF (3.64 against
  2.89 ps).
- The bias generator's part is nearly the same (6.01 against 5.73 ps). Its noise is a fraction of the unit
  current u, and that fraction moves every starved delay by the same fraction at either N.
- The loop's bandwidth is lower at N = 6 (0.60 against 0.87 MHz). With N = 8's bandwidth the same N = 6 noise
  integrates to 6.79 ps, so the bandwidth accounts for 0.25 ps.

## Where the jitter comes from now

Parts at every corner run after the change (ps; own and bias add up with REF's 0.3 ps to rj_ps in power within
0.2%):

| corner, N | band | bw (MHz) | rj_ps | own | bias | bias flicker | bias white |
|---|---|---|---|---|---|---|---|
| tt, 6 | 4 | 0.60 | 7.04 | 3.64 | 6.01 | 3.14 | 5.12 |
| ss, 6 | 6 | 0.65 | 6.83 | 3.54 | 5.82 | 2.68 | 5.16 |
| ff, 6 | 3 | 0.36 | 7.18 | 3.70 | 6.14 | 3.64 | 4.94 |
| sf, 6 | 11 | 0.79 | 7.03 | 3.46 | 6.10 | 3.20 | 5.19 |
| fs, 6 | 10 | 0.32 | 7.53 | 3.63 | 6.58 | 3.76 | 5.40 |
| tt, 8 | 13 | 0.87 | 6.43 | 2.89 | 5.73 | 2.69 | 5.05 |
| ss, 8 | 20 | 0.78 | 4.67 | 1.95 | 4.22 | 1.74 | 3.85 |
| ff, 8 | 10 | 0.95 | 6.26 | 3.05 | 5.45 | 2.85 | 4.64 |
| sf, 8 | 26 | 0.82 | 5.14 | 2.13 | 4.66 | 2.26 | 4.07 |
| fs, 8 | 28 | 0.11 | 6.53 | 2.62 | 5.96 | 3.41 | 4.89 |

The row is met at every corner and N. The stretch row (7 ps) is missed at tt, ff, sf and fs, N = 6, by 0.03 to
0.53 ps. The runs are /tmp/jitter/fix_C_nN (commit c74d5fe).

The bias part rules everywhere, and its white part is the larger. Taking bias_beta's devices one at a time at
tt, N = 6 (the same integral with one device's noise alone, computed by a scratch script from that run's noise
files):

| device | flicker (ps) | white (ps) |
|---|---|---|
| XMN1 (core diode) | 2.09 | 2.41 |
| XMP2 (core PMOS diode, vp) | 0.68 | 2.74 |
| XMN2 (core, degenerated) | 1.07 | 1.95 |
| XMP1 | 0.34 | 1.38 |
| XDBN (VBN diode) | 1.90 | 1.13 |
| XBF (12 fixed DAC units) | 0.10 | 0.89 |

The beta multiplier's core gives 4.4 ps of white and 2.5 ps of flicker, all through vp, the gate line of the
43 DAC units and XFC. The common noise adds in amplitude over the four stages and both edges, so it counts four
times what one stage's own noise of the same size would. The bias noise already falls off above about 3 MHz
(the core's gm against the 1.6 pF of DAC gates on vp), and 70% of its white power in the integral lies between
1 and 10 MHz. The loop's high-pass removes what lies below about 0.6 MHz.

## Attempts

Each was a scratch copy of the project with one change to bias_beta, run with the model bench at tt, N = 6.
The settling after EN was measured on a scratch deck of the same line at the tt lock point (the bench's
period run with EN stepped at 10 ns, 20 ps steps): the time after EN from which every cycle stays within 0.1%
of the final period. The sequencer waits 20 REF cycles (200 ns) for the bias, and a band step moves only VBN.

| run | rj_ps | bias (flicker, white) | after EN: within 1%, 0.2% | band 4 to 5: within 0.2%, 0.1% |
|---|---|---|---|---|
| bias_beta as it is | 7.04 | 6.01 (3.14, 5.12) | 210, 782 ns | 112, 114 ns |
| 1. 33 kOhm to the DAC's gates | 6.03 | 4.79 (2.81, 3.88) | 514, 784 ns | 195, 222 ns |
| 2. 150 kOhm to the DAC's gates | 5.00 | 3.41 (2.33, 2.48) | 755 ns, not within 0.2% by 800 ns | not judged |
| 3. core NMOS at W 2, L 2 | 6.92 | 5.90 (2.48, 5.35) | 267, 386 ns | 208 ns, not within 0.1% by 700 ns |

1. A resistor (res_xhigh_po_0p35, L = 5, about 33 kOhm) from the core's vp to a new node that carries the gates
   of the 43 DAC units and XFC, so the DAC's own 1.6 pF filters the core's noise; VBN and VBPF carry no new
   capacitance, and the DC point is unchanged (lock period 1683.11 ps, band 4, A = 229.42 as before). The bias
   part fell from 6.01 to 4.79 ps and rj_ps from 7.04 to 6.03 ps, which meets the stretch row at tt. It costs
   settling. At 200 ns after EN the ring still ran 65% slow (2785 ps against 1670 ps without the resistor), and
   a band step took 222 ns to come within 0.1%, against 114 ns. The DAC switches' drains couple into the
   filtered gate line and it now recovers through the resistor. The sequencer's 20 REF cycles after a band step
   would no longer cover it, so we did not commit it.
2. The same with about 150 kOhm (L = 24), a pole near 0.7 MHz. rj_ps fell to 5.00 ps and XDBN became the
   largest bias source (2.2 ps), but 800 ns after EN the ring was still 12% slow.
3. The core's NMOS pair (XMN1, XMN2) at W 2, L 2, the same W/L in four times the area, against its flicker. The
   bias flicker fell from 3.14 to 2.48 ps but rj_ps only to 6.92 ps. The longer channel moved u, so the line
   locked in band 5 (A = 280) with a bandwidth of 0.44 MHz, and every band's period moved. That would need the
   line bench at every corner, so we did not commit it.

The runs are the model bench at tt, N = 6, on scratch copies with one change each (/tmp/jitter/a1_tt_n6,
a2_tt_n6 and a3c_tt_n6, from commit c74d5fe). The settling runs were scratch decks (/tmp/jitter/settle_*).

Without the resistor the ring comes within 1% of its period 210 ns after EN but within 0.2% only after 782 ns.
So the sequencer's 200 ns for the bias already leaves the first band count with up to about 1% of error. The
first count only decides the search's first bit, far from the target at either N.

## What is open

- The row holds at every corner and N with the ISF's new spacing. The stretch row misses at N = 6 at tt, ff,
  sf and fs by up to 0.53 ps.
- The filter of attempt 1 meets the stretch row at tt if the sequencer waits longer after EN and after a band
  step. With BAND_SETTLE at 25 REF cycles and SETTLE at about 60, lock would take about 0.65 us longer (five
  band steps of 50 ns more and 0.4 us more after EN), well inside the lock row. That is a change to the logic
  and to the lock budget, which we leave for a decision. Neither attempt 1 nor the others were run at other corners or on the line and loop
  benches.
- XDBN (the VBN diode, four units the size of the cells' band device) is the largest bias source once the core
  is filtered. Its area is tied to the cell's mirror ratio, so it changes only with the cell.
