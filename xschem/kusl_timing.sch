v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_timing: clock buffers, replica-timed FIRE, power-up clear} -40 -260 0 0 0.5 0.5 {}
T {FIRE rises when the replica node REP, charged from VBP through EN_B into rppd and a gate capacitor,} -40 -200 0 0 0.25 0.25 {}
T {crosses the trip inverter, so it follows the converter's RC rather than the inverter speed.} -40 -175 0 0 0.25 0.25 {}
T {CLR comes up with VDDG and is cleared by the first FIRE while CLK is high; SLEEP resets it.} -40 -150 0 0 0.25 0.25 {}
T {EN_B rises again once RUN falls (the SR latch has the read): the source goes off for the rest of CLK high.} -40 -125 0 0 0.25 0.25 {}
T {FIRED holds itself high from the trip until CLK falls and cuts the replica, so FIRE_B stays low while REP decays.} -40 -100 0 0 0.25 0.25 {}
C {ipin.sym} -160 -65 0 0 {name=p1 lab=CLK}
C {ipin.sym} -160 -35 0 0 {name=p2 lab=SLEEP}
C {ipin.sym} -160 -5 0 0 {name=p3 lab=VBP}
C {ipin.sym} -160 10 0 0 {name=p11 lab=RUN}
C {ipin.sym} -160 235 0 0 {name=p12 lab=SCR_P}
C {opin.sym} -160 25 0 0 {name=p4 lab=RST}
C {opin.sym} -160 55 0 0 {name=p5 lab=EN_B}
C {opin.sym} -160 85 0 0 {name=p6 lab=FIRE}
C {opin.sym} -160 115 0 0 {name=p7 lab=FIRE_B}
C {opin.sym} -160 145 0 0 {name=p8 lab=CLR}
C {iopin.sym} -160 175 0 0 {name=p9 lab=VDDG}
C {iopin.sym} -160 205 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 315 0 0 {name=MNCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 285 2 0 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 140 315 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 345 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 315 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {small load on the CLK input, yet fast into the drawn CLKB line} 250 355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 315 0 0 {name=MPCK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 345 2 0 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 315 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 660 285 2 0 {name=l7 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 315 2 0 {name=l8 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 730 355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 315 0 0 {name=MNCK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 285 2 0 {name=l9 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1100 315 0 1 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1140 345 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 315 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {second stage drives RST, the EN_B gate (6 um NMOS) and the drawn CLKD line} 1210 355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 315 0 0 {name=MPCK2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 345 2 0 {name=l13 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1580 315 0 1 {name=l14 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1620 285 2 0 {name=l15 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 315 2 0 {name=l16 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 515 0 0 {name=MNRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 485 2 0 {name=l17 sig_type=std_logic lab=RST}
C {lab_pin.sym} 140 515 0 1 {name=l18 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 180 545 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 515 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {drives 4 um of reset NMOS gate and the drawn RST line, about 24 fF} 250 555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 515 0 0 {name=MPRST l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 545 2 0 {name=l21 sig_type=std_logic lab=RST}
C {lab_pin.sym} 620 515 0 1 {name=l22 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 660 485 2 0 {name=l23 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 515 2 0 {name=l24 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 730 555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 515 0 0 {name=MNENB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 485 2 0 {name=l25 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1100 515 0 1 {name=l26 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1140 545 2 0 {name=l27 sig_type=std_logic lab=ENX1}
C {lab_pin.sym} 1140 515 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {two 2+2 um stacks in parallel: the 8 um source switch and the EN_B line to it} 1210 555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 515 0 0 {name=MPENB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 545 2 0 {name=l29 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1580 515 0 1 {name=l30 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1620 485 2 0 {name=l31 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 515 2 0 {name=l32 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 715 0 0 {name=MPSRC l=1u w=6.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 745 2 0 {name=l33 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 140 715 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 685 2 0 {name=l35 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 715 2 0 {name=l36 sig_type=std_logic lab=VDDG}
T {3.3 bias-diode widths give 33 uA: FIRE_B falls 1.35 ns after the edge at ss_cold, as the P read reaches 65 mV of margin with the faster StrongARM} 250 755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 715 0 0 {name=MPSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 745 2 0 {name=l37 sig_type=std_logic lab=SWX}
C {lab_pin.sym} 620 715 0 1 {name=l38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 660 685 2 0 {name=l39 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 660 715 2 0 {name=l40 sig_type=std_logic lab=VDDG}
T {off while RST is high, on from the edge, as the source is; 2 um, so the pair in series drops as 1 um did} 730 755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 715 0 0 {name=MNREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 685 2 0 {name=l41 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1100 715 0 1 {name=l42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1140 745 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 715 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {resets the replica node with DEC and REF} 1210 755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rppd.sym} 1600 715 0 0 {name=RREP w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 1600 685 0 0 {name=l45 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1600 745 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {about 41 kOhm, IR above the trip point at every corner; l is the layout's segment count times segment length} 1690 755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 915 0 0 {name=MNCAP l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 885 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 915 0 1 {name=l48 sig_type=std_logic lab=REP}
C {lab_pin.sym} 180 945 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 915 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {gate capacitance turns on near Vtn and tracks the converter's MOS load; 1.2 um with the P-screen switch on REP keeps FIRE_B within 1.35 ns at ss_cold} 250 955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 915 0 0 {name=MNTRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 885 2 0 {name=l51 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 620 915 0 1 {name=l52 sig_type=std_logic lab=REP}
C {lab_pin.sym} 660 945 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 915 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {trip point near VDDG/2 so that it follows the supply} 730 955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 915 0 0 {name=MPTRIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 945 2 0 {name=l55 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 1100 915 0 1 {name=l56 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1140 885 2 0 {name=l57 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 915 2 0 {name=l58 sig_type=std_logic lab=VDDG}
T {4:1 to the NMOS sets the trip point} 1210 955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 915 0 0 {name=MNFIRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 885 2 0 {name=l59 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1580 915 0 1 {name=l60 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 1620 945 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 915 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {FIRE is FIRE_B inverted, a third of the FIRE_B driver's width: it rises soon enough that the first read after wake clears CLR, and CLRB reaches the SR latch, by the StrongARM's output} 1690 955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1115 0 0 {name=MPFIRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1145 2 0 {name=l63 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 140 1115 0 1 {name=l64 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 180 1085 2 0 {name=l65 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 1115 2 0 {name=l66 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS; drives the FIRE line and the clear NMOS of the power-up clear} 250 1155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1115 0 0 {name=MNMID l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1085 2 0 {name=l67 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 620 1115 0 1 {name=l68 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 660 1145 2 0 {name=l69 sig_type=std_logic lab=FX}
C {lab_pin.sym} 660 1115 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {clears FIRED only while RST is high; 2+2 um in series, not timed, light on FIRED} 730 1155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1115 0 0 {name=MPMID l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1145 2 0 {name=l71 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 1100 1115 0 1 {name=l72 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 1140 1085 2 0 {name=l73 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 1115 2 0 {name=l74 sig_type=std_logic lab=VDDG}
T {sets FIRED; the trip edge, fanout of three into the FIRE_B driver} 1210 1155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1115 0 0 {name=MNFIREB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1085 2 0 {name=l75 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 1580 1115 0 1 {name=l76 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 1620 1145 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1115 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {sharp fall into 12 um of StrongARM gate} 1690 1155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1315 0 0 {name=MPFIREB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1345 2 0 {name=l79 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 140 1315 0 1 {name=l80 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 180 1285 2 0 {name=l81 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 1315 2 0 {name=l82 sig_type=std_logic lab=VDDG}
T {restores FIRE_B within 0.5 ns after CLK falls} 250 1355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1315 0 0 {name=MPCLR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1345 2 0 {name=l83 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 620 1315 0 1 {name=l84 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 660 1285 2 0 {name=l85 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 1315 2 0 {name=l86 sig_type=std_logic lab=VDDG}
T {strong side, pulls CLR up with VDDG} 730 1355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1315 0 0 {name=MNCLR l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1285 2 0 {name=l87 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1100 1315 0 1 {name=l88 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1140 1345 2 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1315 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {weak side of the latch} 1210 1355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1315 0 0 {name=MPCLRB l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1345 2 0 {name=l91 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1580 1315 0 1 {name=l92 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1620 1285 2 0 {name=l93 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 1315 2 0 {name=l94 sig_type=std_logic lab=VDDG}
T {weak side of the latch} 1690 1355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1515 0 0 {name=MNCLRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1485 2 0 {name=l95 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 140 1515 0 1 {name=l96 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 180 1545 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1515 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {strong side, holds CLRB low at power-up} 250 1555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 640 1515 0 0 {name=CUP model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1485 0 0 {name=l99 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 640 1545 0 1 {name=l100 sig_type=std_logic lab=CLR}
T {about 14 fF couples CLR up with VDDG} 730 1555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1120 1515 0 0 {name=CDOWN model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1485 0 0 {name=l101 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1120 1545 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {about 14 fF holds CLRB at VSS during the ramp} 1210 1555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1515 0 0 {name=MNCLEAR l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1485 2 0 {name=l103 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1580 1515 0 1 {name=l104 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1620 1545 2 0 {name=l105 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 1620 1515 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {4+4 um stack: CLR falls fast enough on the first read after wake that CLRB reaches the SR latch before the StrongARM's output} 1690 1555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1715 0 0 {name=MNCLEARCK l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1685 2 0 {name=l107 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 140 1715 0 1 {name=l108 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 1745 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1715 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {CLK is a solid 0 during the ramp, so no FIRE glitch clears CLR} 250 1755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1715 0 0 {name=MNSLEEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1685 2 0 {name=l111 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 620 1715 0 1 {name=l112 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 660 1745 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1715 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {sets the latch to CLR while VDDG decays in sleep} 730 1755 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1915 0 0 {name=MNRUN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1885 2 0 {name=l201 sig_type=std_logic lab=ENX1}
C {lab_pin.sym} 140 1915 0 1 {name=l202 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 180 1945 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1915 2 0 {name=l204 sig_type=std_logic lab=VSS}
T {RUN half of the first stack, on through the read until the latch has it} 250 1955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1915 0 0 {name=MNENB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1885 2 0 {name=l205 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 620 1915 0 1 {name=l206 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 660 1945 2 0 {name=l207 sig_type=std_logic lab=ENX2}
C {lab_pin.sym} 660 1915 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {second stack, same as the first} 730 1955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1915 0 0 {name=MNRUN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1885 2 0 {name=l209 sig_type=std_logic lab=ENX2}
C {lab_pin.sym} 1100 1915 0 1 {name=l210 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1140 1945 2 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1915 2 0 {name=l212 sig_type=std_logic lab=VSS}
T {second stack, same as the first} 1210 1955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1915 0 0 {name=MPRUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1885 2 0 {name=l213 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1580 1915 0 1 {name=l214 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1620 1945 2 0 {name=l215 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1620 1915 2 0 {name=l216 sig_type=std_logic lab=VDDG}
T {lifts EN_B once RUN falls; 2 um turns the source off within 0.3 ns at tt} 1690 1955 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2115 0 0 {name=MNMIDR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2085 2 0 {name=l217 sig_type=std_logic lab=FX}
C {lab_pin.sym} 140 2115 0 1 {name=l218 sig_type=std_logic lab=RST}
C {lab_pin.sym} 180 2145 2 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2115 2 0 {name=l220 sig_type=std_logic lab=VSS}
T {RST half of the FIRED clear stack} 250 2155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2115 0 0 {name=MNKEEP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2085 2 0 {name=l221 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 620 2115 0 1 {name=l222 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 660 2145 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2115 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {weak keeper holds FIRED low before the trip; MPMID overpowers it 15:1} 730 2155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2115 0 0 {name=MPHOLD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2085 2 0 {name=l225 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1100 2115 0 1 {name=l226 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 1140 2145 2 0 {name=l227 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 1140 2115 2 0 {name=l228 sig_type=std_logic lab=VDDG}
T {weak keeper holds FIRED high after the trip; the clear stack overpowers it} 1210 2155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2115 0 0 {name=MPSWF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2085 2 0 {name=l229 sig_type=std_logic lab=SWX}
C {lab_pin.sym} 1580 2115 0 1 {name=l230 sig_type=std_logic lab=FIRED}
C {lab_pin.sym} 1620 2145 2 0 {name=l231 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1620 2115 2 0 {name=l232 sig_type=std_logic lab=VDDG}
T {cuts the replica once FIRED is held: its current is spent only until the trip} 1690 2155 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2315 0 0 {name=MNPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2285 2 0 {name=l233 sig_type=std_logic lab=REP}
C {lab_pin.sym} 140 2315 0 1 {name=l234 sig_type=std_logic lab=SCR_P}
C {lab_pin.sym} 180 2345 2 0 {name=l235 sig_type=std_logic lab=PSC}
C {lab_pin.sym} 180 2315 2 0 {name=l236 sig_type=std_logic lab=VSS}
T {P-screen switch: joins CPS to REP when SCR_P is high; small, so its junction adds little to REP in normal mode} 250 2355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1120 2315 0 0 {name=CPS model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2285 0 0 {name=l237 sig_type=std_logic lab=PSC}
C {lab_pin.sym} 1120 2345 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {P-screen delay: about 20% more REP capacitance, so FIRE comes later and the 4-5 kOhm span at FIRE_B widens in P screen} 1210 2355 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2515 0 0 {name=MNPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2485 2 0 {name=l239 sig_type=std_logic lab=SCR_PB}
C {lab_pin.sym} 140 2515 0 1 {name=l240 sig_type=std_logic lab=SCR_P}
C {lab_pin.sym} 180 2545 2 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2515 2 0 {name=l242 sig_type=std_logic lab=VSS}
T {inverts SCR_P for PSC's pull-down} 250 2555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2515 0 0 {name=MPPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2485 2 0 {name=l243 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 620 2515 0 1 {name=l244 sig_type=std_logic lab=SCR_P}
C {lab_pin.sym} 660 2545 2 0 {name=l245 sig_type=std_logic lab=SCR_PB}
C {lab_pin.sym} 660 2515 2 0 {name=l246 sig_type=std_logic lab=VDDG}
T {inverts SCR_P for PSC's pull-down} 730 2555 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2515 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2485 2 0 {name=l247 sig_type=std_logic lab=PSC}
C {lab_pin.sym} 1100 2515 0 1 {name=l248 sig_type=std_logic lab=SCR_PB}
C {lab_pin.sym} 1140 2545 2 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 2515 2 0 {name=l250 sig_type=std_logic lab=VSS}
T {holds PSC at VSS while SCR_P is low, so PSC never floats (the core's DC operating point needs it); off in P screen} 1210 2555 0 0 0.18 0.18 {layer=4}
