* div_tspc_tb: division ratio, Q high time and glitch check for N=8 and N=6 at 800 MHz and 1.111 GHz; supply power
*
* Models for tt below. Other corners: replace tt in the three tt names, the res/cap pair (ss: res_high__cap_high,
* ff: res_low__cap_low), .temp and vdd (ss: 1.71 V, 105 C). The row 'toggles at 1.1 GHz at ss' is read from the
* fast instance (period 900 ps = 1.111 GHz) of the ss run.
* Two identical instances run side by side from separate supplies: X800 on an 800 MHz CLK, X1G1 on a 1.111 GHz CLK
* (ideal 40 ps edges). Q carries 10 fF (sel_gen's input gate and a wire).
* Sequence for each, in CLK rising edges (#1 = first edge after RSTB rises; RSTB low for 6 edges before):
*   NSEL=1: Q should rise after #7, #15, #23, #31. NSEL -> 0 at #27 + T/2 (mid count): the period #23..#31 must
*   stay 8 (modulus changes only at terminal count). N=6 from count 0 at #32: Q after #37, #43, #49, #55.
*   NSEL -> 1 at #51 + T/2: N=8 again from #56: Q after #63, #71. NSEL -> 0 at #73 + T/2, then RSTB low for
*   4 edges from #75 + T/2 (the NSEL latch is transparent in reset): after release Q must rise after edge #5 of
*   the new count, then every 6 edges.
* Printed for each clock: first_q_edge (edge index after which Q first rises after RSTB; N-1), ratio (Q period /
* CLK period over three periods), q_high_ps, ratio_mid_change (the period across the mid-count NSEL change),
* Q's rise and fall after CLK's rise (50% points), rising crossings of 10/50/90% of VDD from edge #1 to edge #19
* of the second count against the 13 expected (equal = full swing, no glitch crossing 10% or 90%), and supply
* power over three N=8 periods. Measures are preset to -1 and measures_ok says whether all succeeded.
* The Johnson outputs J0..J3 carry 10 fF each (a wire to the logic): their rises (3 each) and toggles (one a CLK
* edge: 24 over three N=8 periods, 18 of J1..J3 over three N=6 periods), the one-period shift from J(k-1) to J(k)
* (error in periods), J0 against J1 at N=6 (equal by design), and the latest J rise after its CLK edge.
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

* edge #1 of clock P is at tc0 + 6*P (50% points 20 ps later); events at half periods between edges
.param tc0=1n
.param pa=1.25n pb=0.9n
.param e1a={tc0+6*pa} e1b={tc0+6*pb}

VDDA vdda 0 {vdd}
VCKA clka 0 PULSE(0 {vdd} {tc0} 40p 40p {pa/2-40p} {pa})
VRA rstba 0 PWL(0 0 {e1a-0.5*pa} 0 {e1a-0.5*pa+40p} {vdd} {e1a+74.5*pa} {vdd} {e1a+74.5*pa+40p} 0
+ {e1a+78.5*pa} 0 {e1a+78.5*pa+40p} {vdd})
VNA nsela 0 PWL(0 {vdd} {e1a+26.5*pa} {vdd} {e1a+26.5*pa+40p} 0 {e1a+50.5*pa} 0 {e1a+50.5*pa+40p} {vdd}
+ {e1a+72.5*pa} {vdd} {e1a+72.5*pa+40p} 0)
X800 clka nsela rstba qa j0a j1a j2a j3a vdda 0 div_tspc
CQA qa 0 10f
CJ0A j0a 0 10f
CJ1A j1a 0 10f
CJ2A j2a 0 10f
CJ3A j3a 0 10f

VDDB vddb 0 {vdd}
VCKB clkb 0 PULSE(0 {vdd} {tc0} 40p 40p {pb/2-40p} {pb})
VRB rstbb 0 PWL(0 0 {e1b-0.5*pb} 0 {e1b-0.5*pb+40p} {vdd} {e1b+74.5*pb} {vdd} {e1b+74.5*pb+40p} 0
+ {e1b+78.5*pb} 0 {e1b+78.5*pb+40p} {vdd})
VNB nselb 0 PWL(0 {vdd} {e1b+26.5*pb} {vdd} {e1b+26.5*pb+40p} 0 {e1b+50.5*pb} 0 {e1b+50.5*pb+40p} {vdd}
+ {e1b+72.5*pb} {vdd} {e1b+72.5*pb+40p} 0)
X1G1 clkb nselb rstbb qb j0b j1b j2b j3b vddb 0 div_tspc
CQB qb 0 10f
CJ0B j0b 0 10f
CJ1B j1b 0 10f
CJ2B j2b 0 10f
CJ3B j3b 0 10f

.tran 2p {tc0+6*pa+100*pa}

.control
set num_threads=1
run
let vd = mean(v(vdda))
let vh = vd/2
* clock periods and edge #1 (50% point), as in the .param lines above
let pcl = vector(2)
let pcl[0] = 1.25e-9
let pcl[1] = 0.9e-9
let k = 0
foreach s a b
  let per = pcl[k]
  let e1 = 1e-9 + 6*per + 20e-12
  let e1r = e1 + 79*per
  * preset: a failed measure leaves -1
  let r1 = -1
  let f1 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  let f5 = -1
  let r8 = -1
  let s1 = -1
  let g1 = -1
  let s3 = -1
  let iavg = 1
  meas tran r1 when v(q$s)=$&vh rise=1 td=$&e1
  meas tran f1 when v(q$s)=$&vh fall=1 td=$&e1
  meas tran r3 when v(q$s)=$&vh rise=3 td=$&e1
  meas tran r4 when v(q$s)=$&vh rise=4 td=$&e1
  meas tran r5 when v(q$s)=$&vh rise=5 td=$&e1
  meas tran f5 when v(q$s)=$&vh fall=5 td=$&e1
  meas tran r8 when v(q$s)=$&vh rise=8 td=$&e1
  meas tran s1 when v(q$s)=$&vh rise=1 td=$&e1r
  meas tran g1 when v(q$s)=$&vh fall=1 td=$&e1r
  meas tran s3 when v(q$s)=$&vh rise=3 td=$&e1r
  let ok = (r1 gt 0) and (f1 gt 0) and (r3 gt 0) and (r4 gt 0) and (r5 gt 0) and (f5 gt 0) and (r8 gt 0) and (s1 gt 0) and (g1 gt 0) and (s3 gt 0)
  if ok
    meas tran iavg avg i(vdd$s) from=$&r1 to=$&r4
  end
  let first8 = floor((r1 - e1)/per) + 1
  let ratio8 = (r4 - r1)/(3*per)
  let high8 = (f1 - r1)*1e12
  let mid8 = (r4 - r3)/per
  let ratio6 = (r8 - r5)/(3*per)
  let high6 = (f5 - r5)*1e12
  let first6 = floor((s1 - e1r)/per) + 1
  let ratio6r = (s3 - s1)/(2*per)
  let high6r = (g1 - s1)*1e12
  let pwr = -iavg*vd*1e6
  let dqr = (r1 - e1 - 6*per)*1e12
  let dqf = (f1 - e1 - 7*per)*1e12
  * glitch check: rising crossings of 10, 50, 90% of VDD from edge #1 to #19 of the second count
  let n = length(time)
  let nm1 = n - 1
  let nm2 = n - 2
  let tw = time[1,$&nm1]
  let w = (tw gt e1) * (tw lt e1r + 19.5*per)
  let h = v(q$s) gt 0.1*vd
  let x10 = mean(((h[1,$&nm1] - h[0,$&nm2]) gt 0.5) * w) * length(w)
  let h = v(q$s) gt 0.5*vd
  let x50 = mean(((h[1,$&nm1] - h[0,$&nm2]) gt 0.5) * w) * length(w)
  let h = v(q$s) gt 0.9*vd
  let x90 = mean(((h[1,$&nm1] - h[0,$&nm2]) gt 0.5) * w) * length(w)
  * Johnson outputs: rises of each J in three N = 8 periods (r1..r4) and three N = 6 periods (r5..r8), 3 each;
  * toggles of all four (N = 8) or of J1..J3 (N = 6) over those periods, one an edge (24 and 18); J(k) rises one
  * CLK period after J(k-1) (N = 8: J0 to J3; N = 6: J1 to J3); latest J edge after its CLK edge
  let jmax = 0
  let jtog8 = 0
  let jtog6 = 0
  let jr8min = 99
  let jr8max = 0
  let jr6min = 99
  let jr6max = 0
  let wj8 = (tw gt r1) * (tw lt r4)
  let wj6 = (tw gt r5) * (tw lt r8)
  foreach j 0 1 2 3
    let h = v(j$j$s) gt 0.5*vd
    let dh = h[1,$&nm1] - h[0,$&nm2]
    let up8 = mean((dh gt 0.5) * wj8) * length(wj8)
    let tog8 = mean((abs(dh) gt 0.5) * wj8) * length(wj8)
    let up6 = mean((dh gt 0.5) * wj6) * length(wj6)
    let tog6 = mean((abs(dh) gt 0.5) * wj6) * length(wj6)
    let jtog8 = jtog8 + tog8
    if $j > 0
      let jtog6 = jtog6 + tog6
    end
    let jr8min = min(jr8min, up8)
    let jr8max = max(jr8max, up8)
    let jr6min = min(jr6min, up6)
    let jr6max = max(jr6max, up6)
    let jt = -1
    meas tran jt when v(j$j$s)=$&vh rise=1 td=$&r1
    let jd = (jt - e1) - floor((jt - e1)/per)*per
    let jmax = max(jmax, jd)
    let jt8_$j = jt
    let jt = -1
    meas tran jt when v(j$j$s)=$&vh rise=1 td=$&r5
    let jt6_$j = jt
  end
  let js8 = max(abs((jt8_1 - jt8_0)/per - 1), max(abs((jt8_2 - jt8_1)/per - 1), abs((jt8_3 - jt8_2)/per - 1)))
  let js6 = max(abs((jt6_2 - jt6_1)/per - 1), abs((jt6_3 - jt6_2)/per - 1))
  let jmax = jmax*1e12
  let jd01 = abs(jt6_1 - jt6_0)*1e12
  let fmhz = 1e-6/per
  echo
  echo div_clk_mhz = $&fmhz
  echo div_measures_ok = $&ok
  echo div_n8_first_q_edge = $&first8
  echo div_n8_ratio = $&ratio8
  echo div_n8_q_high_ps = $&high8
  echo div_n8_ratio_mid_change = $&mid8
  echo div_q_rise_after_clk_ps = $&dqr
  echo div_q_fall_after_clk_ps = $&dqf
  echo div_n6_ratio = $&ratio6
  echo div_n6_q_high_ps = $&high6
  echo div_n6_first_q_edge = $&first6
  echo div_n6_ratio_after_reset = $&ratio6r
  echo div_n6_q_high_after_reset_ps = $&high6r
  echo div_q_rises_expected = 13
  echo div_q_rises_10pct = $&x10
  echo div_q_rises_50pct = $&x50
  echo div_q_rises_90pct = $&x90
  echo div_n8_power_uw = $&pwr
  echo div_j_rises_expected = 3
  echo div_n8_j_rises_min = $&jr8min
  echo div_n8_j_rises_max = $&jr8max
  echo div_n6_j_rises_min = $&jr6min
  echo div_n6_j_rises_max = $&jr6max
  echo div_n8_j_toggles = $&jtog8 (24 expected)
  echo div_n6_j_toggles = $&jtog6 (18 expected)
  echo div_n8_j_shift_err_periods = $&js8
  echo div_n6_j_shift_err_periods = $&js6
  echo div_n6_j0_j1_skew_ps = $&jd01
  echo div_j_after_clk_max_ps = $&jmax
  let k = k + 1
end
quit
.endc
.end
