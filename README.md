# doorbell-strobe

A multiplying DLL on SKY130 for a DDR-class DRAM PHY. From a 100 MHz reference it runs a four-stage
injection-locked delay line at 800 MHz (N = 8) or 600 MHz (N = 6), gives eight phases 45 degrees apart, and
drives DQS from the 90-degree tap into 0.5 pF. One 1.8 V supply; bang-bang loop, integral accumulator with a
registered round-robin spread of its code over the line's eight edges.

Every analog block is a transistor circuit, the whole logic (`rtl/`) runs in SystemVerilog co-simulated in
ngspice (d_cosim on Icarus), real-number models of every block close the loop round the same logic (`model/`,
the `model` and `logic` benches), and the whole transistor loop, started warm from the codes its model run locked
at, injection-locks. The line's repair asked for by the reviews (the multiplexer inside every cell and the rest)
was built and measured as a candidate and not adopted, because it loses 800 MHz at ss (delay-cell note), and the
pseudo-differential fallback was reviewed and not built (review table, P1 to P11); the open items, the logic's
flow and the layout are on `signoff/pending`.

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
         DIV_RSTB, SEL_EN, BIAS_EN; EARLY captured on REF's falling edge
```

Leaf blocks are SPICE subcircuits in `blocks/`, one a file, with the reason for each size beside the device.
The parents `line` and `mdll_core` are xschem schematics in `xschem/` (generated, with their symbols, by
`xschem/gen_schematics.py`), netlisted by `make netlist`. The logic is in `rtl/`, the measurements (period, duty
cycle, phase spacing, code monotonicity) in the Python package `mdll_meas/`, the sign-off benches in `benches/`.
Design notes: `doc/delay-cell.md` (the delay cell against its paper), `doc/logic.md` (sequences and timing),
`doc/model.md` (the model's equations and fit), `doc/failures.md`, `doc/design_review.rst` (the review table),
`doc/attempts/` (attempts at missed rows).

## Results

### This landing, measured by single benches

The loop bench starts warm: the model bench's run at the corner gives the band, A, fraction and phase it locked
at, the blocks start from their DC operating point with those codes, and the logic takes over from the same codes
in the 1/16 LSB gear (WARM strap). Its window is the lock flag's own 32 REF cycles, then the 50 ps step. Runs:
`signoff sim signoff/mdll.toml loop --corner C` on branch loopfast, 2026-12-22.

| figure | limit | tt, N = 8 / 6 | ss, N = 8 | sf, N = 8 |
|---|---|---|---|---|
| locked | 1 | 1 / 1 | 1 | 1 |
| static phase error (ps) | 15 | 8.68 / 13.3 | 110.2 | 59.7 |
| replaced cycle p-p (ps) | 25 | 19.1 / 24.5 | 195.9 | 98.8 |
| supply power (mW) | 8 at N = 8 | 4.42 / 3.19 | 4.36 | 4.13 |
| settling after a 50 ps step, transistors / model (ns) | | 485 / 445, 415 / 445 | 175 / 465 | 5.4 / 445 |
| settle mismatch (%) | 20 | 8.3 / 7.1 | 165 | 8112 |
| P0 pulses under 40% of the period | 0 | 0 / 0 | 0 | 0 |
| CPU-minutes a run | 12 | 26 to 28 / 23 to 30 | 25 | 32 |

The window is not yet a steady dither: the model's lock code lies 1.8 to 3 LSB below the transistor loop's, so
in the 1/16 LSB gear the 32 cycles hold a slow ramp, which the static phase error and the replaced cycle take in
(from reset the same line gave 3.76 / 2.80 ps and 12.8 / 13.1 ps at tt); at sf the step landed in the pull-in
(signoff/pending: loop_warm_window).

The model bench (`signoff sim signoff/mdll.toml model --corner C`, 2026-12-22; jitter with the impulse
sensitivity's kicks spaced by the measured period, branch jitter; lock and bandwidth from the lead's runs of the
merged bench at tt):

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| random jitter, estimate, N = 8 / 6 (ps) | 10 (7 stretch) | 6.43 / 7.04 | 4.67 / 6.83 | 6.26 / 7.18 | 5.14 / 7.03 | 6.53 / 7.53 |
| lock from preset with search and trim, N = 8 / 6 (us) | 10 | 3.90 / 4.13 | | | | |
| loop bandwidth, N = 8 / 6 (MHz) | 2 | 0.87 / 0.60 | | | | |
| N change 8 -> 6 -> 8: short pulses, relock failures | 0, 0 | 0, 0 | | | | |

The logic bench (`signoff sim signoff/mdll.toml logic`): failures = 0 over 24 cases. The tap and duty benches are
built and not yet in the sign-off (run time, signoff/pending: bench_budget); on branch tapsfast they gave a
90-degree tap error of 6.2 and 12.8 ps at tt and 30.7 and 20.9 ps at ss (samples 1 and 2, limit 12), and DQS duty
of 48.7 / 50.0% untrimmed / trimmed at tt, N = 8, every run ending at the trim's end (duty_cmp settles in 173 ns
against 60).

The line bench (line_codes) on the line with junction areas on every device and lvt pull-downs in the cell's
input switch and Schmitt stack (branch jarea, 2026-12-22, one run a corner; sf in CI only):

| figure | limit | tt | ss | ff | fs |
|---|---|---|---|---|---|
| band cover margin (%) | 0 | 33.9 | 38.4 | 43.9 | 42.7 |
| band overlap (%) | 20 | 39.7 | 42.1 | 36.2 | 40.5 |
| fine range, least band (ps) | 187.5 | 135.4 | 122.9 | 136.8 | 28.2 |
| largest fine step, every band and A (ps) | 1.2 | 0.74 | 0.71 | 0.77 | 0.86 |
| non-monotonic steps | 0 | 0 | 63 | 0 | 751 |
| tap phases against k T / 8 (ps) | 3 (own row) | 27.0 | 83.4 | 71.6 | 31.3 |
| non-starved delay an edge (ps) | | 96.8 | 125.6 | 74.7 | 102.6 |

The non-monotonic counts come from single measured steps of stage 1 of -0.0015 ps (ss) and -0.01 ps (fs),
within the step runs' repeatability of about 0.015 ps (delay-cell note).

Every corner of every row is in the CI run of this commit (below). The line table that follows is from the CI of
commit 7c91d67: the line before junction areas and the lvt pull-downs, with the earlier line bench.

The line at every corner (CI: line_codes at each corner):

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| band cover margin (%) | 0 | 46.6 | 48.8 | 42.5 | 47.8 | 39.5 |
| band overlap (%) | 20 | 41.0 | 42.9 | 39.7 | 36.8 | 41.2 |
| fine range, least band (ps) | 187.5 | 163.4 | 144.1 | 153.3 | 225.5 | 32.8 |
| line period span (ps) |  | 916 to 2155 | 1096 to 2250 | 801 to 2071 | 1091 to 2795 | 1203 to 2640 |
| non-starved delay an edge, fit over bands (ps) | 45 at ss (R7) | 83 | 106 | 66 | 92 | 87 |
| stage 1 minus a plain stage, bands 0 / 16 / 31 (ps) | 3 | -78 / +9 / +35 | -54 / +40 / +64 | -93 / -10 / +15 | -125 / -6 / +28 | -112 / -19 / +12 |
| stage t_R - t_F, stages 1 to 4, band 16 (ps) | 3 (R6) | 12.2 / 3.6 / 1.6 / 1.7 | 2.8 / -3.1 / -4.6 / -4.7 | 1.7 / 6.8 / 4.8 / 5.1 | 44.9 / 25.9 / 23.0 / 23.7 | 19.2 / 11.1 / 7.1 / 7.6 |
| period step A = 0 to 1, largest band (ps) | 1.2 (all codes) | 0.46 | 0.21 | 2.60 | 0.56 | 0.57 |

![tuning range by band and corner](doc/tuning.png)
![loop from reset to lock, tt, N = 8, cold start (CI of 7c91d67)](doc/lock_tt.png)

The two plots were generated by `doc/plots.py` from the folders of the CI run of commit 7c91d67 (line_codes at every
corner, loop tt N = 8, then started from reset).

## Register map

The logic (`rtl/`: `seq`, `freq_count`, `band_search`, `accum`, `spread`, `duty_trim`, `lockdet`, `regs`, tied in
`mdll_ctrl`) has a 4-bit address, 16-bit register port, written on REF's rising edge and read combinationally.
Reset values of CTRL, OVR, PRESET and WARM come from strap inputs.
The transistor loop co-simulates the warm start (band search skipped, trim held at 0); the logic bench (`logic`)
runs the search, trim, N change and loss of lock round the block models (doc/logic.md).

| addr | name | bits |
|---|---|---|
| 0x0 | CTRL | [0] run, [1] nsel (1: N = 8) |
| 0x1 | OVR | [0] skip band search, [1] hold trim at 0, [2] force codes, [3] loss of lock by end stop only |
| 0x2 | PRESET | [4:0] band, [13:5] A |
| 0x3 | GEAR | [5:0] same-sign decisions before the 1 LSB gear (32), [11:6] lock cycles (32) |
| 0x4 | FORCE | [5:0] trim d when forcing codes |
| 0x5, 0x6 | KEPT8, KEPT6 | [4:0] band, [13:5] A, [15] valid |
| 0x7 | KEPT_TRIM | [5:0] d at N = 8, [13:8] d at N = 6 |
| 0x8 | STATUS (read) | [0] lock (after trim), [1] range_err, [2] search failed, [3] last search scanned every band from the slow side, [7:4] state (0 off, 1 bias, 2 search, 3 restart, 4 inject, 5 run, 6 N change load, 7 N change modulus, 8 error, 9 forced), [15:8] lock drops |
| 0x9 | LIVE (read) | [4:0] band, [13:5] A |
| 0xA | LIVE_TRIM (read) | [5:0] d |
| 0xB | COUNT (read) | [9:0] ring cycles in the last 32 REF cycles, saturating |
| 0xC | WARM | [0] warm start (no bias settle, the preset loaded in the 1/16 LSB gear), [4:1] its fraction |

## CI

`.ci/run` on a clean clone of commit 104cfc2 (empty HOME, shared/ beside it, 8 cores) was started at 19:49 UTC on
2026-12-22 with the loop's 50 ps step, the model and logic benches and the new line bench in the sign-off; its
verdict and minutes go in the issue's closing note and here once read. line_taps, duty and ripple are built but
left out of the sign-off: their runs take 2 to 5 times their run-time lines (signoff/pending, bench_budget).
The paragraphs below are the previous landing's CI.

`.ci/run` on a clean clone of commit 7c91d67 (empty HOME, shared/ beside it), 8 cores, 2026-12-22: pytest 73
passed; the sign-off's last line SIGNOFF OPEN (exit 0): the project's own rows spe_tt_n8 and injection_start and
the locked rows power, band_cover and band_overlap met, every other item on the pending list (`signoff/pending`).
`make check` took 31.8 minutes (the sign-off's spec check 1902 s). The other benches of this landing (the block
benches in `benches/blocks`) are run by hand at the corners their headers name; CI does not run them.

Run times in that CI, 8 runs at once on 8 cores (from the run folders' file times): line_codes 9.6 to 11.1
minutes a corner (32 bands at A = 0, 1 and 504, and A = 252 in bands 0, 16 and 31, in one ngspice session, each
run ending 11 periods after settling); loop 12 to 21 minutes a run (reset to the lock flag's first rise and 34
REF cycles more: 0.9 to 1.5 us of the transistor loop with the logic co-simulated; 8.8 minutes at ss, N = 8,
which fails its injection check). The earlier fixed-length benches took 8 to 9 minutes (line_codes) and 14
minutes (loop) here on 2026-12-21, and line_codes hit its 30-minute time-out on 2026-12-22 (doc/failures.md):
the machine's speed moved by about two between the two days. The sign-off starts `sh mk/jobs.sh` runs at once:
the processors `nproc` gives, capped by a cgroup CPU quota where one is set.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, xschem, Python 3 with numpy and pytest, and `signoff`, the
project's sign-off tool (on this machine image). On a fresh machine:

    make loop      # the whole transistor loop at tt, N = 6 and 8, as the sign-off runs it
    make check     # the tests: pytest, then the whole sign-off (signoff run signoff/mdll.toml)

`make loop` runs both N at tt and exits non-zero when a row it touches misses: at tt, N = 8 the row
settle_agreement misses (28.9%, listed on the pending list), so it exits 1 with every figure printed. `make check` ends with the sign-off's verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`), which `.ci/run` prints.
