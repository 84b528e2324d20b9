# Attempts at the ss speed of the line (row band_cover: 800 MHz inside a band at ss)

Each attempt is one change against the cell as committed by the cell's design (blocks/dcell.sp at the start of
this list) unless it says 'on top of'. Figures: ring at ss (`benches/blocks/ring.py ss RUN --blocks DIR`), periods
in ps at band 31 codes 0 / 63, band 16 and band 0 at code 0, and the non-starved part an edge (fit over bands 0, 16,
31). Aim: band 31 at code 63 near 1200 ps with a fine range near 190 ps; budget 1050 ps and 95 ps an edge.

1. The committed cell (baseline, run r01_base): 1526 / 1364, 1689, 2265; non-starved 156 ps. t_R - t_F of stages
   2 to 4 +2.5 / -19.6 ps at codes 0 / 63.
2. Dummy branch of stages 2 to 4 with A high instead of low (na hangs on v1 through XINA instead of pa through
   XIPA; run r02_dummyVDD): 1508 / 1366, 1647, 2150; non-starved 158 ps. No gain at code 63, and t_R - t_F of
   stages 2 to 4 moves to -44 / -53 ps. Not kept.
3. Output inverter at 70%, N 1.4 lvt / P 3.6 (less gate on v1; run r_c04_outsmall): 1458 / 1323, 1591, 2045;
   non-starved 155 ps; t_R - t_F +3.5 / -15.5 ps. Kept for the next steps.
4. Input devices 1.5 times (N 1.5 lvt / P 3, in_inv alike; run r_c05_inwide): 1636 / 1380, 1874, 2703;
   non-starved 154 ps. Slower: their drains and the dummy's add to v1 more than their drive gains. Not kept.
5. Edge mirror XN and its diode XDR as nfet_01v8_lvt (run r_c03_mirlvt): 1527 / 1364, 1690, 2268; non-starved
   156 ps. No change: at these currents the mirror is not what limits the edge. Not kept.
6. Output inverter at 50%, N 1 lvt / P 2.6 (run r_c06_out1): 1481 / 1360, 1600, 2011; non-starved 160 ps. Faster
   starved part but a slower output edge: worse than attempt 3 at code 63. Not kept.
7. On top of attempt 3: VBPF's diode of 16 units instead of 24 (fine current at full code 1.5 times more; run
   r_c07_vbpf16): 1458 / 1305, 1591, 2045; non-starved 155 ps; band 31's fine range 152 ps (135 in attempt 3).
   Split of an edge at code 63 (scratch run of attempt 3's ring, v1 of stage 2 probed): input to v1 83 / 90 ps,
   v1 to output 62 / 71 ps (rising / falling output): code 63 sits 65 ps of period above the non-starved floor,
   so more current cannot reach 1200 ps.
8. On top of attempt 3: PMOS selects W 5 instead of 3.5 (run r_c08_psel5): 1426 / 1292, 1558, 1988; non-starved
   152 ps; t_R - t_F of stages 2 to 4 +18.6 / -2.7 ps. Kept for the next steps.
9. On top of attempt 7: NMOS selects W 3 instead of 2 (run r_c09_nsel3): 1418 / 1278, 1528, 1866; non-starved
   157 ps; t_R - t_F -5.8 / -24.0 ps. Kept for the next steps.
10. Attempts 3, 7 and 8 together (run r_c10): 1426 / 1274, 1558, 1988; non-starved 152 ps; band 31's fine range
    151 ps; t_R - t_F +18.3 / -5.4 ps.
11. Attempts 3, 7, 8 and 9 together: output inverter N 1.4 lvt / P 3.6, selects N 3 lvt / P 5, VBPF 16 units (run
    r_c11): 1385 / 1247, 1494, 1800; non-starved 155 ps (fit error 14 ps); fine range 138 ps; t_R - t_F +8.8 /
    -11.9 ps. Band 0 is now only 1.30 times band 31 (1.48 in attempt 1): the wider selects share more charge
    into v1 and starve less.
12. As attempt 11 with selects N 4 lvt / P 7 (run r_c12): 1335 / 1212, 1422, 1612; non-starved 156 ps (fit error
    18 ps); fine range 123 ps; t_R - t_F +14.4 / -5.5 ps. Band 31 at code 63 nearly reaches 1200 ps, but band 0 is
    only 1.21 times band 31's code 0.
13. Attempt 11 at ff (ring ff, run r_c11_ff): 871 / 717 at band 31, 972 at band 16, 1067 at band 0. The slow end
    of the line at ff, which must hold 1666.7 ps, is lost by far: the committed cell already gives 1615.5 ps at
    band 0, code 0 at ff (line_codes ff, the cell's design's run of 17:37 UTC), under 1666.7 ps. What the wider
    selects and the smaller output inverter buy at ss is less starving, not a lower floor.
14. The committed cell and attempt 3 at ff (runs r_base_ff, r_c04_ff): band 31 1010 / 805 and 933 / 770, band 16
    1190 and 1071, band 0 1610 and 1386. Attempt 3 buys 41 ps at band 31, code 63 at ss and costs 224 ps of the slow
    end at ff. The ratio that band_cover needs between band 0, code 0 at ff and band 31, code 63 at ss is at least
    1666.7 / 1250 = 1.33 before the margins; it is 1610 / 1364 = 1.18 for the committed cell, 1.05 for attempt 3
    and 0.86 for attempt 11. No attempt is kept; the cell stays as committed.
15. Attempt 12 with bias_beta's fixed band units 3 instead of 12 (band 0 at a quarter of its current; runs
    r_c14_ss, r_c14_ff): at ss 1379 / 1217 at band 31, 1519 at band 16, 1491 at band 0 (band 0 faster than band
    16: not understood, not looked into); at ff 864 / 702, 939, 1042. The wide selects' shared charge sets band
    0's edge, not its current: a wider band span does not bring the slow end back with this cell. Not kept (the
    fit of the non-starved part assumes 12 fixed units and is void here).

Result: nothing reaches 1200 ps at code 63 while keeping the slow end; the best figure at ss is 1212 ps (attempt
12), at the cost of band 0 at ff (about 1050 ps against 1666.7 ps). The committed cell (1364 ps at ss, 1610 ps for
band 0 at ff) is kept; band_cover stays unmet at both ends.

## The landed line with junction areas

From here the subject is the landed line (single-ended cell, mux_front and stage 1 at KF = 3), with junction areas
on every device of dcell, bias_beta and mux_front (036afcd; tap_buf had them). Ring figures are
`benches/blocks/ring.py CORNER RUN --old` on blocks in a scratch tree (stage 1 a plain cell behind an inverter,
so they rank the cell's levers and are not the line's periods): periods in ps at band 31 codes 0 / 63, band 16
and band 0 at code 0, and the non-starved part an edge. Line figures are `signoff sim signoff/mdll.toml line_codes`.

16. Junction areas alone (line_codes ss, run ss0; ff, run ff0; 2026-12-22). At ss band 31 ran at 1377.0 ps at
    A = 0 and 1250.4 ps at A = 504: cover -0.31%, 800 MHz in no band, and the bench stopped before the lock
    points. Non-starved 133.3 ps an edge (106 before), least fine range 126.6 ps, overlap 42.2%, largest step
    0.73 ps. At ff cover held at 36.4% (band 0 at A = 0 1894.8 ps), fine range 141.4 ps, tap phases 75.2 ps,
    stage t_R - t_F 13.5 to 19.2 ps at the N = 8 lock point and 21.2 to 33.4 at N = 6.
17. Ring of the same blocks (runs r_base_ss, r_base_ff): ss 1386.0 / 1215.9, 1611.8, 2396.1, non-starved 125.6;
    ff 1064.1 / 876.0, 1317.3, 2166.0, non-starved 81.6.
18. nfet_01v8_lvt for XSN, the Schmitt's N stack XM13 / XM14 and the output inverter's XMIN (runs r_lvtn_ss,
    r_lvtn_ff): ss 1271.7 / 1113.4, 1473.0, 2181.6, non-starved 115.9; ff 959.9 / 790.6, 1194.2, 2010.2. Band 0
    over band 31 code 63 stays near 1.96 at ss, so the floor fell, not the starving. Band 31's fine range 158 ps
    against 170.
19. Output inverter at 70%, N 1.4 / P 3.6 (run r_out70_ss): 1341.2 / 1203.0, 1528.6, 2167.6, non-starved 128.9;
    on top of attempt 18 (run r_lvtn_out70_ss): 1224.4 / 1095.3, 1390.3, 1949.9, non-starved 119.1, band 31's
    fine range 129 ps against 158. Less gate on v1 starves less and costs fine range, which already misses.
    Not kept.
20. Attempt 18 on the line, with mux_front's NMOS (inverters, pass gates, dummy inputs) and ref_buf's replica
    devices lvt as well (line_codes ss1, ff1): cover 35.5% at ss and 42.4% at ff, but at ff stage t_R - t_F rose
    to 26.8 to 47.7 ps at the N = 8 lock point and 43.5 to 81.8 ps at N = 6, tap phases 158.2 ps (75.2 in
    attempt 16); at ss tap phases 63.1 ps, and one measured step of stage 1 came out at -0.0015 ps, which the
    bench scales to 126 non-monotonic steps. Not kept.
21. Ring at ff at the lock band (band 6, `--band 6`) and at ss: XMIN lvt is what skews the edges at ff. t_R - t_F
    of stage 2 at codes 0 / 63: 54.9 / 40.0 ps with attempt 18 (r_lvtn_ffb6), 15.5 / 9.4 with XSN alone lvt
    (r_xsnlvt_ffb6), 17.3 / 10.8 with XSN and the stack lvt (r_xsnstack_ffb6). At ss: XSN alone 1343.6 / 1175.8
    (r_xsnlvt_ss), XSN and the stack 1331.3 / 1165.4, 1549.0, 2307.1, non-starved 120.4 (r_xsnstack_ssb31); at
    ff, band 0 2107.5 ps. XMIN lvt buys 52 ps of band 31 at ss; we read the skew at ff as its lower output
    threshold (not probed).
22. Kept: XSN and the Schmitt's N stack lvt, XMIN regular; in mux_front the pass gates and the dummy stage inputs
    lvt, the inverters INA / INB regular; ref_buf's N stack lvt as the replica of the output stage (line_codes
    ss2, ff2). At ss band 31 runs 1304.9 / 1182.1 ps (A = 0 / 504), cover 38.4%, overlap 42.1%, least fine range
    122.9 ps, largest step 0.71 ps, non-starved 125.6 ps an edge, tap phases 83.4 ps, stage t_R - t_F -12.0 to
    -16.3 ps at the N = 8 lock point; stage 1's measured step of -0.0015 ps again scales to 63 non-monotonic
    steps. At ff band 0 runs 1823.5 / 1686.7 ps, cover 43.9%, overlap 36.2%, fine range 136.8 ps, largest step
    0.77 ps, non-starved 74.7 ps, tap phases 71.6 ps, stage t_R - t_F 1.1 to 16.3 ps (N = 8) and 8.7 to 28.9 ps
    (N = 6).
    At tt (tt2): cover 33.9%, overlap 39.7%, fine range 135.4 ps, largest step 0.74 ps, monotonic 0,
    non-starved 96.8 ps, tap phases 27.0 ps, band 31 1094.5 / 956.1 ps. At fs (fs2): cover 42.7%, overlap
    40.5%, fine range 28.2 ps, largest step 0.86 ps, tap phases 31.3 ps, band 31 1253.1 / 1224.9 ps; a measured
    step of -0.01 ps scales to 751 non-monotonic steps (the landed line's fs figure for this row is not on
    record here). sf was not run.

## The drawn line (800 MHz at ss, sf and fs)

The line as drawn in Magic and extracted (capacitance only), with the ring bench's search for 1250 ps
(`signoff sim signoff/line.toml line_ring --corner C`, one run a corner, 2026-12-23 and 24); the schematic at the
same commit, which carries no wire stand-ins, finds 1250 ps in band 21 at ss, 25 at sf and 25 at fs.

1. The first drawn line: the fastest code runs at 1376.2 ps at tt itself; the stage outputs carried 14 to 16 fF of
   wiring and each v1 3.5 fF ('Design failures', the first drawn line).
2. The stage tile redrawn for its signal nodes and narrowed from 24 to 16 um: tt reaches 1250 ps (band 31,
   A = 393); ss's fastest code 1528.4 ps.
3. The multiplexer redrawn and the channel's levels shared: tt band 30, A = 246; ff band 17, A = 219; the fastest
   codes run at 1450.8 ps at ss, 1401.3 at sf and 1507.0 at fs.

Analysis. On a scratch deck of the first line (tt, band 15, all codes 31) a femtofarad on a v1 cost about 19 ps
of period and one on a stage output about 6.4 ps. After attempt 3 the stage outputs carry 8.9 to 9.9 fF, of which
6 to 7 fF is the channel's; were the whole channel free of capacitance, the four stage outputs would gain about
4 x 6.5 x 6.4 = 166 ps of period at tt, band 15, some 12%, while ss lacks 200 ps (14%) at its fastest code and fs
257 ps. The layout alone cannot give 800 MHz at ss, sf and fs: the cell's fixed delay (two gates an edge, the
delay-cell note) with the drawn wires is the limit, and the remedy is the cell's speed, the architecture's next
step after this one.
