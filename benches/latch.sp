KUSL StrongARM, SR latch and read-data driver at small inputs

* mean of DEC (226 mV) and REF (319 mV) at FIRE on a P read, readall bench on the drawn core at tt, 2026-12-23
.param vcm=0.273
* input offset added to every cycle: 0, or the latch's own balance point
.param vos=0
* clear until tclr: the sequence clears cycle 0, the balance search only its first ns
.param tclr=9n

* differential input of each cycle: a cleared read, +-50 mV for the delays,
* then +-10, +-3 and +-1 mV with alternating signs, two holds, a cleared read
.param d0=50m d1=50m d2=-50m d3=50m d4=-50m d5=10m d6=-10m d7=10m d8=-10m d9=10m
.param d10=-10m d11=3m d12=-3m d13=3m d14=-3m d15=3m d16=-3m d17=1m d18=-1m d19=1m
.param d20=-1m d21=1m d22=-1m d23=-50m d24=-3m d25=50m d26=3m d27=50m
vp srcp 0 pwl(0 {vcm+(vos+d0)/2}
+ {1*tclk+0.5n} {vcm+(vos+d0)/2} {1*tclk+0.6n} {vcm+(vos+d1)/2}
+ {2*tclk+0.5n} {vcm+(vos+d1)/2} {2*tclk+0.6n} {vcm+(vos+d2)/2}
+ {3*tclk+0.5n} {vcm+(vos+d2)/2} {3*tclk+0.6n} {vcm+(vos+d3)/2}
+ {4*tclk+0.5n} {vcm+(vos+d3)/2} {4*tclk+0.6n} {vcm+(vos+d4)/2}
+ {5*tclk+0.5n} {vcm+(vos+d4)/2} {5*tclk+0.6n} {vcm+(vos+d5)/2}
+ {6*tclk+0.5n} {vcm+(vos+d5)/2} {6*tclk+0.6n} {vcm+(vos+d6)/2}
+ {7*tclk+0.5n} {vcm+(vos+d6)/2} {7*tclk+0.6n} {vcm+(vos+d7)/2}
+ {8*tclk+0.5n} {vcm+(vos+d7)/2} {8*tclk+0.6n} {vcm+(vos+d8)/2}
+ {9*tclk+0.5n} {vcm+(vos+d8)/2} {9*tclk+0.6n} {vcm+(vos+d9)/2}
+ {10*tclk+0.5n} {vcm+(vos+d9)/2} {10*tclk+0.6n} {vcm+(vos+d10)/2}
+ {11*tclk+0.5n} {vcm+(vos+d10)/2} {11*tclk+0.6n} {vcm+(vos+d11)/2}
+ {12*tclk+0.5n} {vcm+(vos+d11)/2} {12*tclk+0.6n} {vcm+(vos+d12)/2}
+ {13*tclk+0.5n} {vcm+(vos+d12)/2} {13*tclk+0.6n} {vcm+(vos+d13)/2}
+ {14*tclk+0.5n} {vcm+(vos+d13)/2} {14*tclk+0.6n} {vcm+(vos+d14)/2}
+ {15*tclk+0.5n} {vcm+(vos+d14)/2} {15*tclk+0.6n} {vcm+(vos+d15)/2}
+ {16*tclk+0.5n} {vcm+(vos+d15)/2} {16*tclk+0.6n} {vcm+(vos+d16)/2}
+ {17*tclk+0.5n} {vcm+(vos+d16)/2} {17*tclk+0.6n} {vcm+(vos+d17)/2}
+ {18*tclk+0.5n} {vcm+(vos+d17)/2} {18*tclk+0.6n} {vcm+(vos+d18)/2}
+ {19*tclk+0.5n} {vcm+(vos+d18)/2} {19*tclk+0.6n} {vcm+(vos+d19)/2}
+ {20*tclk+0.5n} {vcm+(vos+d19)/2} {20*tclk+0.6n} {vcm+(vos+d20)/2}
+ {21*tclk+0.5n} {vcm+(vos+d20)/2} {21*tclk+0.6n} {vcm+(vos+d21)/2}
+ {22*tclk+0.5n} {vcm+(vos+d21)/2} {22*tclk+0.6n} {vcm+(vos+d22)/2}
+ {23*tclk+0.5n} {vcm+(vos+d22)/2} {23*tclk+0.6n} {vcm+(vos+d23)/2}
+ {24*tclk+0.5n} {vcm+(vos+d23)/2} {24*tclk+0.6n} {vcm+(vos+d24)/2}
+ {25*tclk+0.5n} {vcm+(vos+d24)/2} {25*tclk+0.6n} {vcm+(vos+d25)/2}
+ {26*tclk+0.5n} {vcm+(vos+d25)/2} {26*tclk+0.6n} {vcm+(vos+d26)/2}
+ {27*tclk+0.5n} {vcm+(vos+d26)/2} {27*tclk+0.6n} {vcm+(vos+d27)/2})
vn srcn 0 pwl(0 {vcm-(vos+d0)/2}
+ {1*tclk+0.5n} {vcm-(vos+d0)/2} {1*tclk+0.6n} {vcm-(vos+d1)/2}
+ {2*tclk+0.5n} {vcm-(vos+d1)/2} {2*tclk+0.6n} {vcm-(vos+d2)/2}
+ {3*tclk+0.5n} {vcm-(vos+d2)/2} {3*tclk+0.6n} {vcm-(vos+d3)/2}
+ {4*tclk+0.5n} {vcm-(vos+d3)/2} {4*tclk+0.6n} {vcm-(vos+d4)/2}
+ {5*tclk+0.5n} {vcm-(vos+d4)/2} {5*tclk+0.6n} {vcm-(vos+d5)/2}
+ {6*tclk+0.5n} {vcm-(vos+d5)/2} {6*tclk+0.6n} {vcm-(vos+d6)/2}
+ {7*tclk+0.5n} {vcm-(vos+d6)/2} {7*tclk+0.6n} {vcm-(vos+d7)/2}
+ {8*tclk+0.5n} {vcm-(vos+d7)/2} {8*tclk+0.6n} {vcm-(vos+d8)/2}
+ {9*tclk+0.5n} {vcm-(vos+d8)/2} {9*tclk+0.6n} {vcm-(vos+d9)/2}
+ {10*tclk+0.5n} {vcm-(vos+d9)/2} {10*tclk+0.6n} {vcm-(vos+d10)/2}
+ {11*tclk+0.5n} {vcm-(vos+d10)/2} {11*tclk+0.6n} {vcm-(vos+d11)/2}
+ {12*tclk+0.5n} {vcm-(vos+d11)/2} {12*tclk+0.6n} {vcm-(vos+d12)/2}
+ {13*tclk+0.5n} {vcm-(vos+d12)/2} {13*tclk+0.6n} {vcm-(vos+d13)/2}
+ {14*tclk+0.5n} {vcm-(vos+d13)/2} {14*tclk+0.6n} {vcm-(vos+d14)/2}
+ {15*tclk+0.5n} {vcm-(vos+d14)/2} {15*tclk+0.6n} {vcm-(vos+d15)/2}
+ {16*tclk+0.5n} {vcm-(vos+d15)/2} {16*tclk+0.6n} {vcm-(vos+d16)/2}
+ {17*tclk+0.5n} {vcm-(vos+d16)/2} {17*tclk+0.6n} {vcm-(vos+d17)/2}
+ {18*tclk+0.5n} {vcm-(vos+d17)/2} {18*tclk+0.6n} {vcm-(vos+d18)/2}
+ {19*tclk+0.5n} {vcm-(vos+d18)/2} {19*tclk+0.6n} {vcm-(vos+d19)/2}
+ {20*tclk+0.5n} {vcm-(vos+d19)/2} {20*tclk+0.6n} {vcm-(vos+d20)/2}
+ {21*tclk+0.5n} {vcm-(vos+d20)/2} {21*tclk+0.6n} {vcm-(vos+d21)/2}
+ {22*tclk+0.5n} {vcm-(vos+d21)/2} {22*tclk+0.6n} {vcm-(vos+d22)/2}
+ {23*tclk+0.5n} {vcm-(vos+d22)/2} {23*tclk+0.6n} {vcm-(vos+d23)/2}
+ {24*tclk+0.5n} {vcm-(vos+d23)/2} {24*tclk+0.6n} {vcm-(vos+d24)/2}
+ {25*tclk+0.5n} {vcm-(vos+d24)/2} {25*tclk+0.6n} {vcm-(vos+d25)/2}
+ {26*tclk+0.5n} {vcm-(vos+d25)/2} {26*tclk+0.6n} {vcm-(vos+d26)/2}
+ {27*tclk+0.5n} {vcm-(vos+d26)/2} {27*tclk+0.6n} {vcm-(vos+d27)/2})
* supply
vdd vddg 0 {vdd}

* inputs through the converter's output impedance and their wires
rp srcp inp 5k
rn srcn inn 5k
xwinp inp 0 cparasitic c=8f
xwinn inn 0 cparasitic c=8f

* the offset in use, recorded with the waveforms
vrecord vos 0 {vos}
rrecord vos 0 1meg

* fire pulses, low from 2 ns to 7 ns of every cycle
vf firesrc 0 pulse({vdd} 0 2n 100p 100p 5n {tclk})
rf firesrc fire_b 200

* clear until tclr and again from cycle 27
vc clrsrc 0 pwl(0 {vdd} {tclr} {vdd} {tclr+0.1n} 0 {27*tclk} 0 {27*tclk+0.1n} {vdd})
rc clrsrc clr 200

* device under test and its loads
xsa inp inn fire_b outp outn vddg 0 kusl_sa
xsr outp outn clr rd run vddg 0 kusl_sr
xwrd rd 0 cparasitic c=3f
* RUN's drawn line to the timing block and the EN_B gate there
xwrun run 0 cparasitic c=25f
xff q clk rd vddg vddg 0 sg13g2_dfrbpq_1
rclk clk 0 1k

* a second SR latch for the skewed gates' switching point, swept at DC
vsw sw 0 0
xsrdc sw sw 0 rddc rundc vddg 0 kusl_sr

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep both skewed gates of the copy
dc vsw 0 1.4 2m
wrdata latch_dc.dat v(sw) v(xsrdc.setb) v(xsrdc.rstb) v(vddg)

* Transients take steps of at most 20 ps. Against 10 ps steps (signoff sim latch --samples 0,
* 2026-12-24): sa_delay_ns and rd_delay_ns within 0.3% at tt and 0.2% at ss_cold, bad_reads equal,
* rd_glitch_mv within 0.6 mV; the run takes 0.6 of the time. 10 ps had agreed with 5 ps within 0.2%.

* bisect the balance point in the first read, cleared 1 ns before it: 14 halvings of 80 mV
* leave a bracket of 5 uV
* hi is where OUTP leads by 0.3 V within 3 ns of the fire
* Search values live in the const plot, so every new transient sees them.
alterparam d0 = 0
alterparam tclr = 1e-9
setplot const
let lo = -40m
let hi = 40m
let step = 0
while step lt 14
  setplot const
  let mid = (lo + hi)/2
  alterparam vos = $&mid
  reset
  tran 20p 5n
  let np = length(time)
  let dend = v(outp)[np-1] - v(outn)[np-1]
  if dend gt 0.3
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  let step = step + 1
end

* one read just above the balance point, for the plateau
setplot const
alterparam vos = $&hi
reset
tran 20p 9.5n
wrdata latch_balance.dat v(vddg) v(fire_b) v(outp) v(outn) v(xsr.setb) v(xsr.rstb) v(rd)

* the sequence centred on the balance point
setplot const
let mid = (lo + hi)/2
alterparam vos = $&mid
alterparam d0 = 0.05
alterparam tclr = 9e-9
reset
tran 20p 280n
wrdata latch_centred.dat v(vddg) v(vos) v(fire_b) v(clr) v(inp) v(inn) v(outp) v(outn) v(xsr.setb) v(xsr.rstb) v(rd)

* the sequence as applied
alterparam vos = 0
reset
tran 20p 280n
wrdata latch.dat v(vddg) v(vos) v(fire_b) v(clr) v(inp) v(inn) v(outp) v(outn) v(xsr.setb) v(xsr.rstb) v(rd)
.endc
.end
