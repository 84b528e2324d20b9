# Attempts at the row stage1_match (stage 1 within 3 ps of a plain stage)

1. KF = 1.3, 2.0, 3.0, 4.0 on stage 1's dcell (scratch line deck, tt, A = 252): stage 1 minus a plain stage
   +38 ps, +17 ps, +28 ps (with the detector on INA/INB), +24 ps at band 16; KF above 3 barely moves it, and
   at band 0 KF = 3 leaves stage 1 about 58 ps fast. line_codes tt with KF = 3: +9 ps at band 16.
2. Stage 1 the same dcell as the others, the multiplexer its second branch, KF gone (branch cell, 211f64a; not
   adopted): stage 1 against a plain stage 3.6 ps at tt and 15.0 ps at ff (line_codes on that branch); in the ring
   at ss, band 31, stage 1's delays within 0.6 ps (code 0) and 3.8 / 5.2 ps (code 63) of stages 2 to 4; INB's delay
   59.3 ps rising, 47.0 falling (ring ss). The row itself gave way to the tap phases' row (R21).
