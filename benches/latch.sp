KUSL StrongARM, SR latch and read-data driver

* supply
vdd vddg 0 {vdd}

* inputs at 0.25 V: +-50 mV moves RD, +3 and -3 mV hold it
vp srcp 0 pwl(0 0.2750
+ {1*tclk+0.5n} 0.2750 {1*tclk+0.6n} 0.2750
+ {2*tclk+0.5n} 0.2750 {2*tclk+0.6n} 0.2250
+ {3*tclk+0.5n} 0.2250 {3*tclk+0.6n} 0.2750
+ {4*tclk+0.5n} 0.2750 {4*tclk+0.6n} 0.2250
+ {5*tclk+0.5n} 0.2250 {5*tclk+0.6n} 0.2750
+ {6*tclk+0.5n} 0.2750 {6*tclk+0.6n} 0.2250
+ {7*tclk+0.5n} 0.2250 {7*tclk+0.6n} 0.2750
+ {8*tclk+0.5n} 0.2750 {8*tclk+0.6n} 0.2515
+ {9*tclk+0.5n} 0.2515 {9*tclk+0.6n} 0.2250
+ {10*tclk+0.5n} 0.2250 {10*tclk+0.6n} 0.2485
+ {11*tclk+0.5n} 0.2485 {11*tclk+0.6n} 0.2750
+ {12*tclk+0.5n} 0.2750 {12*tclk+0.6n} 0.2750)
vn srcn 0 pwl(0 0.2250
+ {1*tclk+0.5n} 0.2250 {1*tclk+0.6n} 0.2250
+ {2*tclk+0.5n} 0.2250 {2*tclk+0.6n} 0.2750
+ {3*tclk+0.5n} 0.2750 {3*tclk+0.6n} 0.2250
+ {4*tclk+0.5n} 0.2250 {4*tclk+0.6n} 0.2750
+ {5*tclk+0.5n} 0.2750 {5*tclk+0.6n} 0.2250
+ {6*tclk+0.5n} 0.2250 {6*tclk+0.6n} 0.2750
+ {7*tclk+0.5n} 0.2750 {7*tclk+0.6n} 0.2250
+ {8*tclk+0.5n} 0.2250 {8*tclk+0.6n} 0.2485
+ {9*tclk+0.5n} 0.2485 {9*tclk+0.6n} 0.2750
+ {10*tclk+0.5n} 0.2750 {10*tclk+0.6n} 0.2515
+ {11*tclk+0.5n} 0.2515 {11*tclk+0.6n} 0.2250
+ {12*tclk+0.5n} 0.2250 {12*tclk+0.6n} 0.2250)
rp srcp inp 5k
rn srcn inn 5k
xwinp inp 0 cparasitic c=8f
xwinn inn 0 cparasitic c=8f

* fire pulses, low from 2 ns to 7 ns of every cycle
vf firesrc 0 pulse({vdd} 0 2n 100p 100p 5n {tclk})
rf firesrc fire_b 200

* clear during cycle 0 and again from cycle 12
vc clrsrc 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {12*tclk} 0 {12*tclk+0.1n} {vdd})
rc clrsrc clr 200

* device under test and its loads
xsa inp inn fire_b outp outn vddg 0 kusl_sa
xsr outp outn clr rd vddg 0 kusl_sr
xwrd rd 0 cparasitic c=3f
xff q clk rd vddg vddg 0 sg13g2_dfrbpq_1
rclk clk 0 1k

.control
save vdd#branch v(vddg) v(inp) v(inn) v(fire_b) v(outp) v(outn) v(rd) v(clr)
tran 5p 130n
meas tran vtop max v(vddg)
let half = vtop/2
let tclk = 10n

* delays of the cycles that move RD, the winning output alternating
let sadly = 0
let rddly = 0
let ok = 0
let moved = 0
foreach k 1 3 5 7 11
  let t0 = $k*tclk + 1n
  let tend = $k*tclk + 6.8n
  let dsa = -1
  let drd = -1
  meas tran dsa trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(outp) val=$&half rise=1 td=$&t0
  meas tran drd trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(rd) val=$&half rise=1 td=$&t0
  meas tran vend find v(rd) at=$&tend
  if vend gt half
    let ok = ok + 1
  end
  if (dsa lt 0) | (drd lt 0) | (dsa gt 2n) | (drd gt 2n)
    echo "error: cycle $k has no crossing"
  end
  if dsa gt sadly
    let sadly = dsa
  end
  if drd gt rddly
    let rddly = drd
  end
end
foreach k 2 4 6 9
  let t0 = $k*tclk + 1n
  let tend = $k*tclk + 6.8n
  let dsa = -1
  let drd = -1
  meas tran dsa trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(outn) val=$&half rise=1 td=$&t0
  meas tran drd trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(rd) val=$&half fall=1 td=$&t0
  meas tran vend find v(rd) at=$&tend
  if vend lt half
    let ok = ok + 1
  end
  if (dsa lt 0) | (drd lt 0) | (dsa gt 2n) | (drd gt 2n)
    echo "error: cycle $k has no crossing"
  end
  if dsa gt sadly
    let sadly = dsa
  end
  if drd gt rddly
    let rddly = drd
  end
end

* hold cycles: +3 mV with RD high, -3 mV with RD low; RD must neither move nor dip
meas tran rdmin min v(rd) from=80n to=89n
meas tran rdmax max v(rd) from=100n to=109n
if rdmin gt half
  let ok = ok + 1
end
if rdmax lt half
  let ok = ok + 1
end
let glitch = vtop - rdmin
if rdmax gt glitch
  let glitch = rdmax
end
let rd_glitch_mv = 1e3*glitch

* clear: RD low in cycle 0, after CLR rises, and in cycle 12 although OUTP wins
meas tran rd0 find v(rd) at=6.8n
meas tran rd11 find v(rd) at=119n
meas tran rdclr find v(rd) at=121n
meas tran rd12 find v(rd) at=126.8n
let clr_ok = (rd0 lt half) & (rd11 gt half) & (rdclr lt half) & (rd12 lt half)
meas tran clr_dly trig v(clr) val=$&half rise=1 td=110n targ v(rd) val=$&half fall=1 td=110n

* supply energy per read over cycles 1 to 8, the flip-flop with its clock still included
meas tran qsup integ vdd#branch from=10n to=90n
let energy_fj = -1e15*qsup*vtop/8

let sa_delay_ns = sadly*1e9
let rd_delay_ns = rddly*1e9
let clr_delay_ns = clr_dly*1e9
echo "sa_delay_ns = $&sa_delay_ns"
echo "rd_delay_ns = $&rd_delay_ns"
echo "rd_ok = $&ok"
echo "rd_glitch_mv = $&rd_glitch_mv"
echo "clr_ok = $&clr_ok"
echo "energy_fj = $&energy_fj"
echo "clr_delay_ns = $&clr_delay_ns"
.endc
.end
