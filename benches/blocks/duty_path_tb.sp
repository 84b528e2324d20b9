* duty_path_tb: duty_cmp fed by dqs_buf as in mdll_core, against the DQS duty measured at the VDD/2 crossings
*
* Models for tt below; other corners as in duty_cmp_tb (ss, ff, sf, fs), 600 MHz: per=1666.67p.
* IN comes from a tap_buf driven by an ideal 50% square wave with 60 ps ramps; dqs_buf drives 0.5 pF on OUT and
* duty_cmp's DQSB input from OUTB; CLK = 100 MHz REF, first rising edge at 3 ns. duty_cmp compares averages, the
* duty rows measure crossings, and the two differ by the edges' shapes and by OUTB's drive into the ladder.
* Printed (over the last 16 strobe periods before tstop, settled):
*   duty_dqs_pct      DQS high time / period at VDD/2
*   duty_dqsb_pct     DQSB high time / period at VDD/2 (ideal 100 - duty_dqs_pct)
*   vdiff_mv          VA - VB just before the last sampling edge
*   offset_pct        vdiff / (2 VDD) - (duty_dqs - 50): the duty error the trim settles to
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

.include ../../blocks/tap_buf.sp
.include ../../blocks/dqs_buf.sp
.include ../../blocks/duty_cmp.sp

.param per=1250p tr=60p tstop=200n
.csparam vsup={vdd}
.csparam tper={per}
.csparam tend={tstop}
VDD VDD 0 {vdd}
VDR VDR 0 {vdd}
VSRC SRC 0 pulse(0 {vdd} 100p {tr} {tr} {per/2-tr} {per})
XT SRC IN INB VDR 0 tap_buf
CTB INB 0 10f
XB IN OUT OUTB VDD 0 dqs_buf
CL OUT 0 0.5p
VCK CLK 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
XD OUT OUTB CLK HI VDD 0 duty_cmp
.ic v(xd.n1a)={vdd/2} v(xd.n1b)={vdd/2} v(xd.va)={vdd/2} v(xd.vb)={vdd/2}

.control
set num_threads=1
save v(out) v(outb) v(xd.va) v(xd.vb)
tran 2p $&tend uic
let vh = vsup/2
let ok = 1
* duty of OUT and OUTB over 16 periods, each from its own crossings
let t1 = tend - 18*tper
let hi_a = 0
let hi_b = 0
let k = 0
let ts = t1
while k < 16
  let ra = -1
  let fa = -1
  meas tran ra when v(out)=vh rise=1 from=$&ts
  meas tran fa when v(out)=vh fall=1 from=$&ra
  let rb = -1
  let fb = -1
  meas tran rb when v(outb)=vh rise=1 from=$&ts
  meas tran fb when v(outb)=vh fall=1 from=$&rb
  if ra < 0 or fa < 0 or rb < 0 or fb < 0
    let ok = 0
    break
  end
  let hi_a = hi_a + (fa - ra)
  let hi_b = hi_b + (fb - rb)
  let ts = ts + tper
  let k = k + 1
end
let dqs = 100*hi_a/(16*tper)
let dqsb = 100*hi_b/(16*tper)
* the last sampling instant: 0.1 ns before the last CLK edge before tstop
let tsam = 3e-9 + floor((tend - 3e-9 - 1e-12)/10e-9)*10e-9 - 0.1e-9
let va = -10
let vb = 10
meas tran va find v(xd.va) at=$&tsam
meas tran vb find v(xd.vb) at=$&tsam
if va < -1 or vb > 5
  let ok = 0
end
let vd = (va - vb)*1e3
let offs = (va - vb)/(2*vsup)*100 - (dqs - 50)
echo "duty_dqs_pct = $&dqs"
echo "duty_dqsb_pct = $&dqsb"
echo "vdiff_mv = $&vd"
echo "offset_pct = $&offs"
echo "measures_ok = $&ok"
if ok = 0
  quit 1
end
quit 0
.endc
.end
