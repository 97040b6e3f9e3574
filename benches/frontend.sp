KUSL frontend: current source, converter, trees and reference
.include ../spice/mtj.spice
.include ../spice/kusl_core.spice

* read case: cell 6 is read; scrap and scrp are the screen pins
.param rcell=10k scrap=0 scrp=0 opmode=0 acdec=0 acref=0
.param t0=1n tedge=100p rsrc=200

* supply, sleep and bias
vsup vdd 0 {vdd}
vsleep sleep_drive 0 0
rsleep sleep_drive sleep {rsrc}
iib ibias 0 {ibias}

* read clock through the core's own timing block; the first rising edge at t0.
* With opmode = 1 CLK stays high, so an operating point sees the read state.
vclk clk_drive 0 pulse({vdd*opmode} {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_drive clk {rsrc}

* address 6 (0110) and screen pins
va3 a3_drive 0 0
va2 a2_drive 0 {vdd}
va1 a1_drive 0 {vdd}
va0 a0_drive 0 0
vscrap scrap_drive 0 {vdd*scrap}
vscrp scrp_drive 0 {vdd*scrp}
ra3 a3_drive a3 {rsrc}
ra2 a2_drive a2 {rsrc}
ra1 a1_drive a1 {rsrc}
ra0 a0_drive a0 {rsrc}
rscrap scrap_drive scr_ap {rsrc}
rscrp scrp_drive scr_p {rsrc}

* the drawn core, its StrongARM loading DEC and REF
xcore vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd vddg
+ dec ref sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 fire_b
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 sl rt rb kusl_core
xreg q clk rd vddg vddg 0 sg13g2_dfrbpq_1

* cell under test on BL6, an AP cell beside it on BL7, P cells elsewhere
xcell6 bl6 sl mtj r={rcell}
xcell7 bl7 sl mtj state=1
xcell0 bl0 sl mtj state=0
xcell1 bl1 sl mtj state=0
xcell2 bl2 sl mtj state=0
xcell3 bl3 sl mtj state=0
xcell4 bl4 sl mtj state=0
xcell5 bl5 sl mtj state=0
xcell8 bl8 sl mtj state=0
xcell9 bl9 sl mtj state=0
xcell10 bl10 sl mtj state=0
xcell11 bl11 sl mtj state=0
xcell12 bl12 sl mtj state=0
xcell13 bl13 sl mtj state=0
xcell14 bl14 sl mtj state=0
xcell15 bl15 sl mtj state=0

* reference junctions: two parallel/antiparallel pairs in series
xref1p rt rm mtj state=0
xref1a rt rm mtj state=1
xref2p rm rb mtj state=0
xref2a rm rb mtj state=1

* loads outside the core: the junctions' source line
xwsl sl 0 cparasitic c=15f

* small-signal probes, open in the transients
iacdec 0 dec dc 0 ac {acdec}
iacref 0 ref dc 0 ac {acref}

.control
set num_threads=1
set noaskquit

* read the eight screen cases and the two margins; positive means the right decision
compose rlist values 7000 7000 10000 10000 5000 5000 4000 4000
compose aplist values 0 1 0 1 0 0 0 0
compose plist values 0 0 0 0 0 1 0 1
compose bits values 1 0 1 1 0 1 0 0
let vdecmax = 0
let k = 0
foreach name ap7k_normal_mv ap7k_screen_mv ap10k_normal_mv ap10k_screen_mv p5k_normal_mv p5k_screen_mv p4k_normal_mv p4k_screen_mv
  let r = rlist[k]
  let a = aplist[k]
  let p = plist[k]
  alterparam rcell = $&r
  alterparam scrap = $&a
  alterparam scrp = $&p
  reset
  tran 5p 4n
  meas tran vtop max v(vddg) from=0 to=0.9n
  let half = vtop/2
  meas tran tfire when v(fire_b)=$&half fall=1
  meas tran vdec find v(dec) at=$&tfire
  meas tran vref find v(ref) at=$&tfire
  meas tran vdd_g find v(vddg) at=$&tfire
  meas tran vmid find v(xcore.xisrc.mid) at=$&tfire
  meas tran vtl find v(xcore.tail) at=$&tfire
  meas tran vsupply find v(vdd) at=$&tfire
  let sgn = 2*bits[k] - 1
  let mv = 1000*sgn*(vdec - vref)
  echo $name = "$&mv"
  if k eq 2
    let ap = 1000*(vdec - vref)
    echo margin_ap_mv = "$&ap"
  end
  if k eq 6
    let pm = 1000*(vref - vdec)
    echo margin_p_mv = "$&pm"
  end
  if k eq 2
    let firens = 1e9*(tfire - 1n)
    echo fire_ns = "$&firens"
  end
  if k eq 3
    let vds = 1000*(vdd_g - vmid)
    let vdsall = 1000*(vdd_g - vtl)
    echo vtail_ds_mv = "$&vds"
    echo vtail_total_mv = "$&vdsall"
    let hdr = 1000*(vsupply - vdd_g)
    echo header_drop_mv = "$&hdr"
  end
  if vdec > vdecmax
    let vdecmax = vdec
  end
  let k = k + 1
end
let vdecmv = 1000*vdecmax
echo vdec_max_mv = "$&vdecmv"

* second read of the 4 kOhm cell, one clock later, after MID has recharged
alterparam rcell = 4000
alterparam scrap = 0
alterparam scrp = 0
reset
tran 5p 14n
meas tran vtop max v(vddg) from=0 to=0.9n
let half = vtop/2
meas tran tfire2 when v(fire_b)=$&half fall=2
meas tran vdec2 find v(dec) at=$&tfire2
meas tran vref2 find v(ref) at=$&tfire2
let second = 1000*(vref2 - vdec2)
echo margin_p_second_mv = "$&second"

* responses to 1 A into DEC and into REF at the AP-screen read's balance point
* The cell is set equal to the AP-screen reference, so both halves carry I_EVAL/2; the
* post script solves them for the pair and load gm and takes the 10 kOhm cell's path.
alterparam rcell = 8400
alterparam scrap = 1
alterparam scrp = 0
alterparam opmode = 1
alterparam acdec = 1
alterparam acref = 0
reset
op
let opdiff = 1000*(v(dec) - v(ref))
echo balance_op_diff_mv = "$&opdiff"
* the source must carry the read's current here: with CLK high the StrongARM may be found
* decided, and RUN then turns the source off (judged as read_state_ua at both balance points)
let istate = 1e6*((v(bl6) - v(sl))/8400 + (v(rt) - v(rb))/5714.3)
echo read_state_ua = "$&istate"
foreach column 1 2
  let into_dec = 2 - $column
  let into_ref = $column - 1
  if into_dec eq 1
    set node = dec
  else
    set node = ref
  end
  alterparam acdec = $&into_dec
  alterparam acref = $&into_ref
  reset
  ac lin 1 1k 1k
  let vdec = real(v(dec))
  let vref = real(v(ref))
  let vtail = real(v(xcore.tail))
  let idec = real((v(bl6) - v(sl))/8400)
  let iref = real((v(rt) - v(rb))/5714.3)
  echo inj_{$node}_vdec = "$&vdec"
  echo inj_{$node}_vref = "$&vref"
  echo inj_{$node}_vtail = "$&vtail"
  echo inj_{$node}_idec = "$&idec"
  echo inj_{$node}_iref = "$&iref"
end

* balance at a cell equal to the reference, normal mode
alterparam rcell = 5714.3
alterparam scrap = 0
reset
op
let icell = (v(bl6) - v(sl))/5714.3
let iref = (v(rt) - v(rb))/5714.3
let rpd = v(dec)/icell - 5714.3
let rpr = v(ref)/iref - 5714.3
let rpdiff = rpr - rpd
echo rpath_dec_ohm = "$&rpd"
echo rpath_ref_ohm = "$&rpr"
echo rpath_diff_ohm = "$&rpdiff"
let rtree = (v(dec) - v(bl6))/icell
echo rtree_ohm = "$&rtree"
let ieval = 1e6*(icell + iref)
echo ieval_ua = "$&ieval"
echo read_state_ua = "$&ieval"

* impedance matrix of DEC and REF at 500 MHz, one column for each injection, for the
* post script's C(REF) - C(DEC)
foreach column 1 2
  let into_dec = 2 - $column
  let into_ref = $column - 1
  alterparam acdec = $&into_dec
  alterparam acref = $&into_ref
  reset
  ac lin 1 500meg 500meg
  let zdec_re = real(v(dec))
  let zdec_im = imag(v(dec))
  let zref_re = real(v(ref))
  let zref_im = imag(v(ref))
  echo z1{$column}_re = "$&zdec_re"
  echo z1{$column}_im = "$&zdec_im"
  echo z2{$column}_re = "$&zref_re"
  echo z2{$column}_im = "$&zref_im"
end
.endc
.end
