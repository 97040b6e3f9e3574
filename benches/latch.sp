KUSL StrongARM, SR latch and read-data driver

* supply
vdd vddg 0 {vdd}

* inputs at 0.25 V, +50 mV in cycles 0 and 1, then alternating
vp srcp 0 pulse(0.275 0.225 {2*tclk+0.5n} 100p 100p {tclk-100p} {2*tclk})
vn srcn 0 pulse(0.225 0.275 {2*tclk+0.5n} 100p 100p {tclk-100p} {2*tclk})
rp srcp inp 5k
rn srcn inn 5k
xwinp inp 0 cparasitic c=8f
xwinn inn 0 cparasitic c=8f

* fire pulses, low from 2 ns to 7 ns of every cycle
vf firesrc 0 pulse({vdd} 0 2n 100p 100p 5n {tclk})
rf firesrc fire_b 200

* clear during cycle 0 and again from cycle 8
vc clrsrc 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 {8*tclk} 0 {8*tclk+0.1n} {vdd})
rc clrsrc clr 200

* device under test and its loads
xsa inp inn fire_b outp outn vddg 0 kusl_sa
xsr outp outn clr rd vddg 0 kusl_sr
xwrd rd 0 cparasitic c=3f
xff q clk rd vddg vddg 0 sg13g2_dfrbpq_1
rclk clk 0 1k

.control
save v(vddg) v(inp) v(inn) v(fire_b) v(outp) v(outn) v(rd) v(clr)
tran 5p 90n
meas tran vtop max v(vddg)
let half = vtop/2
let tclk = 10n

* delays of cycles 1 to 7, the winning output alternating
let sadly = 0
let rddly = 0
let ok = 0
let k = 1
while k le 7
  let t0 = k*tclk + 1n
  let tend = k*tclk + 6.8n
  let dsa = -1
  let drd = -1
  if k % 2 = 1
    meas tran dsa trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(outp) val=$&half rise=1 td=$&t0
    meas tran drd trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(rd) val=$&half rise=1 td=$&t0
    meas tran vend find v(rd) at=$&tend
    if vend gt half
      let ok = ok + 1
    end
  else
    meas tran dsa trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(outn) val=$&half rise=1 td=$&t0
    meas tran drd trig v(fire_b) val=$&half fall=1 td=$&t0 targ v(rd) val=$&half fall=1 td=$&t0
    meas tran vend find v(rd) at=$&tend
    if vend lt half
      let ok = ok + 1
    end
  end
  if (dsa lt 0) | (drd lt 0)
    echo "error: cycle $&k has no crossing"
  end
  if dsa gt sadly
    let sadly = dsa
  end
  if drd gt rddly
    let rddly = drd
  end
  let k = k + 1
end

* clear: RD low in cycle 0, after CLR rises, and in cycle 8 although OUTP wins
meas tran rd0 find v(rd) at=6.8n
meas tran rd7 find v(rd) at=79n
meas tran rdclr find v(rd) at=81n
meas tran rd8 find v(rd) at=86.8n
let clr_ok = (rd0 lt half) & (rd7 gt half) & (rdclr lt half) & (rd8 lt half)
meas tran clr_dly trig v(clr) val=$&half rise=1 td=70n targ v(rd) val=$&half fall=1 td=70n

let sa_delay_ns = sadly*1e9
let rd_delay_ns = rddly*1e9
let clr_delay_ns = clr_dly*1e9
echo "sa_delay_ns = $&sa_delay_ns"
echo "rd_delay_ns = $&rd_delay_ns"
echo "rd_ok = $&ok"
echo "clr_ok = $&clr_ok"
echo "clr_delay_ns = $&clr_delay_ns"
.endc
.end
