# Attempts at the row fine_range (least band's fine range >= 187.5 ps)

1. Drain-switched cell, mirror devices 8 units of W 1 at L 0.15, 6T Schmitt of 1.68 / 5.04 um: band 31's fine
   range 51 ps, band 16's 112 ps at tt (scratch ring deck, ideal bias, u = 9 uA). The mirrors left saturation
   in the second half of the v1 ramp and the 6T Schmitt's delay did not follow the current.
2. Mirror devices 3 units of W 3 / 6 at L 0.3, minimum 6T core with a parallel inverter (the present cell): band
   31's range 211 ps at tt and 189 ps at ss with ideal bias (scratch ring deck); with bias_beta, the loop's loads
   and stage 1 at KF = 3 the least band gives 163 ps at tt, 153 ps at ff and 33 ps at fs (line_codes).
3. The cell with the multiplexer inside (two stacked branches), PMOS supply-side leg switches, VBP to the rising
   edge, junction areas and the floorplan's wire loads (branch cell, 211f64a; not adopted, see the delay-cell
   note): band 31's fine range 121 ps at tt with VBPF of 64 units, 173 ps with 32 units (ring tt); with 24 units
   the line's least band gave 188.1 ps at tt, 160.8 at ss, 161.5 at ff, 298.0 at sf and 254.0 at fs
   (`signoff sim signoff/mdll.toml line_codes --corner C` on that branch, 2026-12-22), while 800 MHz at ss and
   600 MHz at ff fell outside every band.
