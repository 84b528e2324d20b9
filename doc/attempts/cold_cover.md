# Attempts at the band cover of the cold crossings (make crossings: 800 MHz at tt and 600 MHz at ss, -40 C, 1.71 V)

The rows are cold_cover_n8 and cold_cover_n6 of `mk/crossings.toml`. On the drawn line as committed (make crossings
on ddcbea8, 2026-12-25) the fastest setting (band 31, A = 504) runs at 1383.1 ps at tt, -40 C, 1.71 V against the
1250 ps of N = 8, and at 1774.7 ps at ss, -40 C, 1.71 V against the 1666.7 ps of N = 6. The bias's unit current u
is 4.10 and 3.68 uA there, against 4.905 uA at tt, 27 C, 1.8 V.

Each attempt changed blocks/bias_beta.sp alone in a scratch copy of eac0a9c and ran the line_span bench of
`mk/crossings.toml` on a configuration alike at the four crossings and the five sign-off corners (signoff sim,
2026-12-25). Every attempt also had to keep each row where it holds now, the fine range at tt, -40 C, 1.71 V
among them (198.1 ps against the row's 187.5). Periods in ps, cover and overlap in %.

| point | committed | 1. n+ resistor | 2. band span 1.3 | 3. both |
|---|---|---|---|---|
| tt, -40 C, 1.71 V: fastest, cover N = 8 | 1383.1, -67.2 | 1362.8, -65.3 | 1349.5, -64.1 | 1332.3, -62.2 |
| the same: least fine range | 198.1 | 172.8 | 155.1 | 132.3 |
| ss, -40 C, 1.71 V: fastest, cover N = 6 | 1774.7, -120.5 | 1712.8, -73.2 | 1710.9, -71.3 | 1655.6, 24.3 |
| ff, 105 C, 1.71 V: slowest, cover N = 6 | 1927.7, 34.4 | 2098.8, 43.2 | 1925.7, 47.9 | 2096.2, 44.2 |
| ff, 105 C, 1.89 V: slowest, cover N = 6 | 1847.0, 38.0 | 2025.1, 43.3 | 1844.1, 49.0 | 2021.1, 33.3 |
| least overlap over the nine points | 37.8 | 38.4 | 26.0 | 26.5 |
| sf: least fine range | 245.7 | 230.2 | 242.4 | 228.9 |

1. The beta multiplier's resistor as n+ diffusion (res_generic_nd, W 1, L 111, TC 1.42e-3/K against the
   poly's 0.51e-3), sized for the same u at tt, 27 C: u at -40 C rises 8% (tt) to 14% (ss), at ss, 105 C falls
   2.5%. The kit's resistor with the most positive TC and a spread no wider than the poly's; iso-pwell
   (3.5e-3/K) spreads +-27% and gave about 7.8 uA at ff, -40 C, 1.89 V against 4.89 (DC, bias alone), which
   would take 600 MHz from the sign-off's ff. Neither cold target reached, and the fine range at tt, -40 C falls under the row.
2. The band span widened: binary band units of W 5.2 on the fixed leg's W 4 (1.3 units), the fine reference's
   binary groups alike (W 1.3 against 1), resistor unchanged. Neither cold target; the fine range at tt, -40 C
   falls to 155.1 ps.
3. Attempts 1 and 2 together. 600 MHz at ss, -40 C is reached (band 31 alone, 11.1 ps from its fast end), 800 MHz
   at tt, -40 C is not, and the fine range at tt, -40 C falls to 132.3 ps. The code steps at the sign-off corners
   (line_codes on the same copy) kept fine_step and monotonic where they hold (tt 1.0163, ss 0.9932, ff 1.0805,
   fs 1.0478 ps; monotonic 0 at tt, ff and sf), but the largest step grew 5 to 13% while the least range shrank,
   which moves the pair further from holding together (review R35). The change was reviewed before being built
   and was not adopted: it loses a row that holds now.

Analysis. With an ideal resistor in the scratch copy, u alone raised at tt, -40 C, 1.71 V (4.10, 4.60, 5.03,
5.65 uA) moved the fastest period 1383.1, 1355.2, 1336.1, 1314.0 ps, so about 1.2 ns of the 1250 ps is the
non-starved delay at that point and no bias reaches 800 MHz there; at ss, -40 C the same scan (4.63, 5.07,
5.70 uA) gave 1673.7, 1640.1, 1603.9 ps, so 600 MHz needs about 4.7 uA there, 28% more than now. Every extra
current in the cold costs the top band's fine range, because the fine legs' NMOS switches choke: at tt, -40 C,
band 31, code 63 the reviewed change raised vnr from 0.874 to 0.882 V, leaving the switch 0.83 V of gate drive
against a threshold of 0.96 V with body effect, and the widest leg 0.061 V of V_SD against the 0.2 V of review
R14 (DC runs of the review, 2026-12-25). Both cold targets wait for the leg switches' headroom and the line's
fixed delay (the line's code plan, not yet built).
