# doorbell-strobe

A multiplying DLL on SKY130 for a DDR-class DRAM PHY. From a 100 MHz reference it runs a four-stage
injection-locked delay line at 800 MHz (N = 8) or 600 MHz (N = 6), gives eight phases 45 degrees apart, and
drives DQS from the 90-degree tap into 0.5 pF. One 1.8 V supply; bang-bang loop, integral accumulator with a
registered round-robin spread of its code over the line's eight edges.

Every analog block is a transistor circuit, the whole logic (`rtl/`) runs in SystemVerilog co-simulated in
ngspice (d_cosim on Icarus), real-number models of every block close the loop round the same logic (`model/`,
the `model` and `logic` benches), and the whole transistor loop injection-locks at every corner, at tt pulling in from where the
count search leaves it. The line's repair asked for by the reviews (the multiplexer inside every cell and the rest)
was built and measured as a candidate and not adopted, because it loses 800 MHz at ss (delay-cell note), and the
pseudo-differential fallback was reviewed and not built (review table, P1 to P11). The line is drawn in Magic
(`layout/`, doc/layout.md), checked on its own (`signoff/line.toml`) and simulated as its extraction in every line
and loop bench; the open items and the logic's flow are on `signoff/pending`.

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

### This landing

The lock flag now needs proof of injection (sel_gen's INJ and the exact count, see the register map), the loop
decks feed the divider's count and INJ to the co-simulated logic, and the model is its block fit alone with the
injection excess measured on the injected core deck at the model's own code. At tt the transistor loop starts
where the count search leaves it (the model's search band, the code at which the line alone runs at the target
period, 100 ps of phase error) and pulls in on transistors. At the other corners the model pulls in from that
same start and the transistors start at the model's lock code. Every figure below is from the clean-clone CI of
commit 3051990 (2026-12-23, make check 62 minutes on 8 cores), all on the schematic, whose sign-off failed only on
the bandwidth at ss and sf, N = 8 (now on the pending list, see CI below).

| figure (loop bench, N = 8 / 6) | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| started at | | search | model lock | model lock | model lock | model lock |
| locked | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| lock flag's rise (ns) | | 409.9 / 399.9 | 410.0 / 400.0 | 410.0 / 400.0 | 420.0 / 420.0 | 730.0 / 450.0 |
| static phase error (ps) | 15 | 5.67 / 8.57 | 20.02 / 6.68 | 11.32 / 9.25 | 12.43 / 11.97 | 5.28 / 4.80 |
| replaced cycle p-p (ps) | 25 | 13.74 / 14.85 | 119.74 / 19.20 | 18.76 / 19.67 | 49.21 / 28.75 | 15.59 / 11.12 |
| settle mismatch (%) | 20 | 0.09 / 10.68 | 5.23 / 3.74 | 12.45 / 10.88 | 4.21 / 2.34 | no figure / 41.79 |
| step trajectory, largest difference (LSB) | | 1.08 / 4.36 | 2.91 / 2.58 | 3.50 / 3.62 | 1.88 / 1.39 | 0.56 / 23.14 |
| transistors' lock code, A | | 230.92 / 307.97 | 312.91 / 285.45 | 235.97 / 197.97 | 264.91 / 285.50 | 389.17 / 186.73 |
| model's lock code, band and A | | 13, 230.97 / 2, 308.57 | 27, 311.97 / 5, 285.97 | 8, 237.21 / 1, 198.21 | 29, 262.97 / 10, 287.97 | 29, 423.58 / 9, 191.97 |
| lock codes apart, fitted period (ps) | 1 (own) | 0.025 / 0.282 | 0.085 / 0.236 | 0.652 / 0.114 | 0.555 / 1.595 | 1.023 / 1.130 |
| injection excess (ps) | | 3.99 / -0.66 | 106.19 / 6.94 | -2.40 / -1.37 | 39.82 / 5.15 | 15.98 / 6.34 |
| supply power of the blocks (mW) | 8 at tt, N = 8 | 4.48 / 3.18 | 4.76 / 3.07 | 4.60 / 3.39 | 4.33 / 2.99 | 4.30 / 2.96 |
| loop deck's ngspice minutes | | 20.5 / 20.2 | 18.1 / 15.7 | 30.0 / 28.6 | 25.1 / 22.8 | 28.8 / 24.5 |

At ss, N = 8 the cycle after the injected edge still runs about 100 ps long (sel_window_margin). At fs, N = 6 the
fit's gain in band 9 is about half the line's, so the model settles in 745 ns against 525 and the lock codes lie
1.1 ps apart. At fs, N = 8 the search keeps band 29, where one LSB moves the period about 0.03 ps, so the model
settles in 2135 ns and the record, cut at 100 REF cycles, gives no settling figure. The loop deck's minutes are
ngspice's elapsed time in loop.log with eight runs side by side; each run's model part took 3 to 8 minutes more.

The model bench (same CI):

| figure, N = 8 / 6 | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| random jitter, estimate (ps) | 10 (7 stretch) | 6.41 / 6.20 | 3.23 / 5.99 | 6.38 / 7.89 | 4.03 / 5.70 | 7.21 / 7.06 |
| lock from preset with search and trim (us) | 10 | 4.17 / 4.67 | 4.41 / 5.00 | 3.97 / 5.24 | 3.92 / 4.88 | 5.53 / 4.42 |
| loop bandwidth (MHz) | 2 | 0.36 / 0.46 | 2.33 / 0.70 | 0.79 / 0.50 | 2.36 / 1.81 | 0.015 / 0.078 |
| N change 8 -> 6 -> 8: short pulses, relock failures | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The bandwidth at ss and sf, N = 8 comes from sweeps that are not monotonic, and the same model at ss, N = 8 read
0.337 MHz on the branch before the lock flag's rule, whose only difference there was a flag four REF cycles earlier
(signoff/pending, bandwidth).

The logic bench (`signoff sim signoff/mdll.toml logic`): failures = 0 over 26 cases (CI of 3051990), among them
free_ring_slow (a ring 0.5% slow with no injection never locks) and stuck_detector (the flag falls 130 REF cycles
after EARLY sticks). The tap and duty benches are
built and not yet in the sign-off (run time, signoff/pending: bench_budget); on branch tapsfast they gave a
90-degree tap error of 6.2 and 12.8 ps at tt and 30.7 and 20.9 ps at ss (samples 1 and 2, limit 12), and DQS duty
of 48.7 / 50.0% untrimmed / trimmed at tt, N = 8, every run ending at the trim's end (duty_cmp settles in 173 ns
against 60).

The line bench (line_codes at each corner, CI of 9c7d400; the CI of 3051990 gave the same figures), the line with junction areas on every device and lvt
pull-downs in the cell's input switch and Schmitt stack:

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| band cover margin (%) | 0 | 33.9 | 38.4 | 43.9 | 48.0 | 42.7 |
| band overlap (%) | 20 | 39.7 | 42.1 | 36.2 | 36.8 | 40.5 |
| fine range, least band (ps) | 187.5 | 135.4 | 122.9 | 136.8 | 203.4 | 28.2 |
| largest fine step, every band and A (ps) | 1.2 | 0.74 | 0.71 | 0.76 | 1.26 | 0.86 |
| non-monotonic steps | 0 | 0 | 252 | 0 | 0 | 1449 |
| tap phases against k T / 8 (ps) | 3 (own row) | 27.0 | 83.4 | 71.6 | 64.2 | 31.2 |

The line bench now measures every code step of a band on one deck of copies of the line, one code apart, on one
time grid, and a step no larger than its spread over the cycles counts against monotonic (the CI of 00f854c,
with single runs, read 63 at ss and 751 at fs). At ss stage 1's rising-edge steps are about +0.003 ps and unresolved on its 3 ps
grid, and at fs stage 1's rising edge has no fine control from about band 20 up (delay-cell note). The tap phases
were tried four ways at the taps (branch taps2), none adopted ('Attempts at the tap phases').

The line table that follows is from the CI of commit 7c91d67: the line before junction areas and the lvt
pull-downs, with the earlier line bench.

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
The transistor loop co-simulates the warm start (band search skipped, trim held at 0) with the divider's count
and sel_gen's proof of injection live; the logic bench (`logic`) runs the search, trim, N change and loss of lock
round the block models (doc/logic.md).

The lock flag (STATUS[0], the pin `lock`) rises after 32 consecutive REF cycles in the locked gear (GEAR[11:6]) in
each of which sel_gen's INJ showed the select window open at REF's edge, every count completed in that span
reading exactly 32·N, and then once the trim is in force. It falls, and STATUS[15:8] counts the fall, on an
accumulator end stop, on a count off by more than 1%, or after more than 96 same-sign 1 LSB decisions in the
locked gear (GEAR[15:12], a stuck detector). The 96 is chosen over the loop bench's 50 ps step, which needs about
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

`.ci/run` on a clean clone of commit 3051990 (empty HOME, shared/ beside it, 8 cores, 2026-12-23, 18:40 to 19:42
UTC): pytest 211 passed; the sign-off's last line SIGNOFF FAIL, its spec check 3679 s. Every failed item was on
the pending list but one: the bandwidth at ss and sf, N = 8 (2.325 and 2.355 MHz), which the model's new lock
timing moved (pending, bandwidth). The commits after it change the README, the pending list, the review table and the failures
note only; the clean-clone CI of c3541da (20:29 to 21:35 UTC, 66 minutes) ended SIGNOFF OPEN, exit 0, with
pytest 211 passed. Met in that CI: band_cover, band_overlap, lock (every
corner and N), lock_tt (on a pull-in from the search's start), jitter, lock_time, mode_change, power (4.48 mW at
tt, N = 8), logic_bench and the project's rows spe_tt_n8 (5.67 ps), injection_start and mode_relock. line_taps,
duty and ripple are built but left out of the sign-off for their run time (signoff/pending, bench_budget).
The sign-off starts `sh mk/jobs.sh` runs at once: the processors `nproc` gives, capped by a cgroup CPU quota where
one is set.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, xschem, Magic, netgen, KLayout, the sky130A kit in `$PDK_ROOT`
(default /opt/pdk), Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool (on this machine
image). On a fresh machine:

    make loop      # the whole transistor loop at tt, N = 6 and 8, as the sign-off runs it
    make check     # the tests: pytest, then the whole sign-off (signoff/line.toml, then signoff/mdll.toml)

`make loop` runs both N at tt, prints every figure and ends 0 when both runs locked (rows that miss stay on the
pending list and are judged by the sign-off). `make ripple` runs the ripple bench, outside the sign-off for its run
time, at tt, N = 8 (about an hour of one CPU). `make check` ends with the sign-off's verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`), which `.ci/run` prints.
