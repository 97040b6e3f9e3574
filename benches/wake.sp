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
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps of at most 20 ps: wake_ns at tt moved 2 ps from 10 ps steps (signoff sim wake, 2026-12-23)
*
* The scan stops once five grid points running look right here: RD on the right side of VDD/2
* 2.5 ns after the first edge, and DEC - REF at least 50 mV the right way at FIRE_B's fall.
* This look only ends the scan; benches/readout.py judges every point run, and fails the bench
* when it finds no three right points running. A measure that finds no edge keeps its sentinel.
setplot const
let picoseconds = 1000
let running = 0
while (picoseconds <= 13000) & (running lt 5)
  setplot const
  alterparam tfirst_ps = $&picoseconds
  set tag = $&picoseconds
  let stop = 12.1e-9 + picoseconds*1e-12 + 1.05e-8
  * the antiparallel cell (sign +1), whose read must raise RD, then the parallel cell (sign -1),
  * which must leave the cleared RD low with REF above DEC; the sentinels fail the look
  set okv = 1
  let cellsign = 1
  foreach kind ap p
    setplot const
    let cellbits = (cellsign + 1)/2
    alterparam bits = $&cellbits
    reset
    tran 20p $&stop uic
    wrdata wake_{$kind}_{$tag}.dat v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn)
    meas tran vtop max v(vdd)
    let half = vtop/2
    let tedge = -1
    let tfb = -1
    let vrd = -100*cellsign
    let vdec = -100*cellsign
    let vref = 100*cellsign
    meas tran tedge when v(clk)=$&half rise=1
    meas tran tfb when v(xtile.fire_b)=$&half fall=1 td=$&tedge
    let tlook = tedge + 2.5e-9
    meas tran vrd find v(rd) at=$&tlook
    meas tran vdec find v(xtile.dec) at=$&tfb
    meas tran vref find v(xtile.ref) at=$&tfb
    let ok = $okv & (tedge gt 0) & (tfb gt tedge) & (cellsign*(vrd - half) gt 0) & (cellsign*(vdec - vref) ge 0.05)
    set okv = "$&ok"
    setplot const
    let cellsign = -cellsign
  end

  setplot const
  let ok = $okv
  if ok eq 1
    let running = running + 1
  else
    let running = 0
  end
  let picoseconds = picoseconds + 500
end
.endc
.end
