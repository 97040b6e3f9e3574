KUSL decision offset of the converter and the StrongARM, referred to DEC - REF
.include ../spice/kusl_core.spice

* cell 6 is read; rcell is its resistance, near the reference of 2 x (4k || 10k)
.param rcell=5714.3
.param tsleep=2n tlead=12n tedge=100p rsrc=200 rap=10k rp=4k

* supply, sleep released at tsleep, the bias sink following it
vsup vdd 0 {vdd}
vsleep sleep_drive 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {ibias})

* one read: CLK rises at tlead and falls half a cycle later
vclk clk_drive 0 pwl(0 0 {tlead-tedge/2} 0 {tlead+tedge/2} {vdd} {tlead+tclk/2-tedge/2} {vdd} {tlead+tclk/2+tedge/2} 0)
rclk clk_drive clk {rsrc}

* address 6 (0110), screen pins low
va2 a2_drive 0 {vdd}
va1 a1_drive 0 {vdd}
ra3 a3 0 {rsrc}
ra2 a2_drive a2 {rsrc}
ra1 a1_drive a1 {rsrc}
ra0 a0 0 {rsrc}
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}

xcore vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd vddg
+ dec ref sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 fire_b
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 sl rt rb kusl_core

* junctions: the read cell, the others in the readall bench's checkerboard
rcell6 bl6 sl {rcell}
rcell0 bl0 sl {rp}
rcell1 bl1 sl {rap}
rcell2 bl2 sl {rap}
rcell3 bl3 sl {rp}
rcell4 bl4 sl {rap}
rcell5 bl5 sl {rp}
rcell7 bl7 sl {rap}
rcell8 bl8 sl {rap}
rcell9 bl9 sl {rp}
rcell10 bl10 sl {rp}
rcell11 bl11 sl {rap}
rcell12 bl12 sl {rp}
rcell13 bl13 sl {rap}
rcell14 bl14 sl {rap}
rcell15 bl15 sl {rp}
rref1p rt rm {rp}
rref1a rt rm {rap}
rref2p rm rb {rp}
rref2a rm rb {rap}

* loads outside the core: source line, clock input, read data into the output register
xwsl sl 0 cparasitic c=15f
xwclk clk 0 cparasitic c=15f
xwrd rd 0 cparasitic c=5f
xreg q clk rd vddg vddg 0 sg13g2_dfrbpq_1

.control
set num_threads=1
save v(vdd) v(clk) v(fire_b) v(dec) v(ref) v(xcore.outp) v(xcore.outn)

* Search values live in the const plot, so every new transient sees them;
* each read's results reach it as shell variables.
setplot const
let rref = 2*4e3*10e3/14e3
let found = 1
let undecided = 0
let span = 2500
let lo = -span
let hi = span

* one read at the cell resistance rref + delta, 10 ns after release: two slope points, then
* nine halvings of the range (about 10 Ohm, 0.5 mV); the range's ends are not read, so a flip
* outside it leaves one end of the bracket unmoved, and that is an error below.
* Steps of at most 20 ps: offset_mv at tt moved 0.002 mV from 10 ps steps, flip_ohm not at all
* (signoff sim decision --samples 0, 2026-12-24), in 0.6 of the time.
* DEC - REF at FIRE_B's 50% fall, OUTP - OUTN just before CLK falls
let step = 0
while (step lt 11) & (found eq 1)
  setplot const
  if step eq 0
    let delta = -200
  end
  if step eq 1
    let delta = 200
  end
  if step gt 1
    let delta = (lo + hi)/2
  end
  let rnow = rref + delta
  alterparam rcell = $&rnow
  reset
  tran 20p 17n uic
  meas tran vtop max v(vdd)
  let half = vtop/2
  let tclock = -1
  let tfire = -1
  meas tran tclock when v(clk)=$&half rise=1
  meas tran tfire when v(fire_b)=$&half fall=1 td=$&tclock
  * a measure that finds nothing keeps these sentinels, far below any node voltage
  let vdec = -100
  let vref = -100
  meas tran vdec find v(dec) at=$&tfire
  meas tran vref find v(ref) at=$&tfire
  let late = tclock + 4.5e-9
  let voutp = -100
  let voutn = -100
  meas tran voutp find v(xcore.outp) at=$&late
  meas tran voutn find v(xcore.outn) at=$&late
  let ok = (tclock gt 0) & (tfire gt tclock) & (vdec gt -1) & (vref gt -1) & (voutp gt -1) & (voutn gt -1)
  let split = vdec - vref
  let dend = voutp - voutn
  set okv = "$&ok"
  set splitv = "$&split"
  set dendv = "$&dend"
  setplot const
  let ok = $okv
  let split = $splitv
  let dend = $dendv
  if ok eq 0
    let found = 0
    echo "error: a read lacks its CLK edge, FIRE_B's fall or a level"
  end
  if step eq 0
    let below = split
  end
  if step eq 1
    let above = split
  end
  if step gt 1
    if abs(dend) lt 0.3
      let undecided = undecided + 1
    end
    if dend gt 0
      let hi = delta
    else
      let lo = delta
    end
  end
  let step = step + 1
end

setplot const
if (found eq 1) & ((lo eq -span) | (hi eq span))
  let found = 0
  echo "error: every read of the search gave the same decision, so the flip lies outside the search range"
end
if found eq 1
  let slope = (above - below)/400
  let flip_ohm = rref + (lo + hi)/2
  let offset_mv = 1e3*slope*(lo + hi)/2
  let margin_uv_per_ohm = 1e6*slope
  let split_ref_mv = 1e3*(below + above)/2
  echo "offset_mv = $&offset_mv"
  echo "flip_ohm = $&flip_ohm"
  echo "margin_uv_per_ohm = $&margin_uv_per_ohm"
  echo "split_ref_mv = $&split_ref_mv"
  echo "undecided_reads = $&undecided"
end
.endc
.end
