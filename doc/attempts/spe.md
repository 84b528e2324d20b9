# Attempts at the row spe (static phase error, injected edge against the others, <= 15 ps), at ss, N = 8

The row is met at every other corner and N (loop runs named in the README). At ss, N = 8 the loop did not
injection-lock in this landing; 'Design failures' ('Loop at ss, N = 8') has the waveforms' account.

1. Preset band and code at the line's own lock code (band 20, A = 251; benches/presets.py without the fast start):
   the ring, 0.5% slower than the line's, ran free at 1256 ps; every select window found REF already high and
   was skipped, and the accumulator's flag rose on alternating votes (scratch loop run at ss, before the bench's
   injection check existed: it printed spe 0.1 ps of a free-running ring).
2. Start code 1% fast (A = 289): the first window injected, then the windows opened at or after REFB's edge in
   32 of 32 REF cycles of the measuring window; the bench exits without figures (scratch loop run at ss of
   commit 3fb8b9c).
3. Both halves of mux_front's transmission gates driven by a two-inverter select buffer (commit 38893e9): the
   loop injection-locked at ss, N = 8 with 21.7 ps, but sf, N = 8 went from 2.3 to 29.2 ps and the replaced cycle
   at ff, N = 8 from 13 to 141 ps (clean-clone CI run of 38893e9). Reverted.

4. The select window opened on FB's rise (sel_gen, commit 87ebfc5): not injection-locked in the lock flag's window
   (locked = 0, no figures), though the loop reached injection lock after the 50 ps step (lock row's attempts,
   attempt 4; loop at ss, N = 8 of that commit).
5. The window gate on the taps themselves (sel_gen, commit 9691ea2): injection-locked at ss, N = 8 (locked = 1),
   spe 39.4 ps, replaced cycle 124 ps (loop at ss, N = 8, 1872 s). The replaced cycle is 1217 ps and the one after
   it 1335 ps against about 1255 ps for the others: SEL falls 183 ps after the injected P0 rise, and mux_front's
   minimum select inverter turns B's NMOS on late, so INB's fall (about 480 ps after P0's rise) reaches stage 1
   slowly and P0's high time after the injected edge is 704 ps (604 ps before it). Next: SEL's complement driven
   as hard as SEL itself (the stage-1 cell's select devices in the cell's redesign), so neither branch waits on a
   minimum inverter; not a change of sel_gen's window.
6. The warm start acquiring as any start does (1 LSB steps to the first sign alternation, the lock flag 32 REF
   cycles after it) and the first decision on the second select window's vote (logic, commit 4cf0252, branch
   warmgear). At ss, N = 8 the loop stepped 65 LSB up from the model's code and locked at A = 310.4, 1060 ns
   after the start: spe 18.3 ps, against 133.9 ps read on the old warm start's ramp. The other corners:

   | corner, N | before: CI of 00f854c (ps) | branch warmgear (ps) | run folder (/tmp/warmgear/) |
   |---|---|---|---|
   | tt, 8 | 4.69 | 7.58 | tt_8_d3 |
   | tt, 6 | 20.6 | 12.87 | tt_6 |
   | ss, 8 | 133.9 | 18.33 | ss_8_m15 |
   | ss, 6 | 29.9 | 7.15 | ss_6 |
   | sf, 8 | 58.9 | 13.65 | sf_8 |
   | ff, 8 | 9.28 | 10.45 | ff_8 |
   | ff, 6 | no figure | 3.30 | ff_6_d3 |
   | sf, 6 | 22.4 | 15.54 | sf_6 |
   | fs, 8 | 43.7 | not locked by 1.5 us | fs_8 |
   | fs, 6 | 16.3 | 4.16 | fs_6 |

   Each run is `signoff sim signoff/mdll.toml loop --corner C --at nmul=N --out /tmp/warmgear/FOLDER`
   (2026-12-23). At fs, N = 8 the accumulator rose 1 LSB a cycle from A = 245.8 to 388.8 without an alternation
   while the ring's period moved only from 1254 to 1249 ps, so its lock lies well above A = 388 (fine_range is
   28.2 ps at fs); the 43.7 ps before was read on a ramp. At ss, N = 8 the cycle after the injected edge is still
   about 100 ps long (attempt 5), and the window holds 2 LSB of the locked gear's ramp after the pull-in's
   overshoot.


## The drawn line

The loop on the extracted line (signoff run signoff/mdll.toml on branch drawn at 1fba893, 2026-12-24): spe 31.08 /
23.28 ps at tt (N = 8 / 6), 40.27 at ss, N = 6, 15.24 / 27.32 at ff, 32.18 at sf, N = 6 and 18.97 at fs, N = 6;
no lock at ss, sf and fs, N = 8, where the line reaches no 800 MHz (band_cover). At tt, N = 8 the model's
injection excess (the injected deck at the model's own code) read 92.9 ps against 3.99 on the schematic: the
cycle after the injected edge runs long, as at ss, N = 8 on the schematic (sel_window_margin).

1. The same model run at tt, N = 8 on a copy whose extraction has the capacitors of SEL and the multiplexer's
   selb removed (7.1 and 6.1 fF, 2.3 of it between the two): excess 19.9 ps against 94.6 with them
   (`signoff sim signoff/mdll.toml model --corner tt --at nmul=8` on each copy, 2026-12-24). The select edges,
   slowed by the drawn wire, open the window late.
2. The multiplexer's select inverter three times minimum (N 1.26, P 2.52 um, drawn): excess 5.97 ps. Kept.
3. Attempt 2 with sel_gen's SEL driver twice as wide as well: 5.70 ps. Not kept: no gain worth the load on seln.

## The injected edge and the lock flag (reviews R30 to R32)

4. The injected edge made symmetric (review R30, R31: INB's load alike in both select states, a shield between
   INA and INB, sel_gen's output and the select inverter wider; merge of branch r30, commit 53b9507), with the
   transistors at tt started where the search's worst hand-over leaves them (R32): 23.685 / 11.384 ps at tt
   (N = 8 / 6) (loop tt on d8b294d, 2026-12-25). At N = 8 the flag rose during a 1/16 LSB ramp 7 LSB short of
   lock; from the model's lock code the same deck read 5.800 ps ('Design failures', the flag on a ramp).
5. The lock flag rises only where the last 32 decisions moved A by at most 1 LSB (commit 3327a0b): 6.864 / 4.953
   ps at tt, 8.109 at ss, N = 6, 4.203 / 4.607 at ff, 6.137 at sf, N = 6, 8.516 at fs, N = 6, within the limit at
   every point with a band (loop at each point, `signoff sim signoff/mdll.toml loop --corner C --at nmul=N`,
   2026-12-25). The row stays unmet only at ss, sf and fs, N = 8, where the line has no band (band_cover).
