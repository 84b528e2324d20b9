# doorbell-strobe

A multiplying DLL on SKY130 for a DDR-class DRAM PHY. From a 100 MHz reference it runs a four-stage
injection-locked delay line at 800 MHz (N = 8) or 600 MHz (N = 6), gives eight phases 45 degrees apart, and
drives DQS from the 90-degree tap into 0.5 pF. One 1.8 V supply; bang-bang loop, integral accumulator with a
registered round-robin spread of its code over the line's eight edges.

Every analog block is a transistor circuit, the whole logic (`rtl/`) runs in SystemVerilog co-simulated in
ngspice (d_cosim on Icarus), real-number models of every block close the loop round the same logic (`model/`,
the `model` and `logic` benches), and the whole transistor loop, started from preset codes for each corner,
injection-locks. The line's repair asked for by the reviews (the multiplexer inside every cell and the rest) was
built and measured as a candidate and not adopted, because it loses 800 MHz at ss (delay-cell note); the open
items, the logic's flow and the layout are on `signoff/pending`.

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

### This landing (commit 104cfc2), measured by single benches

| figure | limit | tt, N = 8 / 6 | run |
|---|---|---|---|
| locked | 1 | 1 / 1 | `signoff sim signoff/mdll.toml loop --corner tt`, 2026-12-22 |
| static phase error (ps) | 15 | 3.76 / 2.80 | same |
| replaced cycle p-p (ps) | 25 | 12.8 / 13.1 | same |
| supply power (mW) | 8 at N = 8 | 4.42 / 3.20 | same |
| settling after a 50 ps step, transistors / model (ns) | | 625 / 445, 465 / 445 | same |
| settle mismatch (%) | 20 | 28.9 / 4.4 | same |
| random jitter, estimate (ps) | 10 | 3.95 / 12.1 | `signoff sim signoff/mdll.toml model --corner tt`, 2026-12-22 |
| lock from preset with search and trim (us) | 10 | 3.90 / 4.13 | same |
| loop bandwidth (MHz) | 2 | 0.87 / 0.54 | same |
| N change 8 -> 6 -> 8: short pulses, relock failures | 0, 0 | 0, 0 | same |
| logic bench failures | 0 | 0 (24 cases) | `signoff sim signoff/mdll.toml logic` |

The line bench (line_codes, landed line) on branch meas before its merge, 2026-12-22, one run a corner:

| figure | limit | tt | ff | sf |
|---|---|---|---|---|
| band cover margin (%) | 0 | 47.2 | 43.2 | 49.8 |
| band overlap (%) | 20 | 40.9 | 41.0 | 38.4 |
| fine range, least band (ps) | 187.5 | 166.3 | 163.9 | 226.7 |
| largest fine step, every band and A (ps) | 1.2 | 0.891 | 0.894 | 1.296 |
| non-monotonic steps | 0 | 0 | 0 | 0 |
| tap phases against k T / 8 (ps) | 3 (own row) | 39.8 | 63.6 | 66.4 |

Every corner of every row is in the CI run of this commit (below). The tables that follow are the previous
landing's CI (commit 7c91d67), kept for comparison: the loop bench then had no 50 ps step and the select window
opened on P0's fall.

The whole loop on transistors (CI: loop at each corner), from reset and the preset band and start code of each
corner (below), over 32 REF cycles from the lock flag's first rise. A run counts as locked only if the select
window was open at REFB's edge in every one of those cycles; at ss, N = 8 it was not (doc/failures.md).

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| static phase error, N = 8 / 6 (ps) | 15 | 2.06 / 0.40 | not locked / 0.26 | 3.32 / 2.92 | 2.34 / 0.18 | 2.09 / 0.71 |
| replaced cycle p-p, N = 8 / 6 (ps) | 25 | 10.9 / 17.9 | not locked / 16.1 | 13.0 / 11.6 | 34.7 / 35.2 | 12.1 / 5.8 |
| largest cycle error, window with a 6-bit carry, N = 8 / 6 (ps) | (R9) | 5.5 / 10.2 | not locked / 11.9 | no carry / no carry | 26.3 / 19.2 | 8.1 / no carry |
| lock flag from reset, N = 8 / 6 (ns) |  | 872 / 932 | not locked / 932 | 862 / 912 | 712 / 872 | 682 / 1122 |
| accumulator's mean in the window, N = 8 / 6 |  | 270.5 / 236.4 | not locked / 222.2 | 247.8 / 199.6 | 282.6 / 219.2 | 260.2 / 274.7 |
| supply power of the blocks, N = 8 / 6 (mW) | 8 at tt, N = 8 | 4.33 / 3.12 | not locked / 2.96 | 4.53 / 3.34 | 4.07 / 2.88 | 4.11 / 2.89 |
| P0 pulses under 40% of the period, N = 8 / 6 | 0 (own row, tt) | 0 / 0 | not locked / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| lock drops, N = 8 / 6 |  | 0 / 0 | not locked / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

Preset band and start code (in place of the band search, not built yet), printed by `benches/presets.py` from
line_codes runs of 2026-12-22 (`signoff sim` at tt, ff and sf; at ss and fs the clean-clone sign-off of commit
05ac007, the same line with the earlier fixed-length runs): the band whose lock code is nearest mid-range, and a
start code that runs the ring 1% fast (at most 40 codes above the lock code) so that the first select windows
open before REF's edge (review R1). Printed from the CI's own line_codes folders the table is the same but at fs,
where the band's fine range is 33 ps: band 28 from 251 (lock code 211) and band 10 from 328 (288).

| N | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 8: band, start code (lock code) | 13, 299 (268) | 20, 289 (251) | 10, 275 (247) | 25, 295 (267) | 28, 258 (218) |
| 6: band, start code (lock code) | 4, 271 (235) | 6, 256 (220) | 3, 234 (199) | 11, 246 (218) | 10, 329 (289) |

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
![loop from reset to lock, tt, N = 8](doc/lock_tt.png)

The two plots are generated by `doc/plots.py` from the CI run's folders (line_codes at every corner, loop tt N = 8).

## Register map

The logic (`rtl/`: `seq`, `freq_count`, `band_search`, `accum`, `spread`, `duty_trim`, `lockdet`, `regs`, tied in
`mdll_ctrl`) has a 4-bit address, 16-bit register port, written on REF's rising edge and read combinationally.
Reset values of CTRL, OVR and PRESET come from strap inputs.
The transistor loop co-simulates the preset path (band search skipped, trim held at 0); the logic bench (`logic`)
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
