# Attempts at the row replaced_cycle (p-p of the cycle period at P0, locked, <= 25 ps)

1. Detector on mux_front's inverter outputs without input buffers: the replaced cycle alternated by 27 ps with
   the detector's decision (scratch loop run, tt, N = 8; dj_pp 31 ps).
2. Two identical inverters on each detector input: 13.3 ps at tt N = 8 and 31.4 ps at tt N = 6 (CI; with the
   taps padded to 10 fF and a 1.6 us run; 13.1 and 26.6 ps before the padding, loop tt).
3. Not an attempt at this row, but it moved the figures: the loop runs from a band and code for each corner
   (band with its lock code nearest mid-range, start 1% fast; benches/presets.py) and ends 34 REF cycles after the
   lock flag's first rise. tt: 10.9 ps (N = 8) and 17.9 ps (N = 6); ff 13.0 / 11.6; fs 12.1 / 5.8; ss, N = 6
   16.1; sf 34.7 / 35.2 (missed); ss, N = 8 not injection-locked (loop runs at each corner, README). At tt, N = 8
   from the band-16 code of the first landing the figure had been 13.3 ps, and from band 13 at the lock code
   itself 25.2 ps, with the accumulator wandering over 8 codes in the window: the figure follows the
   accumulator's limit cycle as much as the circuit.
4. At ss, N = 8 with the window gate on the taps (sel_gen, commit 9691ea2): injection-locked, 124 ps p-p (loop at
   ss, N = 8): the cycle after the injected edge is 1335 ps, slowed by mux_front's late select inverter (spe
   attempts, attempt 5). sf not run on this commit.
5. The warm start acquiring as any start does, and the first decision on the second select window's vote (logic,
   commit 4cf0252, branch warmgear; runs as in the spe attempts, attempt 6). dj_pp_ps over the lock flag's window:

   | corner, N | before: CI of 00f854c (ps) | branch warmgear (ps) | run folder (/tmp/warmgear/) |
   |---|---|---|---|
   | tt, 8 | 14.9 | 14.46 | tt_8_d3 |
   | tt, 6 | 28.7 | 20.45 | tt_6 |
   | ss, 8 | 229.4 | 115.6 | ss_8_m15 |
   | ss, 6 | 37.6 | 20.7 | ss_6 |
   | sf, 8 | 94.4 | 50.73 | sf_8 |
   | ff, 8 | 27.9 | 18.26 | ff_8 |
   | ff, 6 | no figure | 21.60 | ff_6_d3 |
   | sf, 6 | 34.9 | 31.86 | sf_6 |
   | fs, 8 | 55.3 | not locked by 1.5 us | fs_8 |
   | fs, 6 | 31.9 | 11.10 | fs_6 |

   The windows no longer hold the start's ramp, and the row is met at tt and ff for both N and at ss and fs for
   N = 6. At ss, N = 8 the cycle after the injected edge runs about 1350 ps against 1240 to 1253 ps
   (attempt 4), and sf, N = 8 and 6 stay at 50.7 and 31.9 ps.


## The drawn line

6. On the drawn line (CI of b78fe16, 2026-12-24): 43.98 / 36.27 ps at tt (N = 8 / 6), 46.69 ss, N = 6, 32.41 /
   42.87 ff, 167.38 sf, N = 6, 36.53 fs, N = 6; the injected edge reached the detector 12.6 ps early and the
   window's close ran late (review R30, R31).
7. The injected edge made symmetric and the close taken earlier (merge of branch r30, commit 53b9507), and the
   lock flag's 32-decision rule (commit 3327a0b): 13.678 / 13.870 ps at tt, 15.950 ss, N = 6, 12.282 / 35.979
   ff, 17.495 sf, N = 6, 15.204 fs, N = 6 (loop at each point, `signoff sim signoff/mdll.toml loop --corner C
   --at nmul=N`, 2026-12-25): met at six of the seven points with a band; ff, N = 6 is left, not yet split by
   cycle.
