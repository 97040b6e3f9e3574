* KUSL tile
* The core with its sixteen cell MTJs, the four reference MTJs, the output flip-flop
* and the estimated wire loads of the nets that matter.
* bits is the stored table, bit i for address i (1 = antiparallel). A non-zero rI sets
* cell I to that resistance instead (screen benches). The reference junctions take
* the spread parameters refdt1..4 and refdr1..4 (nm and relative), nominal at 0.

.include mtj.spice
.include kusl_core.spice

.subckt kusl_tile VDD VSS SLEEP IBIAS CLK A3 A2 A1 A0 SCR_AP SCR_P RD Q
+ bits=27030 r0=0 r1=0 r2=0 r3=0 r4=0 r5=0 r6=0 r7=0 r8=0 r9=0 r10=0 r11=0 r12=0 r13=0 r14=0 r15=0
+ refdt1=0 refdt2=0 refdt3=0 refdt4=0 refdr1=0 refdr2=0 refdr3=0 refdr4=0

xcore VDD VSS SLEEP IBIAS CLK A3 A2 A1 A0 SCR_AP SCR_P RD VDDG
+ DEC REF SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 FIRE_B
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0 SL RT RB kusl_core

* cell junctions, bit i of the table
xcell0 BL0 SL mtj state={floor(bits/1)-2*floor(bits/2)} r={r0}
xcell1 BL1 SL mtj state={floor(bits/2)-2*floor(bits/4)} r={r1}
xcell2 BL2 SL mtj state={floor(bits/4)-2*floor(bits/8)} r={r2}
xcell3 BL3 SL mtj state={floor(bits/8)-2*floor(bits/16)} r={r3}
xcell4 BL4 SL mtj state={floor(bits/16)-2*floor(bits/32)} r={r4}
xcell5 BL5 SL mtj state={floor(bits/32)-2*floor(bits/64)} r={r5}
xcell6 BL6 SL mtj state={floor(bits/64)-2*floor(bits/128)} r={r6}
xcell7 BL7 SL mtj state={floor(bits/128)-2*floor(bits/256)} r={r7}
xcell8 BL8 SL mtj state={floor(bits/256)-2*floor(bits/512)} r={r8}
xcell9 BL9 SL mtj state={floor(bits/512)-2*floor(bits/1024)} r={r9}
xcell10 BL10 SL mtj state={floor(bits/1024)-2*floor(bits/2048)} r={r10}
xcell11 BL11 SL mtj state={floor(bits/2048)-2*floor(bits/4096)} r={r11}
xcell12 BL12 SL mtj state={floor(bits/4096)-2*floor(bits/8192)} r={r12}
xcell13 BL13 SL mtj state={floor(bits/8192)-2*floor(bits/16384)} r={r13}
xcell14 BL14 SL mtj state={floor(bits/16384)-2*floor(bits/32768)} r={r14}
xcell15 BL15 SL mtj state={floor(bits/32768)-2*floor(bits/65536)} r={r15}

* reference: two parallel/antiparallel pairs in series, 5.71 kOhm nominal
xref1p RT RM mtj state=0 dt={refdt1} dr={refdr1}
xref1a RT RM mtj state=1 dt={refdt2} dr={refdr2}
xref2p RM RB mtj state=0 dt={refdt3} dr={refdr3}
xref2a RM RB mtj state=1 dt={refdt4} dr={refdr4}

* output register, behind the power gate like the rest of the tile
xreg Q CLK RD VDDG VDDG VSS sg13g2_dfrbpq_1

* estimated wire loads on the nets outside the drawn core: the clock input and the junctions'
* source line; the core's own wiring comes from its extracted netlist
xwclk CLK VSS cparasitic c=15f
xwsl SL VSS cparasitic c=15f
.ends kusl_tile
