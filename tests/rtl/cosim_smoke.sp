mdll_cosim smoke deck: the logic co-simulated in ngspice (d_cosim on Icarus) with ideal stimuli
* Run from the project root after `make rtl` (the .vvp path below is relative to ngspice's working
* folder): ngspice -b tests/rtl/cosim_smoke.sp. Writes build/rtl/cosim_smoke.txt (wrdata).
*
* Stimuli: REF 100 MHz (rising edges at 2 ns + k x 10 ns), rstn released at 50 ns, preset_a = 480,
* preset_band = 19, nsel_in = 1, and EARLY from a slow pulse: 0 (ring slow) until 600 ns, 1 from 600 to
* 1100 ns, 0 after. From preset 480 the acquire gear climbs into the top clamp (end stops), EARLY's rise
* is the first sign alternation (locked gear, lock 32 REF cycles later), the long runs raise the gear to
* 1 LSB, and the climb after 1100 ns meets the top clamp again while locked: an end stop drops lock.
* The divider is an ideal Johnson counter on an 800 MHz clock whose rises come 0.3 ns after REF's, so every count
* reads 32 N and the count's loss of lock, live in the wrapper, never acts; INJ is tied high.
* tests/test_rtl.py reads the file and checks these events against the logic's rules.

.param vdd=1.8
.param pa=480
.param pb=19
* bit n of an integer parameter x, as a voltage: vdd*(floor(x/2^n) - 2*floor(x/2^(n+1)))

vref     ref     0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vrstn    rstn    0 pwl(0 0 50n 0 50.05n {vdd})
vearly   early   0 pwl(0 0 600n 0 600.05n {vdd} 1100n {vdd} 1100.05n 0)
vnsel    nsel_in 0 {vdd}
* duty comparator, trim_run and the warm start tied low: a cold start
vtie     tie_lo  0 0
vinj     inj     0 {vdd}
vp0      p0      0 pulse(0 {vdd} 2.3n 50p 50p 0.575n 1.25n)
vpa8 pa8 0 {vdd*(floor(pa/256)-2*floor(pa/512))}
vpa7 pa7 0 {vdd*(floor(pa/128)-2*floor(pa/256))}
vpa6 pa6 0 {vdd*(floor(pa/64)-2*floor(pa/128))}
vpa5 pa5 0 {vdd*(floor(pa/32)-2*floor(pa/64))}
vpa4 pa4 0 {vdd*(floor(pa/16)-2*floor(pa/32))}
vpa3 pa3 0 {vdd*(floor(pa/8)-2*floor(pa/16))}
vpa2 pa2 0 {vdd*(floor(pa/4)-2*floor(pa/8))}
vpa1 pa1 0 {vdd*(floor(pa/2)-2*floor(pa/4))}
vpa0 pa0 0 {vdd*(pa-2*floor(pa/2))}
vpb4 pb4 0 {vdd*(floor(pb/16)-2*floor(pb/32))}
vpb3 pb3 0 {vdd*(floor(pb/8)-2*floor(pb/16))}
vpb2 pb2 0 {vdd*(floor(pb/4)-2*floor(pb/8))}
vpb1 pb1 0 {vdd*(floor(pb/2)-2*floor(pb/4))}
vpb0 pb0 0 {vdd*(pb-2*floor(pb/2))}

* ---- the logic: bridges and d_cosim (the lines a transistor deck copies) ----
* d_cosim bit order: input list position p is din[30-p], output list position p is dout[72-p]
* (most significant first; see the header of mdll_cosim.sv for the index map).
abr_in [inj tie_lo tie_lo tie_lo tie_lo tie_lo
+       tie_lo tie_lo
+       pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0
+       pb4 pb3 pb2 pb1 pb0 nsel_in rstn early ref p0]
+      [inj_d pw4_d pw3_d pw2_d pw1_d pw0_d
+       trim_run_d duty_hi_d
+       pa8_d pa7_d pa6_d pa5_d pa4_d pa3_d pa2_d pa1_d pa0_d
+       pb4_d pb3_d pb2_d pb1_d pb0_d nsel_in_d rstn_d early_d ref_d p0_d] adc_vdd2
* ideal divider by 8: q0 <- NOT q3, q1 <- q0, q2 <- q1, q3 <- q2, Q = q3 AND NOT q2, held in reset by div_rstb
adrst div_rstb_d drst_d inv
adj0 nq3_d p0_d NULL drst_d ds0_d NULL dff
adj1 ds0_d p0_d NULL drst_d ds1_d NULL dff
adj2 ds1_d p0_d NULL drst_d ds2_d nq2_d dff
adj3 ds2_d p0_d NULL drst_d ds3_d nq3_d dff
adq [ds3_d nq2_d] div_q_d and2
.model dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model inv  d_inverter(rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
alogic [inj_d pw4_d pw3_d pw2_d pw1_d pw0_d
+       trim_run_d duty_hi_d ds3_d ds2_d ds1_d ds0_d div_q_d
+       pa8_d pa7_d pa6_d pa5_d pa4_d pa3_d pa2_d pa1_d pa0_d
+       pb4_d pb3_d pb2_d pb1_d pb0_d nsel_in_d rstn_d early_d ref_d]
+      [frac3_d frac2_d frac1_d frac0_d
+       a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+       end_stop_d gear_fast_d lock_d bias_en_d div_rstb_d sel_en_d nsel_d
+       f4_5_d f4_4_d f4_3_d f4_2_d f4_1_d f4_0_d
+       r4_5_d r4_4_d r4_3_d r4_2_d r4_1_d r4_0_d
+       f3_5_d f3_4_d f3_3_d f3_2_d f3_1_d f3_0_d
+       r3_5_d r3_4_d r3_3_d r3_2_d r3_1_d r3_0_d
+       f2_5_d f2_4_d f2_3_d f2_2_d f2_1_d f2_0_d
+       r2_5_d r2_4_d r2_3_d r2_2_d r2_1_d r2_0_d
+       f1_5_d f1_4_d f1_3_d f1_2_d f1_1_d f1_0_d
+       r1_5_d r1_4_d r1_3_d r1_2_d r1_1_d r1_0_d
+       band4_d band3_d band2_d band1_d band0_d] mdll_logic
abr_out [frac3_d frac2_d frac1_d frac0_d
+        a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+        end_stop_d gear_fast_d lock_d bias_en_d div_rstb_d sel_en_d nsel_d
+        f4_5_d f4_4_d f4_3_d f4_2_d f4_1_d f4_0_d
+        r4_5_d r4_4_d r4_3_d r4_2_d r4_1_d r4_0_d
+        f3_5_d f3_4_d f3_3_d f3_2_d f3_1_d f3_0_d
+        r3_5_d r3_4_d r3_3_d r3_2_d r3_1_d r3_0_d
+        f2_5_d f2_4_d f2_3_d f2_2_d f2_1_d f2_0_d
+        r2_5_d r2_4_d r2_3_d r2_2_d r2_1_d r2_0_d
+        f1_5_d f1_4_d f1_3_d f1_2_d f1_1_d f1_0_d
+        r1_5_d r1_4_d r1_3_d r1_2_d r1_1_d r1_0_d
+        band4_d band3_d band2_d band1_d band0_d]
+       [frac3 frac2 frac1 frac0
+        a8 a7 a6 a5 a4 a3 a2 a1 a0
+        end_stop gear_fast lock bias_en div_rstb sel_en nsel
+        f4_5 f4_4 f4_3 f4_2 f4_1 f4_0
+        r4_5 r4_4 r4_3 r4_2 r4_1 r4_0
+        f3_5 f3_4 f3_3 f3_2 f3_1 f3_0
+        r3_5 r3_4 r3_3 r3_2 r3_1 r3_0
+        f2_5 f2_4 f2_3 f2_2 f2_1 f2_0
+        r2_5 r2_4 r2_3 r2_2 r2_1 r2_0
+        f1_5 f1_4 f1_3 f1_2 f1_1 f1_0
+        r1_5 r1_4 r1_3 r1_2 r1_1 r1_0
+        band4 band3 band2 band1 band0] dac_vdd
* one threshold at vdd/2 (no unknown band); bridge delays 10 ps and the logic's output delay 20 ps
* (XSPICE defaults are 1 ns). d_cosim's delay must exceed the first time step, or it warns once at
* t = 0 ('output scheduled with impossible delay'; harmless): 10 ps did here, 20 ps does not.
.model adc_vdd2 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model dac_vdd  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=10p t_fall=10p)
.model mdll_logic d_cosim(simulation="ivlng" sim_args=["build/rtl/mdll_cosim.vvp"] delay=20p)
* ---- end of the logic ----

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 0.2n
let a_val    = (v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6) + 128*v(a7)
+ + 256*v(a8))/1.8
let frac_val = (v(frac0) + 2*v(frac1) + 4*v(frac2) + 8*v(frac3))/1.8
let band_val = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4))/1.8
let r1_val = (v(r1_0) + 2*v(r1_1) + 4*v(r1_2) + 8*v(r1_3) + 16*v(r1_4) + 32*v(r1_5))/1.8
let f1_val = (v(f1_0) + 2*v(f1_1) + 4*v(f1_2) + 8*v(f1_3) + 16*v(f1_4) + 32*v(f1_5))/1.8
let r2_val = (v(r2_0) + 2*v(r2_1) + 4*v(r2_2) + 8*v(r2_3) + 16*v(r2_4) + 32*v(r2_5))/1.8
let f2_val = (v(f2_0) + 2*v(f2_1) + 4*v(f2_2) + 8*v(f2_3) + 16*v(f2_4) + 32*v(f2_5))/1.8
let r3_val = (v(r3_0) + 2*v(r3_1) + 4*v(r3_2) + 8*v(r3_3) + 16*v(r3_4) + 32*v(r3_5))/1.8
let f3_val = (v(f3_0) + 2*v(f3_1) + 4*v(f3_2) + 8*v(f3_3) + 16*v(f3_4) + 32*v(f3_5))/1.8
let r4_val = (v(r4_0) + 2*v(r4_1) + 4*v(r4_2) + 8*v(r4_3) + 16*v(r4_4) + 32*v(r4_5))/1.8
let f4_val = (v(f4_0) + 2*v(f4_1) + 4*v(f4_2) + 8*v(f4_3) + 16*v(f4_4) + 32*v(f4_5))/1.8
wrdata build/rtl/cosim_smoke.txt v(ref) v(early) v(rstn) v(bias_en) v(div_rstb) v(sel_en) v(lock)
+ v(gear_fast) v(end_stop) v(nsel) band_val a_val frac_val r1_val f1_val r2_val f2_val r3_val f3_val
+ r4_val f4_val
quit
.endc
.end
