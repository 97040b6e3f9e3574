KUSL screen: weak and good cells in normal and screen mode
.include tile_fixture.spice

* screen cases, known to the read checker by address; the other cells are nominal P
.param bits=0 rcell5=7k rcell10=10k rcell3=5k rcell12=4k

* Reads: lead-in of cell 0, then cells 5, 10, 3 and 12, each in normal and then in its
* screen mode. Lines change at the falling CLK edge before read n, at change(n - 0.5).
.func change(n) {tlead+n*tclk-tedge/2}
va0 a0_drive 0 pwl(0 0 {change(0.5)} 0 {change(0.5)+tedge} {vdd} {change(2.5)} {vdd} {change(2.5)+tedge} 0
+ {change(4.5)} 0 {change(4.5)+tedge} {vdd} {change(6.5)} {vdd} {change(6.5)+tedge} 0)
va1 a1_drive 0 pwl(0 0 {change(2.5)} 0 {change(2.5)+tedge} {vdd} {change(6.5)} {vdd} {change(6.5)+tedge} 0)
va2 a2_drive 0 pwl(0 0 {change(0.5)} 0 {change(0.5)+tedge} {vdd} {change(2.5)} {vdd} {change(2.5)+tedge} 0
+ {change(6.5)} 0 {change(6.5)+tedge} {vdd})
va3 a3_drive 0 pwl(0 0 {change(2.5)} 0 {change(2.5)+tedge} {vdd} {change(4.5)} {vdd} {change(4.5)+tedge} 0
+ {change(6.5)} 0 {change(6.5)+tedge} {vdd})
vscrap scr_ap_drive 0 pwl(0 0 {change(1.5)} 0 {change(1.5)+tedge} {vdd} {change(2.5)} {vdd} {change(2.5)+tedge} 0
+ {change(3.5)} 0 {change(3.5)+tedge} {vdd} {change(4.5)} {vdd} {change(4.5)+tedge} 0)
vscrp scr_p_drive 0 pwl(0 0 {change(5.5)} 0 {change(5.5)+tedge} {vdd} {change(6.5)} {vdd} {change(6.5)+tedge} 0
+ {change(7.5)} 0 {change(7.5)+tedge} {vdd})
ra0 a0_drive a0 {rsrc}
ra1 a1_drive a1 {rsrc}
ra2 a2_drive a2 {rsrc}
ra3 a3_drive a3 {rsrc}
rscrap scr_ap_drive scr_ap {rsrc}
rscrp scr_p_drive scr_p {rsrc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 ps steps: every split moved by at most 0.04 mV from 10 ps steps, the flags not at all
* (signoff sim screen --samples 0 at tt, 2026-12-24), in 0.6 of the time
tran 20p 110n uic
wrdata screen.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)
.endc
.end
