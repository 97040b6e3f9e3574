KUSL sweep: DEC - REF at FIRE_B's fall against the read cell's resistance, on the drawn core
* Cell 0 is read twice after release; the second read, a steady one, gives V(DEC) - V(REF) at FIRE_B's
* 50% fall for each resistance in the list. The other cells and the reference are nominal.

.include ../spice/kusl_core.spice
.param tsleep=2n tlead=12n tedge=100p rsrc=200 rap=10k rp=4k rother=7k rcell=10k

* supply, wake and bias
vsup vdd 0 {vdd}
vsleep sleep_drive 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {ibias})

* read clock from tlead; address 0, screen pins low
vclk clk_drive 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_drive clk {rsrc}
ra0 a0 0 {rsrc}
ra1 a1 0 {rsrc}
ra2 a2 0 {rsrc}
ra3 a3 0 {rsrc}
rscrap scr_ap 0 {rsrc}
rscrp scr_p 0 {rsrc}

xcore vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd vddg
+ dec ref sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 fire_b
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 sl rt rb kusl_core

* junctions: the read cell, the others at 7 kOhm, the reference as two (4 || 10 kOhm) pairs
rcell0 bl0 sl {rcell}
rcell1 bl1 sl {rother}
rcell2 bl2 sl {rother}
rcell3 bl3 sl {rother}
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
save v(clk) v(fire_b) v(dec) v(ref) v(vddg)
foreach ohms 4000 4470 5000 5510 5710 5910 7000 8400 10000
  alterparam rcell = $ohms
  reset
  tran 10p 28n uic
  meas tran vtop max v(vddg) from=8n to=11n
  let half = vtop/2
  let edge = 21.5n
  let tfire = -1
  meas tran tfire when v(fire_b)=$&half fall=1 td=$&edge
  if (tfire le edge) | (tfire ge edge + 5n)
    echo "error: no FIRE_B fall in the second read at $ohms Ohm"
    quit 1
  end
  meas tran vdec find v(dec) at=$&tfire
  meas tran vref find v(ref) at=$&tfire
  let split_mv = 1e3*(vdec - vref)
  echo "split_r$ohms = $&split_mv"
end
.endc
.end
