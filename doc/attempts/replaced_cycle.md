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
