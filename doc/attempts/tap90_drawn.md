# Attempts at the row tap90_drawn (the extracted line's 90-degree tap at 800 MHz, no mismatch)

Runs: `signoff sim signoff/line.toml line_ring --corner C` on the layout of the attempt (one run a corner,
2026-12-23 and 24). The error is t(P90) - t(P0) - T/4, the larger of the rising and falling edges'.

1. The first drawn line (stage tile 24 x 47.3 um, multiplexer 26.1 x 4.05 um, the channel on nine levels): no
   figure at tt. The fastest code (band 31, A = 504) runs at 1376.2 ps, so the bench finds no code for 1250 ps.
   The stage outputs carried 14 to 16 fF of wiring, each v1 3.5 fF ('Design failures', the first drawn line).
2. The stage tile redrawn for its signal nodes and narrowed to 16 um (v1 1.9 fF, OUT 2.5 fF, IN 0.7 fF in the
   tile): tt 51.2 ps (rising -51.2, falling -42.6) at band 31, A = 393; ss no figure (fastest code 1528.4 ps).
3. On top of 2: the multiplexer redrawn (INA and INB 3.4 fF, Y 2.2 fF in the tile), the channel's levels shared,
   S4's stretch moved clear of the detector inputs: tt 31.6 ps (rising -31.6, falling -31.6) at band 30, A = 246;
   ff 21.2 ps (rising +9.2, falling -21.2) at band 17, A = 219; ss, sf and fs no figure (fastest codes 1450.8,
   1401.3 and 1507.0 ps).

Analysis. At tt both edges of P90 come 31.6 ps early: stages 2 and 3 together are faster than half the ring,
because stage 1 carries the multiplexer's inverter and pass gate (INB and Y now 6.4 and 5.8 fF of wiring against
none and 2 fF on the schematic) and stage 4 the longest hop back to B. KF = 3 speeds stage 1 by its starved part,
which at band 30 is small, so the drawn line, which locks five times higher in band than the schematic (band 30
against 11 at tt), loses the compensation that the schematic had there (10.3 ps on the schematic at tt). The same
dependence on the band is the schematic's own tap-phase miss (review C1, R21; tap_phases). At ss, sf and fs the line
does not reach 800 MHz at all (band_cover), so the row has no figure there until the cell is faster (the
architecture's order of work, the cell's speed at ss).
