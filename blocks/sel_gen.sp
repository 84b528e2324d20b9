* sel_gen: select window for injection; SEL = Q AND EN AND NOT P0, high from P0's fall before the N-th edge to it,
* opened only while REF is low
*
* How it works. SEL = Q AND ENL AND NOT P0 (a NAND3 on NOT P0, Q and ENL, then the output inverter), where ENL is
* EN AND NOT REF as it stood at P0's fall (a window that would open after REF has risen is skipped, review case 2).
* Q (from div_tspc) is high from just after P0's rise #(N-1) to just after rise #N, and changes only while P0 is
* high (its delay after P0's rise, 0.19 to 0.32 ns from ff to ss in sel_gen_tb, is well inside P0's high time
* 4d = 625 ps at N=8). ENL is EN through a static latch that is transparent while P0 is high and holds while P0
* is low, so ENL also changes only while P0 is high. P0 high forces SEL low, so neither input can move SEL,
* and SEL's two edges are set by P0 alone:
*   SEL rises one gate chain after P0's fall at 4d (before #N), while REF and FB still sit at their levels before
*   the edge (FB falls only at 7d);
*   SEL falls one gate chain after P0's rise #N, i.e. only after the edge has been made: if REF is late, P0's rise
*   waits for REF (the mux passes REF while SEL is high) and SEL simply stays high; there is no timeout. FB has
*   fallen a stage before P0's rise, so both mux inputs are past the edge when SEL falls.
* This replaces the two-flip-flop window (S1 AND NOT S2): that one puts a flip-flop's clock-to-output into both
* edges (an earlier two-flip-flop version of this cell measured 237 ps rise and 263 ps fall at ss in its bench);
* gating with P0 itself gives about 60 to 70% of that.
* EN: EN low holds SEL low from the next P0 rise on (a window that is already open completes, so no window is
* cut short); EN rising opens a window only at a P0 fall. An EN edge right at P0's fall can leave the latch
* metastable; SEL then rises late, and is harmless as long as it resolves within 3d (468 ps at N=8), while both
* mux inputs still sit low (not simulated).
* FB is not needed logically: it drives a dummy copy of the P0 input buffer (two inverters of the same sizes,
* the second unloaded) so that the FB tap sees the same load as the P0 tap into this cell.
* The cell is static: it needs no running clock.
* Measured by sel_gen_tb before the REF permit was added (N=8, SEL into 15 fF): SEL rises 123 to 175 ps after
* P0's fall and falls 116 to 196 ps after P0's rise over tt, ss, ff, sf, fs; supply 32 uW at tt. The permit
* acts on the latch's input only, not on SEL's path. With the permit, sel_gen_tb at tt: with REF high at P0's
* fall SEL stays at 2 mV (window skipped), and the next window, REF low again, opens 141 ps after P0's fall.
.subckt sel_gen Q P0 FB REF EN SEL VDD VSS
*
* ---- P0 input buffer: ckn = NOT P0 (SEL's gate and the latch), ckp = P0 (the latch) ----
* P/N 1.0/0.5: the tap's load (as div_tspc's CLK input); drives the NAND3 gate and the second inverter, ~35 ps
XMI1P ckn P0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ckn P0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P/N 0.84/0.42: only the latch's two clock gates
XMI2P ckp ckn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N ckp ckn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- FB dummy load: same two inverters as the P0 buffer, second output left open ----
* P/N 1.0/0.5: equal gate load (and equal Miller swing) to P0's first inverter
XMD1P fbn FB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N fbn FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P/N 0.84/0.42: the same second inverter as ckn drives
XMD2P fbx fbn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N fbx fbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- window permit: ENR = EN AND NOT REF, so a window opens only while REF is still low (review case: injection
*      must not start at an arbitrary phase; with REF already high, P0 would rise at once, a short pulse).
*      The latch below samples it at P0's fall, when the window would open; REF rising inside an open window is
*      the injection itself and does not close it. REF is taken before ref_buf, so REFB keeps FB's load. ----
* EN inverter and NOR2(enb, REF): minimum, static and 100 MHz inputs with a whole P0 high time to settle
XMEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 enr1 enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRP2 ENR REF enr1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN1 ENR enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 ENR REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- ENR latch: transparent while P0 is high (ckp=1), holds while P0 is low ----
* transmission gate ENR -> la: minimum
XMLTN la ckp ENR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLTP la ckn ENR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* la -> lab: minimum
XMLIP lab la VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLIN lab la VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked keeper lab -> la, on while P0 is low: minimum, it only holds the level
XMLFP1 lfp lab VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFP2 la ckp lfp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN2 la ckn lfn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN1 lfn lab VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENL = NOT lab, drives one NAND3 gate: P/N 0.84/0.42
XMLOP ENL lab VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLON ENL lab VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- SEL = NOT NAND3(ckn, Q, ENL) ----
* NAND3: series NMOS 1.26 (three high), PMOS 0.84 each: seln falls and rises in ~40 ps into the output inverter.
* ckn (the only input that moves while the others are high) at the top of the stack, next to seln
XMS1P seln ckn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2P seln Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3P seln ENL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1N seln ckn ms1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2N ms1 Q ms2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS3N ms2 ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output inverter P/N 2.0/1.0: SEL drives mux_front's select (7.3 um of gate; 15 fF with wire) with ~45 ps edges
XMSOP SEL seln VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSON SEL seln VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sel_gen
