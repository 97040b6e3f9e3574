KUSL addrmap: one table for each address bit
.include tile_fixture.spice
.include gray_address.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bit = A0
alterparam bits=43690
reset
tran 10p 190n uic
wrdata addrmap_43690.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)

* bit = A1
alterparam bits=52428
reset
tran 10p 190n uic
wrdata addrmap_52428.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)

* bit = A2
alterparam bits=61680
reset
tran 10p 190n uic
wrdata addrmap_61680.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)

* bit = A3
alterparam bits=65280
reset
tran 10p 190n uic
wrdata addrmap_65280.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)
.endc
.end
