# doorbell-strobe

A multiplying DLL on SKY130 for a DDR-class DRAM PHY. From a 100 MHz reference it runs a four-stage
injection-locked delay line at 800 MHz (N = 8) or 600 MHz (N = 6), gives eight phases 45 degrees apart, and
drives DQS from the 90-degree tap into 0.5 pF. One 1.8 V supply; bang-bang loop, integral accumulator with a
registered round-robin spread of its code over the line's eight edges.

Every analog block is a transistor circuit, the whole logic (`rtl/`) runs in SystemVerilog co-simulated in
ngspice (d_cosim on Icarus), and real-number models of every block close the loop round the same logic (`model/`,
the `model` and `logic` benches). The line is drawn in Magic (`layout/`, doc/layout.md), checked on its own
(`signoff/line.toml`) and simulated as its extraction in every line and loop bench. What holds on the drawn line
(CI of 2de291a): the whole transistor loop locks at N = 6 at every sign-off corner and at N = 8 at tt and ff only, since at
ss, sf and fs the line's fastest code no longer reaches 800 MHz (band cover); at tt it starts where the count
search's worst accepted count leaves it, on the slow side (review R32; the fast side is not run). Where it locks,
its static phase error meets the limit at every point, and its replaced cycle at every point but ff, N = 6; the
lock flag rises only once the code has settled (the last 32 decisions within 1 LSB). The line's fine range and
step, its tap phases and its 90-degree tap miss their limits, and the line's repair asked for by the earlier
reviews (the multiplexer inside every cell and the rest) was built as a candidate and not adopted, because it
loses 800 MHz at ss (delay-cell note); the pseudo-differential fallback was reviewed and not built (review table,
P1 to P11). The logic's OpenROAD flow is built and not yet clean (setup at the slow corner, routing), and stays
out of the sign-off. Every open item is on `signoff/pending`.

## Block diagram

```
REF ─┬─[ref_buf]─ REFB ─────────────────────────────┐ A
     │                                              ▼
     │   ┌────────────► B [mux_front]─Y─[dcell 1]─S1─[dcell 2]─S2─[dcell 3]─S3─[dcell 4]─S4 ─┐
     │   │                 │INA │INB       │          │           │           │            │
     │   │              [bbpd_sa]─EARLY  [tap]P0/P180 [tap]P45/P225 [tap]P90/P270 [tap]P135/P315
     │   └──────────────────────────────────────────────────────────────────────── FB ◄───┘
     ├────────────────────────────► [sel_gen] ◄─ P0, P135 taps, Q ◄─ [div_tspc] ◄─ P0 tap
     │                                  └─ SEL ─► mux_front
     │        P90 tap ─► [dqs_buf] ─► DQS (0.5 pF) ─► [duty_cmp] (clocked by REF) ─► DUTY_HI
     │        [bias_beta] ─ VBN (band), VBPF (fine) ─► every dcell
     └─► mdll_ctrl (SystemVerilog, REF clock): accumulator, registered spread ─► BAND, R1..R4, F1..F4,
         DIV_RSTB, SEL_EN, BIAS_EN; EARLY and sel_gen's INJ captured on REF's falling edge, DIVQ and DJ0..3 counted
```

Leaf blocks are SPICE subcircuits in `blocks/`, one a file, with the reason for each size beside the device.
The parents `line` and `mdll_core` are xschem schematics in `xschem/` (generated, with their symbols, by
`xschem/gen_schematics.py`), netlisted by `make netlist`. The line is drawn by the Magic scripts in `layout/`
(`make layout`: the GDS and the extraction that the benches simulate, in `build/layout/`). The logic is in `rtl/`, the measurements (period, duty
cycle, phase spacing, code monotonicity) in the Python package `mdll_meas/`, the sign-off benches in `benches/`.
Design notes: `doc/delay-cell.md` (the delay cell against its paper), `doc/logic.md` (sequences and timing),
`doc/model.md` (the model's equations and fit), `doc/failures.md`, `doc/design_review.rst` (the review table),
`doc/attempts/` (attempts at missed rows).

## Results

Each table names its run: the bench tables are of the clean-clone CI of 2de291a (2026-12-25, the drawn line
extracted, the other blocks schematics), made by `python3 doc/results.py` from that run's folders; the tables of
make targets outside the sign-off name theirs. 'none': no figure, where the line has no band for N = 8 (ss, sf
and fs: band cover). The rows that miss are on `signoff/pending` with their best figures and attempts
(`doc/attempts/`). The datasheet (doc/datasheet.md) is generated from the same run.

### The drawn line (signoff/line.toml)

| the drawn line | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 90-degree tap error at 800 MHz, no mismatch (ps) | 12 | 33.17 (band 31, A = 231) | none: fastest 1455.9 ps | 22.66 (band 17, A = 228) | none: fastest 1408.4 ps | none: fastest 1511.4 ps |
| DRC (Magic, KLayout), LVS, the layout fault | 0, match, caught | 0, match, caught (one check, no corner) | | | | |
| area, wiring capacitance | | 9789 um2 (95.8 x 102.2 um), 1510 fF | | | | |

The multiplexer, four stages in the order 1, 4, 2, 3 so that every hop spans two slots, a tap buffer under each
stage, the bias rails shielded and decoupled, two guard rings; Magic's full rules and the kit's KLayout deck, LVS
by Magic and netgen, a capacitance-only extraction, and a planted layout fault (a via left out) that LVS must
catch. The core's benches simulate that extraction with its parallel fingers merged (five times faster, the same
period). The drawn line runs 15 to 25% slower than its schematic (doc/layout.md).

![the drawn line](doc/layout.png)

### The core's benches (signoff/mdll.toml)

| loop bench, N = 8 / 6 (CI of 2de291a) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| locked (limit 1) | 1 / 1 | none / 1 | 1 / 1 | none / 1 | none / 1 |
| static phase error (ps, limit 15) | 6.864 / 4.953 | none / 8.109 | 4.203 / 4.607 | none / 6.137 | none / 8.516 |
| replaced cycle p-p (ps, limit 25) | 13.678 / 13.870 | none / 15.950 | 12.282 / 35.979 | none / 17.495 | none / 15.204 |
| settle mismatch, model against transistors (%, limit 20) | 6.09 / 2.20 | none / 48.26 | 2.15 / 4.40 | none / 6.79 | none / none |
| lock codes apart (ps) | 0.996 / 1.460 | none / 1.123 | 0.535 / 0.518 | none / 1.225 | none / 0.659 |
| injection excess, model (ps) | 2.79 / 1.21 | none / 3.57 | 0.27 / 0.49 | none / 3.38 | none / 2.40 |
| supply power of the blocks (mW, limit 8 at tt, N = 8) | 5.569 / 3.720 | none / 3.793 | 5.359 / 3.827 | none / 3.571 | none / 3.571 |
| lock flag (ns from the deck's start) | 1079.9 / 899.9 | none / 420.0 | 410.0 / 590.0 | none / 410.0 | none / 540.0 |
| model's lock band | 30 / 9 | none / 17 | 17 / 5 | none / 21 | none / 22 |
| step record (REF cycles) | 100 / 92 | none / 100 | 94 / 95 | none / 95 | none / 100 |

| model bench, N = 8 / 6 (CI of 2de291a) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| random jitter, estimate (ps, limit 10) | 4.419 / 6.306 | none / 4.570 | 6.399 / 6.261 | none / 5.369 | none / 6.971 |
| lock from preset with search and trim (us, limit 10) | 3.895 / 4.075 | none / 4.055 | 4.035 / 5.075 | none / 3.895 | none / 6.135 |
| loop bandwidth (MHz, limit 2) | 0.930 / 0.849 | none / 0.736 | 0.545 / 0.707 | none / 0.790 | none / 0.219 |

| model bench, N change (CI of 2de291a) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| N change 8 -> 6 -> 8: short pulses | 0 | none | 0 | none | none |
| N change: relock failures | 0 | none | 0 | none | none |

| line_codes (CI of 2de291a) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| band cover margin (%, limit 0) | 42.831 | -135.195 | 46.535 | -65.173 | -390.514 |
| band overlap (%, limit 20) | 40.439 | 42.715 | 38.447 | 37.837 | 40.308 |
| fine range, least band (ps, limit 187.5) | 166.500 | 148.643 | 162.890 | 245.714 | 28.819 |
| largest fine step (ps, limit 1.2) | 0.9561 | 0.9413 | 0.9588 | 1.5465 | 1.0738 |
| the largest step scaled (1) or measured (0) | 0 | 0 | 0 | 0 | 0 |
| non-monotonic steps (limit 0) | 0 | 252 | 0 | 0 | 1701 |
| steps simulated / scaled | 296 / 15832 | 296 / 15832 | 296 / 15832 | 296 / 15832 | 296 / 15832 |
| bands with measured carries | 1 | 1 | 1 | 1 | 1 |
| measured carries, least / largest (ps) | 0.0333 / 0.9363 | 0.0241 / 0.9341 | 0.0426 / 0.9256 | 0.0448 / 1.5271 | -0.0043 / 0.8416 |
| sum check: codes / bands | 5 / 3 | 5 / 3 | 5 / 3 | 5 / 3 | 5 / 3 |
| sum check, largest error (ps, gate 0.1) | 0.0032 | 0.0028 | 0.0103 | 0.0091 | 0.0037 |
| code-0 scaling against the measured carries (ps) | 0.0469 | 0.0445 | 0.0384 | 0.0625 | 0.0506 |
| scaled steps' sum against the band's range (%) | 5.542 | 4.580 | 7.571 | 5.464 | 6.267 |
| tap phases against k T / 8 (ps, own row 3) | 57.393 | none | 69.468 | none | none |
| fastest period (ps) | 1178.69 | 1458.81 | 983.96 | 1410.17 | 1511.52 |
| slowest period (ps) | 2363.17 | 2580.81 | 2179.83 | 3171.18 | 2912.35 |
| N = 8 lock band / A | 30 / 262 | none | 16 / 279 | none | none |

The logic bench (`logic`): failures 0 over its 38 cases, one listed miss (residual_slow_n8, skip_search_relock on
the pending list) (CI of 2de291a). The planted logic fault (the band search stepping up at the bottom end stop)
was refused there by `make logic-check`, and the layout's (a via left out) by LVS.

### Outside the sign-off

The line bench with its carries and sum check in every band (bench line_steps in `mk/sweeps.toml`, `--at
every_band=1`), tt and sf at 9d16361, ss, ff and fs on the work tree of 68e46f7 (make sweeps, 2026-12-24): every
sum check passed its 0.1 ps gate; the largest step moved by at most 0.0099 ps onto a measured carry; at ss and fs
every counted non-monotonic step lies in an edge whose measured step is no larger than its spread (the row's rule
counts such an edge whole).

| line bench, every band (make sweeps) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| steps simulated / scaled, of 16128 | 1536 / 14592 | 1536 / 14592 | 1536 / 14592 | 1536 / 14592 | 1536 / 14592 |
| bands with measured carries | 32 | 32 | 32 | 32 | 32 |
| sum check: codes, largest error (ps, gate 0.1) | 96, 0.0058 | 96, 0.0059 | 96, 0.0214 | 96, 0.0157 | 96, 0.0071 |
| measured carries, least / largest (ps) | 0.0213 / 0.9505 | -0.0011 / 0.9325 | 0.0219 / 0.9657 | 0.0303 / 1.5456 | -0.0082 / 1.0567 |
| largest fine step (ps, limit 1.2) | 0.9505 | 0.9410 | 0.9657 | 1.5456 | 1.0702 |
| where, and measured or scaled | band 10, carry 1 to 2, R4, measured | band 15, code 0, R4, measured | band 10, carry 1 to 2, R4, measured | band 10, carry 1 to 2, R4, measured | band 4, code 0, R4, measured |
| the same, sign-off's plan (CI of 67b75c1) | 0.9491 | 0.9410 | 0.9558 | 1.5425 | 1.0702 |
| non-monotonic steps (limit 0) | 0 | 567 | 0 | 0 | 1890 |
| the same, sign-off's plan (CI of 67b75c1) | 0 | 315 | 0 | 0 | 1575 |
| code-0 scaling against the measured carries (ps) | 0.0525 | 0.0493 | 0.0673 | 0.0827 | 0.1301 |
| scaled steps' sum against the band's range (%) | 4.411 | 3.860 | 4.813 | not recorded | 5.920 |

The tap and duty benches at every corner and sample (make sweeps at 5cfc8f6, 2026-12-24); at tt stage 1's offset
alone gives -34.7 ps of the 90-degree tap's error on both edges in every sample ('Attempts at the row
tap90_error'); at sf and fs, N = 6 the duty trim ends on its stop.

| make sweeps at 5cfc8f6, the drawn line, 2026-12-24 | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 90-degree tap error, ten samples, least to largest (ps) | 12 | 23.235 to 57.300 | none | 15.897 to 47.753 | none | none |
| the same, no mismatch (ps) | | 32.695 | none | 22.085 | none | none |
| DQS duty after trim, N = 8, five samples (%) | 48 to 52 | 50.107 to 50.490 | none | 50.113 to 50.249 | none | none |
| DQS duty after trim, N = 6, five samples (%) | 48 to 52 | 49.583 to 50.372 | 49.801 to 50.376 | 49.084 to 50.279 | 48.524 to 49.392 | 48.267 to 49.600 |
| DQS duty before trim, N = 8 / 6 (%, printed) | | 49.011 to 50.275 / 48.052 to 49.147 | none / 49.130 to 50.679 | 48.833 to 49.923 / 47.372 to 49.201 | none / 46.882 to 47.637 | none / 48.061 to 49.319 |

The crossings of supply and temperature that the sign-off's corners leave out (make crossings on ddcbea8,
2026-12-25: line_codes' period session on the drawn line, rows of `mk/crossings.toml`; about 7 to 9 CPU-minutes
a point). The cold points miss, and stay on the pending list with three attempts on the bias ('Attempts at the
band cover of the cold crossings').

| make crossings on ddcbea8 | limit | tt, -40 C, 1.71 V | ss, -40 C, 1.71 V | ff, 105 C, 1.71 V | ff, 105 C, 1.89 V |
|---|---|---|---|---|---|
| band cover, 800 / 600 MHz (%) | 0 | -67.19 / 45.77 | -271.61 / -120.45 | 47.76 / 34.38 | 49.86 / 38.05 |
| fastest / slowest period (ps) | | 1383.1 / 3013.9 | 1774.7 / 3598.8 | 1065.9 / 1927.7 | 950.2 / 1847.0 |
| band overlap (%) | 20 | 38.11 | 39.84 | 43.66 | 43.94 |
| least band's fine range (ps) | 187.5 | 198.1 | 89.7 | 121.0 | 118.5 |
| bias unit current at band 31 (uA) | | 4.097 | 3.681 | 6.266 | 6.429 |

REF's duty at ref_buf's input (make ref_duty: the loop at tt, N = 8, REF with 50 ps edges; review R34; the loop
bench of 691eed5, 2026-12-25; the 50% column from the CI of cf856e3, the same start; all three on the line before
review R30 and R31 and before the lock flag's 32-decision rule, not run again since):

| loop, tt, N = 8, REF duty | 45% | 50% | 55% |
|---|---|---|---|
| static phase error (ps, limit 15) | 19.234 | 23.044 | 19.683 |
| replaced cycle p-p (ps, limit 25) | 40.189 | 43.982 | 41.415 |
| lock code, window mean of A | 250.62 | 253.00 | 250.47 |
| locked, lock drops | 1, 0 | 1, 0 | 1, 0 |

![tuning range by band and corner (CI of 2de291a)](doc/tuning.png)
![the transistor loop at tt, N = 8, from the search's worst hand-over to lock and the 50 ps step (CI of 2de291a)](doc/lock_tt.png)
![phase noise at P0 by source, model estimate, tt (CI of 2de291a)](doc/phase_noise.png)

The three plots and doc/datasheet.md were generated by `python3 doc/datasheet.py` from the folders of the CI run of
commit 2de291a, on the drawn line; doc/layout.png by `doc/layout_png.py` from the layout build.

## Register map

The logic (`rtl/`: `seq`, `freq_count`, `band_search`, `accum`, `spread`, `duty_trim`, `lockdet`, `regs`, tied in
`mdll_ctrl`) has a 4-bit address, 16-bit register port, written on REF's rising edge and read combinationally.
Reset values of CTRL, OVR, PRESET and WARM come from strap inputs.
The transistor loop co-simulates the warm start (band search skipped, trim held at 0) with the divider's count
and sel_gen's proof of injection live; the logic bench (`logic`) runs the search, trim, N change and loss of lock
round the block models (doc/logic.md).

The lock flag (STATUS[0], the pin `lock`) rises after 32 consecutive REF cycles in the locked gear (GEAR[11:6]) in
each of which sel_gen's INJ showed the select window open at REF's edge, every count completed in that span
reading exactly 32·N with at least one such count completed in that span (up to 34 REF cycles more, review
R33), and then once the trim is in force. It falls, and STATUS[15:8] counts the fall, after four consecutive REF
cycles without INJ (R33), on an accumulator end stop, on a count off by more than 1%, or after more than 96
same-sign 1 LSB decisions in the locked gear (GEAR[15:12], a stuck detector). The 96 is chosen over the loop bench's 50 ps step, which needs about
76 such decisions at fs, N = 8 in band 30, and the flag held through the step at every corner and N in the CI of
3051990; a stuck detector is dropped within about 1.7 µs (doc/logic.md).

| addr | name | bits |
|---|---|---|
| 0x0 | CTRL | [0] run, [1] nsel (1: N = 8) |
| 0x1 | OVR | [0] skip band search, [1] hold trim at 0, [2] force codes, [3] loss of lock by end stop only |
| 0x2 | PRESET | [4:0] band, [13:5] A |
| 0x3 | GEAR | [5:0] same-sign decisions before the 1 LSB gear (32), [11:6] injected lock cycles (32), [15:12] 1 LSB decisions of one sign that the lock flag survives, in units of 8 (12, so 96) |
| 0x4 | FORCE | [5:0] trim d when forcing codes |
| 0x5, 0x6 | KEPT8, KEPT6 | [4:0] band, [13:5] A, [15] valid |
| 0x7 | KEPT_TRIM | [5:0] d at N = 8, [13:8] d at N = 6 |
| 0x8 | STATUS (read) | [0] lock (after trim), [1] range_err, [2] search failed, [3] last search scanned every band from the slow side, [7:4] state (0 off, 1 bias, 2 search, 3 restart, 4 inject, 5 run, 6 N change load, 7 N change modulus, 8 error, 9 forced), [15:8] lock drops |
| 0x9 | LIVE (read) | [4:0] band, [13:5] A |
| 0xA | LIVE_TRIM (read) | [5:0] d |
| 0xB | COUNT (read) | [9:0] ring cycles in the last 32 REF cycles, saturating |
| 0xC | WARM | [0] warm start, a test and bench start (no bias settle, the preset loaded with its fraction, acquiring in the 1 LSB gear as after a search), [4:1] its fraction |

## CI

The last clean-clone `.ci/run` is of commit 2de291a, run alone (empty HOME, shared/ beside it, 8 cores, nothing
else running, 2026-12-25, make check 04:32:30 to 05:30:43 UTC, 58 minutes 13 seconds): pytest 295 passed;
`signoff run signoff/line.toml` SIGNOFF OPEN (DRC, LVS, extraction and the layout fault passed; tap90_drawn on the
pending list); `signoff run signoff/mdll.toml` SIGNOFF OPEN, its spec check 3443 s, every failure on the pending
list, the planted logic fault refused in 44 s. Met there: band_overlap, lock_tt, power (5.569 mW at tt, N = 8),
logic_bench and the project's rows spe_tt_n8 (6.864 ps) and injection_start. The loop figures at all seven points
with a band equal, to the last digit, those of the loop runs on commit 3327a0b made before the flow's RTL timing
changes were merged (`signoff sim signoff/mdll.toml loop --corner C --at nmul=N`, 2026-12-25).
A second clean-clone run, of a21281b (the RTL's lint: names and pragmas only; make check 05:38:43 to 06:32:58
UTC, 54 minutes 15 seconds, spec check 3212 s, 365.4 CPU-minutes printed), ended SIGNOFF OPEN on both
configurations, pytest 295 passed, with every loop, model and line figure equal to the CI of 2de291a to the last
digit; the tables and minutes below are of the CI of 2de291a.

Minutes of that CI, by run and part (`python3 doc/minutes.py` on its folder; CPU minutes of the run's own
ngspice, Icarus and Python processes, wall minutes from the bench's start to its end, eight runs side by side):

| bench | run | wall min | CPU min | CPU min by part |
|---|---|---|---|---|
| line_codes | ff | 28.5 | 27.7 | currents 0.9, periods 8.5, steps 17.9, lock_points 0.3 |
| line_codes | fs | 29.4 | 28.8 | currents 0.3, periods 8.4, steps 19.9, lock_points 0.2 |
| line_codes | sf | 33.6 | 32.9 | currents 0.9, periods 8.6, steps 23.2, lock_points 0.2 |
| line_codes | ss | 25.7 | 24.9 | currents 0.5, periods 5.6, steps 18.7, lock_points 0.1 |
| line_codes | tt | 25.7 | 25.1 | currents 0.4, periods 7.3, steps 17.1, lock_points 0.3 |
| logic | tt | no minutes printed | | |
| loop | ff_nmul_6 | 32.8 | 32.6 | model_fit 1.6, model_start 3.0, model_runs 0.0, deck 27.9, deck_to_flag 10.4, deck_record 17.4, record 95 REF cycles |
| loop | ff_nmul_8 | 30.1 | 30.0 | model_fit 1.5, model_start 2.6, model_runs 0.0, deck 25.9, deck_to_flag 8.0, deck_record 17.8, record 94 REF cycles |
| loop | fs_nmul_6 | 27.9 | 27.8 | model_fit 1.6, model_start 3.1, model_runs 0.0, deck 23.1, deck_to_flag 8.0, deck_record 15.0, record 100 REF cycles |
| loop | fs_nmul_8 | no minutes printed | | |
| loop | sf_nmul_6 | 24.1 | 24.0 | model_fit 1.7, model_start 2.8, model_runs 0.0, deck 19.4, deck_to_flag 5.8, deck_record 13.6, record 95 REF cycles |
| loop | sf_nmul_8 | no minutes printed | | |
| loop | ss_nmul_6 | 19.0 | 18.4 | model_fit 1.6, model_start 2.5, model_runs 0.0, deck 14.3, deck_to_flag 4.4, deck_record 9.9, record 100 REF cycles |
| loop | ss_nmul_8 | no minutes printed | | |
| loop | tt_nmul_6 | 29.5 | 28.9 | model_fit 1.7, model_start 2.5, model_runs 0.0, deck 24.6, deck_to_flag 11.9, deck_record 12.7, record 92 REF cycles |
| loop | tt_nmul_8 | 35.8 | 35.1 | model_fit 1.6, model_start 2.4, model_runs 0.0, deck 31.1, deck_to_flag 15.7, deck_record 15.4, record 100 REF cycles |
| model | ff | 1.6 | 1.6 | fit 1.4, mode_change 0.0 |
| model | ff_nmul_6 | 6.7 | 6.7 | fit 1.8, start 3.0, jitter 1.2, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.6 |
| model | ff_nmul_8 | 6.6 | 6.5 | fit 1.6, start 2.9, jitter 1.3, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.8 |
| model | fs | no minutes printed | | |
| model | fs_nmul_6 | 6.7 | 6.7 | fit 1.7, start 3.1, jitter 1.2, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.6 |
| model | fs_nmul_8 | no minutes printed | | |
| model | sf | no minutes printed | | |
| model | sf_nmul_6 | 6.3 | 6.3 | fit 1.8, start 2.8, jitter 1.1, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.6 |
| model | sf_nmul_8 | no minutes printed | | |
| model | ss | no minutes printed | | |
| model | ss_nmul_6 | 6.2 | 6.2 | fit 1.7, start 2.8, jitter 1.0, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.6 |
| model | ss_nmul_8 | no minutes printed | | |
| model | tt | 1.6 | 1.6 | fit 1.4, mode_change 0.0 |
| model | tt_nmul_6 | 6.1 | 6.0 | fit 1.5, start 2.9, jitter 1.1, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.6 |
| model | tt_nmul_8 | 6.0 | 6.0 | fit 1.4, start 2.8, jitter 1.0, lock_time 0.0, pull_in 0.0, settle 0.0, bandwidth 0.8 |

The runs that print no minutes end in a bench error where N = 8 has no band (loop and model at ss, sf and fs,
N = 8, and the model's N change at ss, sf and fs): 1.3 to 1.6 minutes each from their folders' file times, about
12.5 in all with the logic bench's 0.3. The whole sign-off took about 396 CPU-minutes (383.9 printed), 85% of its
8 cores over its 57.4 minutes of spec check.

The order of the runs is the tool's: it starts them in the order of the locked rows, whatever the order of the
benches in `signoff/mdll.toml`. In this CI the five line_codes runs and the tt (both N) and ss, N = 6 loops held
the eight slots from the start (folder times); ff, N = 6 started at 20.3 minutes, ff, N = 8 and sf, N = 6 at 25.8,
fs, N = 6 at 29.5; the models and the logic filled the gaps from 29.9 to 46.3 minutes, and from there the last
three or four loops ran alone to 57.4 minutes (about 56 core-minutes idle). make check starts the core's sign-off
first and runs pytest and the line's sign-off beside it (2.4 minutes together).

Each bench's time-out is at least 2.5 times its longest wall minutes in this CI and in the CI of cf856e3
(2026-12-24): line_codes 110 against 38.8, loop 110 against 35.8, model 30 against 9.1, logic 5 against 0.3, so
that a machine twice as slow stops at CI's own 120 minutes before any bench's time-out.

The sign-off's 60 minutes on 8 cores were met on this day (58.2) and not on 2026-12-24 (64.9 for cf856e3, about
446 CPU-minutes): the same line_codes decks took 25 to 34 minutes a corner here against 30 to 38 there, the
machine's speed and not a cut, while the loop at tt, N = 8 grew to 35.1 CPU-minutes with the lock flag's
32-decision rule, against 29.8 the same day with the earlier flag (the flag 1079.9 ns into the deck against
669.9; loop tt on a scratch branch). On a day twice as slow this run would take
about 116 minutes. The cut kept from the issue's list is the step's record sized from the model's settling (90
to 100 REF cycles); faster time-step options, two step sessions and more runs than cores were tried and not kept
('Attempts at the sign-off's budget'). bench_budget on the pending list keeps the figures. line_taps, duty,
ripple, the every-band line plan and the logic's flow are built but left out of the sign-off for their run time
(signoff/pending, bench_budget and logic_flow). The sign-off starts `sh mk/jobs.sh` runs at once: the processors
`nproc` gives, capped by a cgroup CPU quota where one is set.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, xschem, Magic, netgen, KLayout, the sky130A kit in `$PDK_ROOT`
(default /opt/pdk), Python 3 with numpy, matplotlib and pytest, OpenROAD and its flow in `$FLOW_HOME` for `make flow`, and `signoff`, the project's sign-off tool (on this machine
image). On a fresh machine:

    make loop      # the whole transistor loop at tt, N = 6 and 8, as the sign-off runs it
    make check     # the tests: the core's sign-off (signoff/mdll.toml) started first, pytest and the line's
                   # sign-off (signoff/line.toml) beside it; the core's log and verdict last

`make loop` runs both N at tt, prints every figure and ends 0 when both runs locked (rows that miss stay on the
pending list and are judged by the sign-off). `make ripple` runs the ripple bench, outside the sign-off for its run
time, at tt, N = 8 (about an hour of one CPU). `make ref_duty` runs the loop at tt, N = 8 with REF at 45% and 55%
duty, two runs side by side, about 35 minutes. `make inject` runs the block bench of the injected edge at tt, N = 8
(review R30 and R31; 1.6 CPU-minutes, 3.0 to 3.2 at N = 6; `signoff sim mk/inject.toml inject --corner C --at
nmul=N --at band=B` at the other points; 'The drawn line', the injected edge). `make sweeps` runs, outside the
sign-off, the tap and duty benches at every corner and sample (about 240 run-minutes, four side by side), the tap
bench without mismatch, and the line bench with its carries and sum check in every band (161 to 176 CPU-minutes a
corner; three or four corners at a time with two step sessions each, so that no more ngspice runs than cores share
the machine); its folders are in `build/sweeps/`. `make flow` takes the logic through the stock
OpenROAD flow on sky130hd into `build/flow/` (slack at the slow and fast corners, DRC, LVS by Magic and netgen,
power on the logic bench's nominal_n8 activity; its one run, two threads, was stopped unfinished after 35 minutes,
outside the sign-off). `make crossings` runs the line's period session at the crossings of supply and
temperature that the corners leave out (four runs side by side, about 9 minutes), outside the sign-off. `make
logic-check` runs the logic bench as a test (about 25 s), as the planted logic fault uses it. `python3 doc/datasheet.py SPEC_DIR "RUN"` writes doc/datasheet.md and its plots from a sign-off run's
folder. `make check` ends with the sign-off's verdict. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), which
`.ci/run` prints.
