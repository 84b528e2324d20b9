* bbpd_sa: symmetric arbiter bang-bang phase detector; EARLY = 1 iff INB (ring) rose before INA (REF)
*
* How it works. A mutual-exclusion element decides which rising edge came first, and a static flip-flop clocked
* by INA delayed keeps the answer until INA's next rise.
* 1. Mutex: a cross-coupled pair of complex gates; INA and INB reach its pull-downs through two inverters each
*    (input isolation, below), ia and ib in the equations:
*      n1 = NOT( n2 AND (INA OR (GA AND INB)) ),   n2 = NOT( n1 AND (INB OR (GB AND INA)) )
*    The hold term (GA AND INB, GB AND INA) keeps a won grant while the other side's input is high: after B
*    wins, INB may fall again (the ring's high time is 625 ps at N=8) before the capture, and B must still
*    hold; after A wins, INB's later edges must not take the grant. Each hold term takes the other side's input,
*    so the two halves are mirror images, also in their loads on INA and INB.
* 2. Metastability filter on each output (PMOS from the other output, gate on its own; NMOS to ground): a grant
*    GA / GB rises only once |n1 - n2| exceeds a PMOS threshold, so no half-level grant leaves the mutex.
* 3. Capture: INA through a four-inverter delay (long devices, about 400 ps at tt) clocks a static master-slave
*    flip-flop whose D is NOT GB; EARLY = GB as it stood then, held until INA's next rise (it is read on REF's
*    falling edge, 5 ns later). The mutex needs no reset: it releases when its inputs fall.
* Symmetry: every device of the A half has its mirror in the B half with the same size and the same loads up to
* the grants. INB drives a dummy copy of the delay line's first two inverters, so INA and INB see equal loads.
* The flip-flop hangs on B's grant buffer only: it is after the filter and takes no part in the decision.
* Window: right for one INB pulse from 400 ps before INA (the hold keeps B's grant) to any time after INA (A
* holds while INA is high, 5 ns). With the ring's pulse train the previous INB pulse still holds B if it ends
* less than a release time (0.1 to 0.2 ns) before INA: that sets the upper end (R1's limit, bbpd_sa_tb part 4).
* Measured by bbpd_sa_tb before junction areas: offset +0.11 to +0.23 ps over tt, ss, ff, sf, fs; grant 110 to
* 180 ps after the later input at 1 ps from the flip point (up to 350 ps at 0.01 ps, sf); EARLY valid 0.41 to
* 0.74 ns after INA. With junction areas (bbpd_sa_tb at tt and ss): offset +0.08 ps (tt) and +0.14 ps (ss);
* resolution at 0.01 ps 382 and 508 ps (from 323 and 422); capture margin 154 and 218 ps; EARLY valid 0.70 and
* 0.96 ns after INA; the ring-train window -774 to +454 ps at tt and -814 to +409 ps at ss (from -736 to +498 and
* -763 to +467).
.subckt bbpd_sa INA INB EARLY VDD VSS
*
* ---- input isolation: each input through two inverters (first one small), so that the mutex's state-dependent
*      gate load never reaches INA and INB, which are nodes of the ring itself: without them the loop at tt
*      showed the replaced cycle alternating by 27 ps with the detector's decision. Identical on both sides. ----
* first inverter N 0.42 / P 0.84: about 1.5 fF on the ring node
XBA1N ian INA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBA1P ian INA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBB1N ibn INB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBB1P ibn INB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter N 1.5 / P 3: drives the mutex's request devices (about 8 um of gate) with sharp edges
XBA2N ia ian VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBA2P ia ian VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBB2N ib ibn VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBB2P ib ibn VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* ---- mutex, A half: n1 = NOT( n2 AND (INA OR (GA AND INB)) ) ----
* cross-coupled NMOS (gate n2) 3.0, next to n1, and the request NMOS (gate INA) 3.0 below it: the decision
* devices, wide for matching (12-sample mismatch runs at tt, ideal input edges: offset sigma 0.37 ps at W=3,
* 0.55 ps at W=2) and for the regeneration's gm
XMMA1 n1 n2 xa VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMA2 xa ia VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold stack NMOS 0.5 each: acts only after the decision; small so the grant GA (driven through the filter
* PMOS) and INB stay lightly loaded
XMMA5 xa GA ya VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMA6 ya ib VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross-coupled PMOS (gate n2) 2.0: the other half of the regenerating loop; once B wins it pulls the loser's
* n1 back up, and n1 is the source that charges GB through the filter, so it sets how fast the grant rises
XMMA4 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release: PMOS INA 2.0 in series with (PMOS GA 1.0 || PMOS INB 2.0). The release is timed: a grant still held
* when the other input rises is kept by the hold, so the ring's pulse that ends just before INA must let go in
* time. GA's PMOS is kept at 1.0 for GA's load.
XMMA3 pa ia VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMA7 n1 GA pa VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMA8 n1 ib pa VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- mutex, B half: mirror of the A half ----
XMMB1 n2 n1 xb VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMB2 xb ib VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMMB5 xb GB yb VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMB6 yb ia VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMB4 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB3 pb ib VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB7 n2 GB pb VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMB8 n2 ia pb VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- metastability filter: GA = n2 only while n1 < n2 - |Vtp|; GB likewise ----
* PMOS 1.0: passes the other output's high level to the grant, ~30 ps into the grant's loads (about 4 fF)
XMFA1 GA n1 n2 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS 0.42: holds the grant low while its own mutex output is high or half-way
XMFA2 GA n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFB1 GB n2 n1 VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFB2 GB n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- grant buffers (equal on both sides): gan unloaded, gbn is the flip-flop's D ----
* P/N 0.84/0.42: small, so the grants (weakly driven through the filter PMOS) stay light
XMBA1 gan GA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBA2 gan GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB1 gbn GB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBB2 gbn GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- capture clock: INA delayed by four inverters; ckb = third output, ck = fourth ----
* stages 1 to 3, P/N 1.0/0.5 at L=0.5 (longer than minimum on purpose): ~130 ps a stage at tt, about 400 ps
* in all from INA to ck: the time the mutex gets to resolve before its grant is captured. Longer than the
* suggested 150 to 250 ps on purpose: a clear decision takes ~150 ps to reach the flip-flop at tt (more at ss),
* the hold keeps the grant however late the capture, and EARLY is read only 5 ns after INA
XMD1P da1 ia VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N da1 ia VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2P da2 da1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N da2 da1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3P ckb da2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N ckb da2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 4, P/N 0.84/0.42 at L=0.15: fast, so ck lags ckb by only ~20 ps (the flip-flop's clock skew)
XMD4P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* INB's dummy: copies of stages 1 and 2 (L=0.5 as there), second output open: equal load on INA and INB
XMDD1P db1 ib VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD1N db1 ib VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDD2P db2 db1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDD2N db2 db1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* ---- static master-slave flip-flop, rising edge of ck: D = gbn, EARLY = NOT D = GB ----
* transmission gates 0.42/0.42 and latch inverters 0.84/0.42, keepers (clocked inverters) minimum: speed is
* not an issue (the grant leads ck by 95 ps or more even 0.01 ps from the flip point, in bbpd_sa_tb at all five
* corners, and EARLY is read 5 ns later); static so EARLY holds 10 ns
* master, transparent while ck is low
XMF1 fm ckb gbn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2 fm ck gbn VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3 fmb fm VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF4 fmb fm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF5 fkp1 fmb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF6 fm ckb fkp1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF7 fm ck fkn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF8 fkn1 fmb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while ck is high
XMF9 fs ck fmb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF10 fs ckb fmb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF11 fsb fs VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF12 fsb fs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF13 fkp2 fsb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF14 fs ck fkp2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF15 fs ckb fkn2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF16 fkn2 fsb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter P/N 1.68/0.84: EARLY drives the logic's input and a wire (about 10 fF)
XMF17 EARLY fsb VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMF18 EARLY fsb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bbpd_sa
