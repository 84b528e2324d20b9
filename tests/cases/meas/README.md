# Test inputs of the measurement package

Hand-made files in the ngspice wrdata format (wr_singlescale, wr_vecnames), VDD = 1.8 V, time step 50 ps,
0 to 6.45 ns. Waves are trapezoids with 100 ps linear edges, made with the `trapezoid` helper of the tests.

| file | what it holds | known answer |
|---|---|---|
| good.txt | `p0`: period 1250 ps, duty 40%, rising at 110 ps; `p90`: the same, 315.5 ps later (T/4 + 3 ps); `p180`: the complement of `p0` | period 1250 ps over 5 cycles, duty of p0 40%, tap90 error +3 ps rising and falling (4 falling-edge pairs end a period before the data) |
| swapped.txt | the rows of good.txt with the names `p0` and `p180` swapped: its `p0` is the complement | duty of p0 60% (over 4 cycles), tap90 error -497 ps rising, +503 ps falling |
| truncated.txt | the first 60 rows of good.txt and half of the next row, without an end of line | MeasError: cut short mid-row |
| nonnumeric.txt | 79 rows of good.txt, one with a letter O for zeros | MeasError: non-numeric row at line 41 |
| header_only.txt | the header line of good.txt | MeasError: header only |

Ring files: four stage outputs `s1`..`s4` of a ring of non-inverting stages closed by one inversion, made with
the `ring_waves` helper of `test_meas_steps.py` (80 ps linear edges, 10 ps grid, 0 to 9 ns, seven cycles whose
first ones run fast by a decaying amount, as a simulated ring settles).

| file | what it holds | known answer |
|---|---|---|
| ring_base.txt | edge delays R2 150, R3 152, R4 149, F1 160, F2 151, F3 150, F4 148, R1 165 ps (period 1225 ps) | the delays, cycles 5 and 6 |
| ring_odd.txt | stages 1 and 3 one code up: own delays R1 -0.05, F1 -0.04, R3 -0.6, F3 -0.55 ps, and the next edges R2 -0.01, F2 -0.008, R4 -0.1, F4 -0.09 ps | steps against ring_base.txt: R1 0.06, F1 0.048, R3 0.7, F3 0.64 ps |
| ring_truncated.txt | the first 300 rows of ring_base.txt and part of the next, without an end of line | MeasError: cut short mid-row |
| ring_garbled.txt | ring_base.txt with one number's exponent written `x-` | MeasError: non-numeric row |
