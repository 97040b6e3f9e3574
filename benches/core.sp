KUSL core: sensing margin and V0 of the core alone
* The core with bench resistors for its junctions: cell 0 antiparallel (10 kOhm), cell 1
* parallel (4 kOhm), cell 3 equal to the reference junctions (rref), cell 2 equal to the whole
* reference path (rref with a copy of the reference's trim), the others at 7 kOhm; the reference
* as two (4 kOhm || 10 kOhm) pairs. Reads 1 to 6 alternate between cell 1 and cell 0 after one
* lead-in read of cell 0; read 7 is of cell 3 and read 8 of cell 2.

.include ../spice/kusl_core.spice
.param tsleep=2n tlead=20n tedge=100p rsrc=200 rap=10k rp=4k rother=7k rref=5714.3

* supply, wake and bias
vsup vdd 0 {vdd}
vsleep sleep_drive 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {ibias})

* read clock; A0 moves on each falling edge
vclk clk_drive 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_drive clk {rsrc}
va0 a0_drive 0 pulse(0 {vdd} {tlead+tclk/2} {tedge} {tedge} {tclk-tedge} {2*tclk})
ra0 a0_drive a0 {rsrc}
va1 a1_drive 0 pwl(0 0 {tlead+6.5*tclk-tedge/2} 0 {tlead+6.5*tclk+tedge/2} {vdd})
ra1 a1_drive a1 {rsrc}
ra2 a2 0 {rsrc}
ra3 a3 0 {rsrc}
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}

xcore vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd vddg
+ dec ref sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 fire_b
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 sl rt rb kusl_core

* junctions
rcell0 bl0 sl {rap}
rcell1 bl1 sl {rp}
* cell 2: the trim's copy (kusl_ref's RTRIM, w 2 um, l 1.1 um) in series, so both paths are equal
xtrimcopy bl2 bl2t 0 rppd w=2u l=1.1u m=1 b=0
rcell2 bl2t sl {rref}
rcell3 bl3 sl {rref}
rcell4 bl4 sl {rother}
rcell5 bl5 sl {rother}
rcell6 bl6 sl {rother}
rcell7 bl7 sl {rother}
rcell8 bl8 sl {rother}
rcell9 bl9 sl {rother}
rcell10 bl10 sl {rother}
rcell11 bl11 sl {rother}
rcell12 bl12 sl {rother}
rcell13 bl13 sl {rother}
rcell14 bl14 sl {rother}
rcell15 bl15 sl {rother}
rref1p rt rm {rp}
rref1a rt rm {rap}
rref2p rm rb {rp}
rref2a rm rb {rap}

* loads outside the core: source line, clock input, read data into the output register
xwsl sl 0 cparasitic c=15f
xwclk clk 0 cparasitic c=15f
xreg q clk rd vddg vddg 0 sg13g2_dfrbpq_1

.control
set num_threads=1
save v(clk) v(fire_b) v(dec) v(ref) v(rd) v(vddg)
tran 10p 110n uic
meas tran vtop max v(vddg) from=15n to=20n
let half = vtop/2
let tclk = 10n
let tlead = 20n

* margin at FIRE_B's 50% fall, where the StrongARM fires, and RD at the end of each read
let margin = 1
let worst_ap = 1
let worst_p = 1
let right = 0
foreach n 1 2 3 4 5 6 7 8
  let edge = tlead + $n*tclk
  let tfire = -1
  meas tran tfire when v(fire_b)=$&half fall=1 td=$&edge
  if (tfire le edge) | (tfire ge edge + tclk/2)
    echo "error: no FIRE_B fall in read $n"
    quit 1
  end
  meas tran vdec find v(dec) at=$&tfire
  meas tran vref find v(ref) at=$&tfire
  let split = vdec - vref
  let tend = edge + 0.95*tclk
  meas tran rdend find v(rd) at=$&tend
  let odd = $n - 2*floor($n/2)
  if $n eq 7
    let v0_mv = 1e3*split
  end
  if $n eq 8
    let v0_paths_mv = 1e3*split
  end
  * reads 7 and 8 are V0 reads, with no decision to check
  if $n gt 6
    let odd = -1
  else
  if odd gt 0
    let signed = -split
    let expected = 0
    if signed lt worst_p
      let worst_p = signed
    end
  else
    let signed = split
    let expected = 1
    if signed lt worst_ap
      let worst_ap = signed
    end
  end
  if (rdend gt half) eq expected
    let right = right + 1
  end
  end
end
let margin_mv = 1e3*min(worst_ap, worst_p)
let ap_margin_mv = 1e3*worst_ap
let p_margin_mv = 1e3*worst_p
let reads_ok = right
* V0: the split with the cell equal to the reference junctions (the trim's designed shift
* included), and with equal paths (the converter's, trees' and wiring's own imbalance)
let v0_trim_mv = v0_mv - v0_paths_mv
print margin_mv ap_margin_mv p_margin_mv reads_ok v0_mv v0_paths_mv v0_trim_mv
.endc
.end
