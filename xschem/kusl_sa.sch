v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_sa: PMOS-input StrongARM latch} -40 -260 0 0 0.5 0.5 {}
T {Evaluates while FIRE_B is low. OUTP ends high when INP is above INN.} -40 -200 0 0 0.25 0.25 {}
T {The INN device feeds the OUTP side, since a lower PMOS gate draws more current.} -40 -175 0 0 0.25 0.25 {}
C {ipin.sym} -160 -90 0 0 {name=p1 lab=INP}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=INN}
C {ipin.sym} -160 -30 0 0 {name=p3 lab=FIRE_B}
C {opin.sym} -160 0 0 0 {name=p4 lab=OUTP}
C {opin.sym} -160 30 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -160 60 0 0 {name=p6 lab=VDDG}
C {iopin.sym} -160 90 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MTAIL l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 2 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 200 0 1 {name=l2 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 180 170 2 0 {name=l3 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 200 2 0 {name=l4 sig_type=std_logic lab=VDDG}
T {sets the pair overdrive; 6 um so the decision keeps pace with the drawn output lines} 250 240 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MINP l=0.16u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 2 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 200 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 660 170 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 660 200 2 0 {name=l8 sig_type=std_logic lab=VDDG}
T {L 0.16 um, 8 um: at 0.26 um the pair, in series with the tail and the cross pair, set the outputs' rise (0.53 ns at ss_cold); 1.28 um2, the gate area of the 5 um / 0.26 um pair, so its own sigma stays about 3 mV} 730 240 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MINN l=0.16u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 230 2 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 200 0 1 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1140 170 2 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1140 200 2 0 {name=l12 sig_type=std_logic lab=VDDG}
T {matched to MINP} 1210 240 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MCPP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 2 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 200 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 170 2 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1620 200 2 0 {name=l16 sig_type=std_logic lab=VDDG}
T {second largest offset term; 6 um for its VT spread and the drawn output lines, about 25 fF} 1690 240 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MCPN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 430 2 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 400 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 370 2 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 400 2 0 {name=l20 sig_type=std_logic lab=VDDG}
T {matched to MCPP} 250 440 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MCNP l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 2 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 400 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 430 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {L 0.2 um halves its length spread; 2 um regenerates into the drawn output lines} 730 440 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=MCNN l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 370 2 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1100 400 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 430 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {matched to MCNP} 1210 440 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 2 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 400 0 1 {name=l30 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 1620 430 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {clears OUTP within the precharge} 1690 440 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 2 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 140 600 0 1 {name=l34 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 180 630 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {matched to MRP} 250 640 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 2 0 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 600 0 1 {name=l38 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 660 630 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 600 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {clears the inner node, no memory} 730 640 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=MRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 570 2 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 600 0 1 {name=l42 sig_type=std_logic lab=FIRE_B}
C {lab_pin.sym} 1140 630 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {matched to MRXP} 1210 640 0 0 0.18 0.18 {layer=4}
