* sel_gen_tb: SEL window timing against P0 and FB at N=8 (d = 156.25 ps), a late REF, and EN low
*
* Models for tt below. Other corners: replace tt in the three tt names, the res/cap pair (ss: res_high__cap_high,
* ff: res_low__cap_low), .temp and vdd (ss: 1.71 V, 105 C; ff: 1.89 V, -40 C).
* P0 is an ideal 800 MHz clock with 40 ps edges, P0B its ideal complement (sel_gen's input); FB is P0 delayed by
* 3d = 468.75 ps. Q comes from a div_tspc (N=8) clocked by P0, so Q's delay after P0's rise is the real one at
* each corner. SEL carries 15 fF
* (mux_front's select: 7.3 um of gate, about 13 fF, and a wire). P0 rise k (k = 0, 1, ...) starts at
* tc0 + k*T; the divider's RSTB rises between k=5 and 6, so its edge #1 is k=6 and windows open at FB's rises
* after k = 12, 20, 28, 36, ... and close after k+1.
* Window 3 is the late-REF case: P0's rise k=29 (the injected edge) comes dly = 2 ns late (P0 stays low, as it
* does while SEL passes a late REF); all later edges are shifted by dly. FB follows P0 three stages later.
* EN falls 0.3 ns after rise k=40 and rises 0.3 ns after k=56: windows 5 and 6 must not open. REF is high at
* P0's rise k=60 and FB's rise after it: window 7 must not open (the REF permit); window 8 (after k=68) must.
* Printed: SEL's rise after FB's rise and after P0's fall, and its fall after P0's rise (window 2); SEL's margins to FB's fall (7d) and
* rise (11d); the same for the late window, with SEL's high time; the highest SEL voltage while EN is low and
* while REF is high; SEL's rise in window 8; the
* count of SEL pulses crossing 10% and 90% of VDD (5 expected); Q's delays after P0's rise (they must stay well
* inside 3d = 469 ps, where FB OR NOT P0 is low, since sel_gen gates Q with it); sel_gen's supply power over two windows
* (16 P0 cycles, EN high), now with INJ's flip-flop. Measures are preset to -1; measures_ok = 1 when all succeeded.
* INJ (2 fF): its level 3 ns after each REF rise against 1 1 0 0 0 1 (inj_wrong counts the misses), SEL at
* 20 ps after each REF rise, INJ's fall and rise after REF's rise, and how late window 4 opens after REF's rise.
* Q reaches sel_gen through a B source (for window 4's late copy), so Q carries a stand-in for sel_gen's gates.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8

.include ../../blocks/div_tspc.sp
.include ../../blocks/sel_gen.sp

.param T=1.25n d={T/8} tc0=1n dly=2n
* switch from the on-time to the late clock while both are low (between P0's fall after k=28 and rise k=29)
.param ts={tc0+28.75*T}
VPE pe 0 PULSE(0 {vdd} {tc0} 40p 40p {T/2-40p} {T})
VPL pl 0 PULSE(0 {vdd} {tc0+29*T+dly} 40p 40p {T/2-40p} {T})
BP0 p0 0 V = time < ts ? v(pe) : v(pl)
* P0B: the complement tap, ideal here
BP0B p0b 0 V = {vdd} - v(p0)
VFE fe 0 PULSE(0 {vdd} {tc0+3*d} 40p 40p {T/2-40p} {T})
VFL fl 0 PULSE(0 {vdd} {tc0+29*T+dly+3*d} 40p 40p {T/2-40p} {T})
BFB fb 0 V = time < ts+3*d ? v(fe) : v(fl)
VDD vdd 0 {vdd}
VNS nsel 0 {vdd}
VR rstb 0 PWL(0 0 {tc0+5.5*T} 0 {tc0+5.5*T+40p} {vdd})
VEN en 0 PWL(0 {vdd} {tc0+40*T+dly+0.3n} {vdd} {tc0+40*T+dly+0.3n+40p} 0 {tc0+56*T+dly+0.3n} 0
+ {tc0+56*T+dly+0.3n+40p} {vdd})
XDIV p0 nsel rstb q j0 j1 j2 j3 vdd 0 div_tspc
VDDS vdds 0 {vdd}
* REF: one pulse round window 7 (P0's fall after rise k=60): REF is high at that fall, so window 7 must not open
* (the REF permit); REF falls again before rise k=68, so window 8 must open. The other pulses rise where the
* injection would come and test INJ: 150 ps before P0's rise k=13 (window 1 open, INJ = 1), before the late rise
* k=29 (window 3 open, 1), 100 ps after FB's rise after k=36 with Q 400 ps late there, so window 4 opens after
* REF's edge (0), before rise k=45 with EN low (no window, 0), at the window 7 pulse (no window, 0) and before
* rise k=69 (window 8 open, 1). Each pulse but the last is 2 ns long.
.param tj1={tc0+13*T-150p} tj2={tc0+29*T+dly-150p} tj3={tc0+36*T+dly+3*d+100p} tj4={tc0+45*T+dly-150p}
.param tj5={tc0+60*T+dly-0.2n} tj6={tc0+69*T+dly-150p}
VREFIN refin 0 PWL(0 0 {tj1} 0 {tj1+40p} {vdd} {tj1+2n} {vdd} {tj1+2n+40p} 0
+ {tj2} 0 {tj2+40p} {vdd} {tj2+2n} {vdd} {tj2+2n+40p} 0
+ {tj3} 0 {tj3+40p} {vdd} {tj3+2n} {vdd} {tj3+2n+40p} 0
+ {tj4} 0 {tj4+40p} {vdd} {tj4+2n} {vdd} {tj4+2n+40p} 0
+ {tj5} 0 {tj5+40p} {vdd} {tc0+62*T+dly} {vdd} {tc0+62*T+dly+40p} 0
+ {tj6} 0 {tj6+40p} {vdd})
* Q 400 ps late round window 4 only: an ideal copy of its edges there (rise and fall 0.35 ns after P0's), taken
* over from the divider's Q while both are low
VQL ql 0 PWL(0 0 {tc0+36*T+dly+0.75n} 0 {tc0+36*T+dly+0.79n} {vdd} {tc0+37*T+dly+0.75n} {vdd}
+ {tc0+37*T+dly+0.79n} 0)
VQSW qsw 0 PWL(0 0 {tc0+33*T+dly} 0 {tc0+33*T+dly+50p} 1 {tc0+40*T+dly} 1 {tc0+40*T+dly+50p} 0)
BQS qs 0 V = (1 - v(qsw)) * v(q) + v(qsw) * v(ql)
* the divider's Q keeps its load: the gates it drives in sel_gen (XMS2N, XMS2P)
XQLN 0 q 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQLP vdd q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUT qs p0b fb refin en sel inj vdds 0 sel_gen
CINJ inj 0 2f
CSEL sel 0 15f

.tran 1p {tc0+72*T+dly}

.control
set num_threads=1
run
let vd = mean(v(vdd))
let vh = vd/2
* the .param values, again for the measures
let T = 1.25e-9
let d = T/8
let tc0 = 1e-9
let dly = 2e-9
* P0 50% points: fall after rise k at tc0 + k*T + T/2 + 20 ps, rise k at tc0 + k*T + 20 ps (plus dly from k=29)
let tf2 = tc0 + 20*T + T/2 + 20e-12
let tr2 = tc0 + 21*T + 20e-12
let tf3 = tc0 + 28*T + T/2 + 20e-12
let tr3 = tc0 + 29*T + dly + 20e-12
let ten0 = tc0 + 40*T + dly + 0.3e-9 + 40e-12
let ten1 = tc0 + 56*T + dly + 0.3e-9
let tw2 = tf2 - 0.3e-9
let tw3 = tf3 - 0.3e-9
let sr2 = -1
let sf2 = -1
let sr3 = -1
let sf3 = -1
meas tran sr2 when v(sel)=$&vh rise=1 td=$&tw2
meas tran sf2 when v(sel)=$&vh fall=1 td=$&tw2
meas tran sr3 when v(sel)=$&vh rise=1 td=$&tw3
meas tran sf3 when v(sel)=$&vh fall=1 td=$&tw3
let qr2 = -1
let qf2 = -1
let tq2 = tf2 - T/2 - 0.1e-9
meas tran qr2 when v(q)=$&vh rise=1 td=$&tq2
meas tran qf2 when v(q)=$&vh fall=1 td=$&tq2
let tpa = tc0 + 12*T
let tpb = tc0 + 28*T
meas tran isel avg i(vdds) from=$&tpa to=$&tpb
let psel = -isel*vd*1e6
let ok = (sr2 gt 0) and (sf2 gt 0) and (sr3 gt 0) and (sf3 gt 0) and (qr2 gt 0) and (qf2 gt 0)
let qr_ps = (qr2 - (tf2 - T/2))*1e12
let qf_ps = (qf2 - tr2)*1e12
let rise_ps = (sr2 - tf2)*1e12
let fall_ps = (sf2 - tr2)*1e12
let m_fbf_ps = (tf2 + 3*d - sr2)*1e12
let m_fbr_ps = (tr2 + 3*d - sf2)*1e12
let lrise_ps = (sr3 - tf3)*1e12
let fbrise_ps = (sr2 - tf2 + d)*1e12
let lfbrise_ps = (sr3 - tf3 + d)*1e12
let lfall_ps = (sf3 - tr3)*1e12
let lhigh_ns = (sf3 - sr3)*1e9
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let w = (time gt ten0) * (time lt ten1)
let en0max = vecmax(v(sel) * w)
let tref0 = tc0 + 60*T + dly
let tref1 = tc0 + 66*T + dly
let w = (time gt tref0) * (time lt tref1)
let refmax = vecmax(v(sel) * w)
let tf8 = tc0 + 68*T + dly + T/2 + 20e-12
let tw8 = tf8 - 0.3e-9
let sr8 = -1
meas tran sr8 when v(sel)=$&vh rise=1 td=$&tw8
let ok = ok and (sr8 gt 0)
let w8rise_ps = (sr8 - tf8)*1e12
let h = v(sel) gt 0.1*vd
let x10 = mean((h[1,$&nm1] - h[0,$&nm2]) gt 0.5) * (n - 1)
let h = v(sel) gt 0.9*vd
let x90 = mean((h[1,$&nm1] - h[0,$&nm2]) gt 0.5) * (n - 1)
* INJ 3 ns after each REF rise, against 1 0 ... expected; INJ's delay after REF's rise where it changes
let tj = vector(6)
let tj[0] = tc0 + 13*T - 150e-12
let tj[1] = tc0 + 29*T + dly - 150e-12
let tj[2] = tc0 + 36*T + dly + 3*d + 100e-12
let tj[3] = tc0 + 45*T + dly - 150e-12
let tj[4] = tc0 + 60*T + dly - 0.2e-9
let tj[5] = tc0 + 69*T + dly - 150e-12
let injwant = vector(6)
let injwant[0] = 1
let injwant[1] = 1
let injwant[2] = 0
let injwant[3] = 0
let injwant[4] = 0
let injwant[5] = 1
let injv = vector(6)
let selv = vector(6)
let inj_ok = 1
let inj_wrong = 0
let k = 0
while k < 6
  let ts = tj[k] + 3e-9
  let tr = tj[k] + 20e-12
  let vi = -1
  let vs = -1
  meas tran vi find v(inj) at=$&ts
  meas tran vs find v(sel) at=$&tr
  let inj_ok = inj_ok and (vi gt -0.5) and (vs gt -0.5)
  let injv[k] = vi
  let selv[k] = vs
  let inj_wrong = inj_wrong + ((vi gt vh) ne injwant[k])
  let k = k + 1
end
let tc3 = tj[2] + 20e-12
let tc6 = tj[5] + 20e-12
let ifall = -1
let irise = -1
meas tran ifall when v(inj)=$&vh fall=1 td=$&tc3
meas tran irise when v(inj)=$&vh rise=1 td=$&tc6
let inj_ok = inj_ok and (ifall gt 0) and (irise gt 0)
let ifall_ps = (ifall - tc3)*1e12
let irise_ps = (irise - tc6)*1e12
let tw4 = tj[2] - 0.3e-9
let sr4 = -1
meas tran sr4 when v(sel)=$&vh rise=1 td=$&tw4
let inj_ok = inj_ok and (sr4 gt 0)
let w4open_ps = (sr4 - tj[2] - 20e-12)*1e12
echo
echo sel_measures_ok = $&ok
echo sel_rise_after_fb_rise_ps = $&fbrise_ps
echo sel_rise_after_p0_fall_ps = $&rise_ps
echo sel_fall_after_p0_rise_ps = $&fall_ps
echo sel_rise_before_fb_fall_ps = $&m_fbf_ps
echo sel_fall_before_fb_rise_ps = $&m_fbr_ps
echo sel_late_ref_rise_after_fb_rise_ps = $&lfbrise_ps
echo sel_late_ref_rise_after_p0_fall_ps = $&lrise_ps
echo sel_late_ref_fall_after_p0_rise_ps = $&lfall_ps
echo sel_late_ref_high_ns = $&lhigh_ns
echo sel_max_v_while_en_low = $&en0max
echo sel_max_v_while_ref_high = $&refmax
echo sel_window8_rise_after_p0_fall_ps = $&w8rise_ps
echo sel_q_rise_after_p0_rise_ps = $&qr_ps
echo sel_q_fall_after_p0_rise_ps = $&qf_ps
echo sel_power_uw = $&psel
echo sel_pulses_expected = 5
echo sel_pulses_10pct = $&x10
echo sel_pulses_90pct = $&x90
echo inj_measures_ok = $&inj_ok
echo inj_expected = 1 1 0 0 0 1
echo inj_v_3ns_after_ref = $&injv
echo sel_v_at_ref = $&selv
echo inj_wrong = $&inj_wrong
echo inj_fall_after_ref_ps = $&ifall_ps
echo inj_rise_after_ref_ps = $&irise_ps
echo window4_open_after_ref_ps = $&w4open_ps
quit
.endc
.end
