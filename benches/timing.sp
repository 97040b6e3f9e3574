* kusl_timing bench

* bias stand-in for the clocked case
xbias vbp vbp vddg vddg sg13_lv_pmos w=2u l=1u ng=1 m=1
iib vbp 0 {ibias}

* supply and clock for the clocked case
vsup vsup 0 {vdd}
rsup vsup vddg 1
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 200
vsleep sleep_src 0 0
rsleep sleep_src sleep 200
* RUN held high: no SR latch here, so the source switch follows CLK alone
xdut clk sleep vbp vddg 0 rst en_b fire fire_b clr vddg 0 kusl_timing

* loads of the clocked case
xrst_dec 0 rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrst_ref 0 rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xen_b vddg en_b vddg vddg sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xfire_tail vddg fire_b vddg vddg sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xfire_reset 0 fire_b 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
cfire fire 0 4f
xclr 0 clr 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* power-up case: sleep, then VDDG ramps from 0 V in 1 ns
vramp up_ramp_src 0 pwl(0 0 1n 0 2n {vdd})
rramp up_ramp_src up_vddg 50
vsleep_up up_sleep_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rsleep_up up_sleep_src up_sleep 200
vclk_up up_clk_src 0 pulse(0 {vdd} 6n 100p 100p {tclk/2-100p} {tclk})
rclk_up up_clk_src up_clk 200
xbias_up up_vbp up_vbp up_vddg up_vddg sg13_lv_pmos w=2u l=1u ng=1 m=1
iib_up up_vbp 0 pwl(0 0 1n 0 2n {ibias})
xup up_clk up_sleep up_vbp up_vddg 0 up_rst up_en_b up_fire up_fire_b up_clr up_vddg 0 kusl_timing

* loads of the power-up case
xup_rst_dec 0 up_rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xup_rst_ref 0 up_rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xup_en_b up_vddg up_en_b up_vddg up_vddg sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xup_fire_tail up_vddg up_fire_b up_vddg up_vddg sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xup_fire_reset 0 up_fire_b 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
cup_fire up_fire 0 4f
xup_clr 0 up_clr 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.csparam vhalf={vdd/2}
.csparam vhigh={0.8*vdd}
.csparam vlow={0.2*vdd}
.tran 5p 36n

.control
set num_threads=1
save clk fire fire_b rst en_b vddg up_clk up_fire up_clr up_vddg
run
let h = vhalf

* clocked case: first read
let fire_s = -1
let fire_b_s = -1
let rst_s = -1
let enb_s = -1
let fire_fall_s = -1
meas tran fire_s trig v(clk) val=$&h rise=1 targ v(fire) val=$&h rise=1
meas tran fire_b_s trig v(clk) val=$&h rise=1 targ v(fire_b) val=$&h fall=1
meas tran rst_s trig v(clk) val=$&h rise=1 targ v(rst) val=$&h fall=1
meas tran enb_s trig v(clk) val=$&h rise=1 targ v(en_b) val=$&h fall=1
meas tran fire_fall_s trig v(clk) val=$&h fall=1 targ v(fire) val=$&h fall=1
let fire_ns = fire_s * 1e9
let fire_b_fall_ns = fire_b_s * 1e9
let rst_ns = rst_s * 1e9
let enb_ns = enb_s * 1e9
let fire_fall_ns = fire_fall_s * 1e9
print fire_ns fire_b_fall_ns rst_ns enb_ns fire_fall_ns
let found = (fire_s gt 0) and (fire_b_s gt 0) and (rst_s gt 0) and (enb_s gt 0) and (fire_fall_s gt 0)

* power-up case: CLR high before the first edge, cleared by the first FIRE
let edge1_s = -1
let fire1_s = -1
let fire3_s = -1
let clr_fall_s = -1
let clr_up_s = -1
meas tran edge1_s when v(up_clk)=$&h rise=1
meas tran fire1_s when v(up_fire)=$&h rise=1
meas tran fire3_s when v(up_fire)=$&h rise=3
meas tran clr_fall_s when v(up_clr)=$&h fall=1
meas tran clr_up_s when v(up_clr)=$&vhigh rise=1
let found = found and (edge1_s gt 0) and (fire1_s gt 0) and (fire3_s gt 0) and (clr_fall_s gt 0) and (clr_up_s gt 0)
let clr_min_high = -1
let clr_max_low = 2
let tstart = 2.5n
let tclear = clr_fall_s + 0.5n
meas tran clr_min_high min v(up_clr) from=$&tstart to=$&fire1_s
meas tran clr_max_low max v(up_clr) from=$&tclear to=36n
let clr_fall_ns = (clr_fall_s - fire1_s) * 1e9
let clr_up_ns = clr_up_s * 1e9 - 1
let clr_ok = found and (clr_up_s lt edge1_s) and (clr_min_high gt vhigh) and (clr_fall_s gt fire1_s) and (clr_fall_s lt fire1_s + 1n) and (clr_max_low lt vlow)
print clr_up_ns clr_fall_ns clr_min_high clr_max_low
print clr_ok
let meas_found = found
print meas_found
.endc
.end
