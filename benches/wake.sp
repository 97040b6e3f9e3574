KUSL wake: first correct read after power-gate release
.include tile_fixture.spice

* The first rising CLK edge comes tfirst_ps after SLEEP is released, stepped on a 0.5 ns
* grid. Cell 0 is read each time: antiparallel in one run, parallel in the other.
* Asleep for 12 ns first, so that the clamp's delay node starts charged, as after a real sleep.
.param tsleep=12n
.param tfirst_ps=5000 tlead={tsleep+tedge/2+tfirst_ps*1e-12}

* address 0, screens off
ra0 a0 0 {rsrc}
ra1 a1 0 {rsrc}
ra2 a2 0 {rsrc}
ra3 a3 0 {rsrc}
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}

.control
set wr_singlescale
set wr_vecnames
* steps of at most 20 ps: wake_ns at tt moved 2 ps from 10 ps steps (signoff sim wake, 2026-12-23)
let picoseconds = 1000
while picoseconds <= 13000
  alterparam tfirst_ps = $&picoseconds
  set tag = $&picoseconds
  let stop = 12.1e-9 + picoseconds*1e-12 + 1.05e-8

  * antiparallel cell: RD must rise
  alterparam bits = 1
  reset
  tran 20p $&stop uic
  wrdata wake_ap_{$tag}.dat v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)

  * parallel cell: the latch must reset with REF above DEC
  alterparam bits = 0
  reset
  tran 20p $&stop uic
  wrdata wake_p_{$tag}.dat v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)

  let picoseconds = picoseconds + 500
end
.endc
.end
