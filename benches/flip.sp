KUSL decision flip in the three read modes, and the screen cases' splits from it
.include ../spice/kusl_core.spice

* cell 6 is read; rcell is its resistance, scrap and scrp set the read mode
.param rcell=5714.3 scrap=0 scrp=0
.param tlead=1n tedge=100p rsrc=200 rap=10k rp=4k

* supply awake, bias on: the operating point is the settled precharge state
vsup vdd 0 {vdd}
vsleep sleep_drive 0 0
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 {ibias}

* two reads: a lead-in at tlead, whose FIRE releases the power-up clear, and the measured read
* one cycle later
vclk clk_drive 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_drive clk {rsrc}

* address 6 (0110) and the screen pins
va2 a2_drive 0 {vdd}
va1 a1_drive 0 {vdd}
vscrap scrap_drive 0 {vdd*scrap}
vscrp scrp_drive 0 {vdd*scrp}
ra3 a3 0 {rsrc}
ra2 a2_drive a2 {rsrc}
ra1 a1_drive a1 {rsrc}
ra0 a0 0 {rsrc}
rscrap scrap_drive scr_ap {rsrc}
rscrp scrp_drive scr_p {rsrc}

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
* Per mode (0 normal, 1 AP screen, 2 P screen): the flip by eight halvings of a range of cell
* resistance (12 Ohm or finer), the split at the flip from the two reads that bracket it, then
* the mode's two cases (5 and 7 kOhm in normal mode, 7 and 10 kOhm in AP screen, 4 and 5 kOhm in
* P screen). A case's distance from the flip is its split less the split at
* the flip, signed so that a right decision gives a positive distance. Each read is the second
* of two: DEC - REF at its FIRE_B's 50% fall, OUTP - OUTN 2 ns later.
setplot const
let halvings = 8
let found = 1
let undecided = 0
let nearest = 1e3
foreach mode 0 1 2
  setplot const
  if $mode eq 0
    alterparam scrap = 0
    alterparam scrp = 0
    let lo = 5500
    let hi = 7000
    let case0 = 5000
    let case1 = 7000
  end
  if $mode eq 1
    alterparam scrap = 1
    alterparam scrp = 0
    let lo = 7000
    let hi = 10000
    let case0 = 7000
    let case1 = 10000
  end
  if $mode eq 2
    alterparam scrap = 0
    alterparam scrp = 1
    let lo = 4000
    let hi = 5000
    let case0 = 4000
    let case1 = 5000
  end
  let first_lo = lo
  let first_hi = hi
  let split_lo = 0
  let split_hi = 0
  let threshold = 0
  let from0 = 0
  let from1 = 0
  let right0 = 0
  let right1 = 0
  let step = 0
  while (step lt halvings + 2) & (found eq 1)
    setplot const
    if step lt halvings
      let rnow = (lo + hi)/2
    end
    if step eq halvings
      let rnow = case0
    end
    if step eq halvings + 1
      let rnow = case1
    end
    alterparam rcell = $&rnow
    reset
    tran 20p 15n
    meas tran vtop max v(vdd)
    let half = vtop/2
    let tclock = -1
    let tfire = -1
    meas tran tclock when v(clk)=$&half rise=2
    meas tran tfire when v(fire_b)=$&half fall=1 td=$&tclock
    * a measure that finds nothing keeps these sentinels, far below any node voltage
    let vdec = -100
    let vref = -100
    meas tran vdec find v(dec) at=$&tfire
    meas tran vref find v(ref) at=$&tfire
    let late = tfire + 2e-9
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
    if abs(dend) lt 0.3
      let undecided = undecided + 1
    end
    if step lt halvings
      if dend gt 0
        let hi = rnow
        let split_hi = split
      else
        let lo = rnow
        let split_lo = split
      end
    end
    if step eq halvings - 1
      * both ends must have moved, or the flip lies outside the range
      if (lo eq first_lo) | (hi eq first_hi)
        let found = 0
        echo "error: every read of mode $mode's search gave the same decision, so the flip lies outside its range"
      end
      let flip = (lo + hi)/2
      let threshold = (split_lo + split_hi)/2
    end
    if step eq halvings
      let from0 = threshold - split
      let right0 = dend lt 0
    end
    if step eq halvings + 1
      let from1 = split - threshold
      let right1 = dend gt 0
    end
    let step = step + 1
  end
  setplot const
  if found eq 1
    let flip_mv = 1e3*threshold
    let d0 = 1e3*from0
    let d1 = 1e3*from1
    let wrong = (1 - right0) + (1 - right1)
    if $mode eq 0
      echo "flip_normal_ohm = $&flip"
      echo "flip_normal_split_mv = $&flip_mv"
      echo "normal5k_from_flip_mv = $&d0"
      echo "normal7k_from_flip_mv = $&d1"
      echo "normal_wrong = $&wrong"
      let normal_nearest = min(d0, d1)
      echo "normal_from_flip_mv = $&normal_nearest"
    end
    if $mode eq 1
      echo "flip_ap_ohm = $&flip"
      echo "flip_ap_split_mv = $&flip_mv"
      echo "ap7k_from_flip_mv = $&d0"
      echo "ap10k_from_flip_mv = $&d1"
      echo "ap_screen_wrong = $&wrong"
    end
    if $mode eq 2
      echo "flip_p_ohm = $&flip"
      echo "flip_p_split_mv = $&flip_mv"
      echo "p4k_from_flip_mv = $&d0"
      echo "p5k_from_flip_mv = $&d1"
      echo "p_screen_wrong = $&wrong"
    end
    if $mode gt 0
      if d0 lt nearest
        let nearest = d0
      end
      if d1 lt nearest
        let nearest = d1
      end
    end
  end
end
setplot const
if found eq 1
  echo "screen_from_flip_mv = $&nearest"
  echo "undecided_reads = $&undecided"
end
.endc
.end
