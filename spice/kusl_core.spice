* KUSL core
* The eight leaf cells, joined as drawn: the read path without its MTJs.
* DEC, REF, the select lines and FIRE_B, on whose fall the StrongARM fires, are brought out for
* the benches; BL0..BL15, SL, RT and RB reach the junctions.

.subckt kusl_core VDD VSS SLEEP IBIAS CLK A3 A2 A1 A0 SCR_AP SCR_P RD VDDG
+ DEC REF SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 FIRE_B
+ BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0 SL RT RB

* power gate, bias and clocked current source
xisrc VDD VDDG SLEEP IBIAS VBP EN_B TAIL VSS kusl_isrc

* clock buffers, replica-timed FIRE, power-up clear; source and replica off once RUN falls;
* SCR_P adds the P-screen capacitor to the replica, so FIRE comes later in P screen
xtiming CLK SLEEP VBP RUN SCR_P RST EN_B FIRE FIRE_B CLR VDDG VSS kusl_timing

* address drivers
xadrv A3 A2 A1 A0 SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 VDDG VSS kusl_adrv

* selection tree and dummy tree
xtree DEC REF RT BL15 BL14 BL13 BL12 BL11 BL10 BL9 BL8 BL7 BL6 BL5 BL4 BL3 BL2 BL1 BL0
+ SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 VDDG VSS kusl_tree

* reference legs, screen switches and their cell-side copies
xref DEC RT RB SL SCR_AP SCR_P VDDG VSS kusl_ref

* current-to-voltage converter
xconv TAIL DEC REF RST VDDG VSS kusl_conv

* StrongARM latch, DEC on the positive input
xsa DEC REF FIRE_B OUTP OUTN VDDG VSS kusl_sa

* SR latch and read-data driver; RUN falls once the latch has the read
xsr OUTP OUTN CLR RD RUN VDDG VSS kusl_sr
.ends kusl_core
