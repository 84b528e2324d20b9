* tap_buf: true (OUT, in phase with IN) and complement (OUTB) taps of one delay-line stage output, delay-matched
* All inverters, no transmission gate. IN drives one small inverter INV1 (node X); it is the only gate on the
* stage output, so the ring sees about 2 fF. From X, OUTB goes through two inverters (A, then the output driver
* B) and OUT through three (P, Q, then the output driver D): three inversions from IN against four.
* Skew and the tap's own rise/fall difference stay small over the corners when both paths, and both edges of
* each path, hold equal pull-down and pull-up delay content; with every inverter's rise and fall about equal:
*     t_A = t_P + t_D,    t_B = t_Q,    t_A = t_1 + t_B
* so an nfet/pfet strength shift (sf, fs) or a speed shift (ss, ff) moves both paths alike. A (long L, small W)
* is the slow stage that balances the extra inverter of the OUT path. The widths were set by simulating all
* five corners together (OUT and OUTB each into 10 fF, IN edges 40 to 60 ps); benches/blocks/tap_buf_tb.sp
* prints the skews, delay, input capacitance and power.
* Chosen over 'two inverters against one inverter plus an always-on transmission gate': that form, sized the
* same way, kept about 3 ps of skew and 6 to 9 ps of rise/fall difference over the corners, because the gate's
* on-resistance follows supply and temperature differently from an inverter's delay.
* Load: OUT and OUTB each drive the standard 10 fF tap load (an unused output gets an equal dummy).
* Drain/source areas: single finger, 0.29 um diffusion each side (ad = as = 0.29*W, pd = ps = 2*W + 0.58).
* K: the tap's share of INB's delay delta: the taps of stages 2, 3, 4 take K = 1, 2, 3 (K delta / 4 added after
* INV1, both outputs alike), so the eight phases are equally spaced although the ring carries delta once (R21).
.subckt tap_buf IN OUT OUTB VDD VSS K=0
* ---- INV1: the only load on the stage output; W set by the 2 fF input budget (N 0.52 + P 0.99 um) ----
XN1 X IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* P about 1.9x N: rise and fall of X about equal
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.99 L=0.15 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
* ---- delta share: NMOS gate load on X (an N and P pair slowed X's rise 2.4 ps a unit more than its fall, N alone
*      0.8 ps); WK a unit of K, about 8.7 ps at tt for delta / 4 (ring at tt); the 0.42 base keeps K = 0 alike ----
.param WK=0.9
XKN VSS X VSS VSS sky130_fd_pr__nfet_01v8 W={0.42+K*WK} L=0.15 ad={0.29*(0.42+K*WK)} as={0.29*(0.42+K*WK)} pd={2*(0.42+K*WK)+0.58} ps={2*(0.42+K*WK)+0.58}
* ---- OUTB path, stage A: the slow stage (t_A = t_1 + t_B); minimum W and L 0.225 slow it without more load on X ----
XNA NA X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.225 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P 2.8x N: NA's rising edge (it sets OUTB's falling one) is matched to OUT's rising path
XPA NA X VDD VDD sky130_fd_pr__pfet_01v8 W=1.19 L=0.225 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
* ---- OUTB driver B into 10 fF: stronger than D because its path has one stage less to lose time in ----
XNB OUTB NA VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* P 2.25x N: OUTB's rising edge matched to OUT's falling edge at sf and fs
XPB OUTB NA VDD VDD sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* ---- OUT path, stage P: fast, small (second gate on X); L 0.16 trims its delay against A ----
XNP NP X VSS VSS sky130_fd_pr__nfet_01v8 W=0.43 L=0.16 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XPP NP X VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* ---- OUT path, stage Q: drives D's gate (about 3.5 fF); delay equal to B's (t_B = t_Q) ----
XNQ NQ NP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPQ NQ NP VDD VDD sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
* ---- OUT driver D into 10 fF: sized with P so that t_P + t_D = t_A; P/N 1.66 balances OUT's rise and fall ----
XND OUT NQ VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XPD OUT NQ VDD VDD sky130_fd_pr__pfet_01v8 W=1.74 L=0.15 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
.ends tap_buf
