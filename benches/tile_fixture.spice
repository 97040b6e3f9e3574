* Tile fixture
* The tile powered from {vdd}, woken at tsleep with every node at 0 V, its inputs driven
* through rsrc with tedge edges, Q loaded by a kit inverter. The first rising CLK edge
* is at tlead; read n is the one at tlead + n tclk.

.include ../spice/kusl_tile.spice

.param tsleep=2n tlead=20n tedge=100p rsrc=200 bits=27030
* a non-zero rcellI sets cell I to that resistance
.param rcell0=0 rcell1=0 rcell2=0 rcell3=0 rcell4=0 rcell5=0 rcell6=0 rcell7=0 rcell8=0 rcell9=0 rcell10=0 rcell11=0 rcell12=0 rcell13=0 rcell14=0 rcell15=0

* supply
vsup vdd 0 {vdd}

* sleep released at tsleep; the bias sink follows it
vsleep sleep_drive 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+tedge} 0)
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {ibias})

* read clock, low until tlead
vclk clk_drive 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_drive clk {rsrc}

xtile vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd q kusl_tile bits={bits}
+ r0={rcell0} r1={rcell1} r2={rcell2} r3={rcell3} r4={rcell4} r5={rcell5} r6={rcell6} r7={rcell7} r8={rcell8} r9={rcell9} r10={rcell10} r11={rcell11} r12={rcell12} r13={rcell13} r14={rcell14} r15={rcell15}

* output load
xload qb q vdd 0 sg13g2_inv_1

.save v(vdd) i(vsup) v(sleep) v(clk) v(a3) v(a2) v(a1) v(a0) v(scr_ap) v(scr_p) v(rd) v(q)
.save v(xtile.dec) v(xtile.ref) v(xtile.fire_b) v(xtile.xcore.outp) v(xtile.xcore.outn) v(xtile.vddg)
