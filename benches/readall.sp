KUSL readall: checkerboard and its complement
.include tile_fixture.spice
.include gray_address.spice
* the read path's stages, timed for the slowest read
.save v(xtile.xcore.en_b) v(xtile.xcore.xsr_setb) v(xtile.xcore.xsr_rstb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* checkerboard, bit = parity of the address
alterparam bits=27030
reset
tran 10p 190n uic
wrdata readall_27030.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn) v(xtile.xcore.en_b) v(xtile.xcore.xsr_setb) v(xtile.xcore.xsr_rstb)

* its complement
alterparam bits=38505
reset
tran 10p 190n uic
wrdata readall_38505.dat v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn) v(xtile.xcore.en_b) v(xtile.xcore.xsr_setb) v(xtile.xcore.xsr_rstb)
.endc
.end
