* duty_cmp_tb: HI for DQS duty 50 +- 1, 0.5, 0.2 %, settling after a 2% duty step, trip points (offset) on a slow ramp
*
* Models for tt below. Other corners: replace tt in the three tt names, the parameters_res/cap pair and the res/cap
* pair (ss: parameters_res_high, parameters_cap_high, res_high__cap_high; ff: _low and res_low__cap_low; sf, fs:
* nominal), .temp and vdd (ss: 1.71 V, 105 C; ff: 1.89 V, -40 C; sf, fs: 1.71 V, -40 C).
* Stimulus: DQS = VDD where a 0..1 triangle at the strobe rate (per, 800 MHz here; 1666.67p for 600 MHz) lies
* below 0.5 + D(t), smoothed by tanh to about 50 ps edges, so DQS's duty at VDD/2 is exactly 50% + D; DQSB = VDD - DQS
* (the exact complement). CLK = 100 MHz REF, 50% duty, first rising edge at ckd (the sampling phase against DQS).
* D(t): +1%, -1%, +0.5%, -0.5%, +0.2%, -0.2% for 400 ns each (alternating, so HI must change every time), then a
* ramp -0.2% -> +0.2% -> -0.2% over 0.8 us each way. The filter nodes start at VDD/2.
* Printed:
*   hi_p1, hi_m1, hi_p05, hi_m05, hi_p02, hi_m02   HI (V) at the end of each level (expected VDD for +, 0 for -)
*   hi_levels_ok   1 if all six are right (above 0.9 VDD for +, below 0.1 VDD for -)
*   settle_ns      after the +1% -> -1% step at 400 ns: time to the first CLK edge from which every sampled
*                  VA - VB (just before the edge) is within 0.1% of duty (2 * VDD * 0.001) of its final value
*   vdiff_final_mv sampled VA - VB at the end of the -1% level (ideal 2 * VDD * -0.01)
*   ripple_mv      VA - VB peak to peak over the last strobe period before that sampling instant; the edge
*                  samples it at a fixed phase, so up to half of it adds to the offset at another phase
*   trip_up_pct, trip_dn_pct   D at which HI rises / falls on the ramp (each lags by the ramp rate x filter delay)
*   offset_pct     (trip_up + trip_dn) / 2, the comparator's offset in duty;  hyst_pct = trip_up - trip_dn
* Measures are preset to impossible values; measures_ok = 1 only if all succeeded (the deck exits 1 otherwise).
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

.include ../../blocks/duty_cmp.sp

.param per=1250p ckd=3n
.csparam vsup={vdd}
.csparam tckd={ckd}
.csparam tper={per}
VDD VDD 0 {vdd}
VTRI TRI 0 pulse(0 1 0 {per/2} {per/2} 1f {per})
* D(t) = duty - 50%, as a fraction
VD DD 0 pwl(0 0.01 400n 0.01 400.1n -0.01 800n -0.01 800.1n 0.005 1200n 0.005 1200.1n -0.005 1600n -0.005
+ 1600.1n 0.002 2000n 0.002 2000.1n -0.002 2400n -0.002 2400.1n -0.002 2500n -0.002 3300n 0.002 4100n -0.002)
BQ DQS 0 V = {vdd}*0.5*(1+tanh((0.5+v(DD)-v(TRI))/0.02))
BQB DQSB 0 V = {vdd} - v(DQS)
VCK CLK 0 pulse(0 {vdd} {ckd} 50p 50p 4.95n 10n)
XD DQS DQSB CLK HI VDD 0 duty_cmp
.ic v(xd.n1a)={vdd/2} v(xd.n1b)={vdd/2} v(xd.va)={vdd/2} v(xd.vb)={vdd/2}

.control
set num_threads=1
save v(hi) v(xd.va) v(xd.vb)
tran 5p 4.1u uic
let vh = vsup/2
let ok = 1

* the sampling instant: 0.1 ns before each CLK rising edge (ckd + n x 10 ns)
let h1 = -10
let h2 = -10
let h3 = -10
let h4 = -10
let h5 = -10
let h6 = -10
meas tran h1 find v(hi) at=399n
meas tran h2 find v(hi) at=799n
meas tran h3 find v(hi) at=1199n
meas tran h4 find v(hi) at=1599n
meas tran h5 find v(hi) at=1999n
meas tran h6 find v(hi) at=2399n
if h1 < -1 or h2 < -1 or h3 < -1 or h4 < -1 or h5 < -1 or h6 < -1
  let ok = 0
end
let lv = 0
if h1 > 0.9*vsup and h3 > 0.9*vsup and h5 > 0.9*vsup and h2 < 0.1*vsup and h4 < 0.1*vsup and h6 < 0.1*vsup
  let lv = 1
end
* settling after the step at 400 ns
let tfin = 790e-9 + tckd - 0.1e-9
let fa = -10
let fb = 10
meas tran fa find v(xd.va) at=$&tfin
meas tran fb find v(xd.vb) at=$&tfin
if fa < -1 or fb > 5
  let ok = 0
end
let dfin = fa - fb
* ripple before the sampling instant
let vdiff = v(xd.va) - v(xd.vb)
let tr0 = tfin - tper
let rmax = -10
let rmin = 10
meas tran rmax max vdiff from=$&tr0 to=$&tfin
meas tran rmin min vdiff from=$&tr0 to=$&tfin
if rmax < -1 or rmin > 1
  let ok = 0
end
let rpmv = (rmax - rmin)*1e3
let band = 2*vsup*0.001
let k = 0
let tlast = 400e-9 + tckd - 10e-9
while k < 39
  let tk = 400e-9 + tckd - 0.1e-9 + k*10e-9
  let sa = -10
  let sb = 10
  meas tran sa find v(xd.va) at=$&tk
  meas tran sb find v(xd.vb) at=$&tk
  if sa < -1 or sb > 5
    let ok = 0
  end
  if abs(sa - sb - dfin) > band
    let tlast = tk + 0.1e-9
  end
  let k = k + 1
end
let settle = (tlast + 10e-9 - 400e-9)*1e9
* trip points on the ramp (D = -0.2% at 2500 ns, +0.2% at 3300 ns, -0.2% at 4100 ns)
let tup = -1
let tdn = -1
meas tran tup when v(hi)=vh rise=1 from=2500n to=3300n
meas tran tdn when v(hi)=vh fall=1 from=3300n to=4100n
if tup < 0 or tdn < 0
  let ok = 0
end
let dup = -0.2 + 0.4*(tup - 2500e-9)/0.8e-6
let ddn = 0.2 - 0.4*(tdn - 3300e-9)/0.8e-6
let offs = (dup + ddn)/2
let hyst = dup - ddn
let dfmv = dfin*1e3
echo "hi_p1 = $&h1"
echo "hi_m1 = $&h2"
echo "hi_p05 = $&h3"
echo "hi_m05 = $&h4"
echo "hi_p02 = $&h5"
echo "hi_m02 = $&h6"
echo "hi_levels_ok = $&lv"
echo "settle_ns = $&settle"
echo "vdiff_final_mv = $&dfmv"
echo "ripple_mv = $&rpmv"
echo "trip_up_pct = $&dup"
echo "trip_dn_pct = $&ddn"
echo "offset_pct = $&offs"
echo "hyst_pct = $&hyst"
echo "measures_ok = $&ok"
if ok = 0
  quit 1
end
quit 0
.endc
.end
