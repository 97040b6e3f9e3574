v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_adrv: address drivers} -40 -260 0 0 0.5 0.5 {}
T {A[3:0] come from the matcher on VDD and change only while CLK is low.} -40 -200 0 0 0.25 0.25 {}
T {SELB is one inversion of A, SEL two; the tree sees both settle before the clock edge.} -40 -175 0 0 0.25 0.25 {}
C {ipin.sym} -160 -90 0 0 {name=p1 lab=A3}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=A2}
C {ipin.sym} -160 -30 0 0 {name=p3 lab=A1}
C {ipin.sym} -160 0 0 0 {name=p4 lab=A0}
C {opin.sym} -160 30 0 0 {name=p5 lab=SEL3}
C {opin.sym} -160 60 0 0 {name=p6 lab=SEL2}
C {opin.sym} -160 90 0 0 {name=p7 lab=SEL1}
C {opin.sym} -160 120 0 0 {name=p8 lab=SEL0}
C {opin.sym} -160 150 0 0 {name=p9 lab=SELB3}
C {opin.sym} -160 180 0 0 {name=p10 lab=SELB2}
C {opin.sym} -160 210 0 0 {name=p11 lab=SELB1}
C {opin.sym} -160 240 0 0 {name=p12 lab=SELB0}
C {iopin.sym} -160 270 0 0 {name=p13 lab=VDDG}
C {iopin.sym} -160 300 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 410 0 0 {name=MN3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 380 2 0 {name=l1 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 140 410 0 1 {name=l2 sig_type=std_logic lab=A3}
C {lab_pin.sym} 180 440 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 410 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {drives half a tree level (8 gates at most) within the 5 ns setup} 250 450 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 410 0 0 {name=MP3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 440 2 0 {name=l5 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 620 410 0 1 {name=l6 sig_type=std_logic lab=A3}
C {lab_pin.sym} 660 380 2 0 {name=l7 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 410 2 0 {name=l8 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS for equal edges} 730 450 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 410 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 380 2 0 {name=l9 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1100 410 0 1 {name=l10 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 1140 440 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 410 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {same as the complement driver, so both lines see one delay} 1210 450 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 410 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 440 2 0 {name=l13 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1580 410 0 1 {name=l14 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 1620 380 2 0 {name=l15 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 410 2 0 {name=l16 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 450 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 610 0 0 {name=MN2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 580 2 0 {name=l17 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 140 610 0 1 {name=l18 sig_type=std_logic lab=A2}
C {lab_pin.sym} 180 640 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 610 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {drives half a tree level (8 gates at most) within the 5 ns setup} 250 650 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 610 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 640 2 0 {name=l21 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 620 610 0 1 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 660 580 2 0 {name=l23 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 610 2 0 {name=l24 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS for equal edges} 730 650 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 610 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 580 2 0 {name=l25 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1100 610 0 1 {name=l26 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 1140 640 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 610 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as the complement driver, so both lines see one delay} 1210 650 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 610 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 640 2 0 {name=l29 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1580 610 0 1 {name=l30 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 1620 580 2 0 {name=l31 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 610 2 0 {name=l32 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 650 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 810 0 0 {name=MN1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 780 2 0 {name=l33 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 140 810 0 1 {name=l34 sig_type=std_logic lab=A1}
C {lab_pin.sym} 180 840 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 810 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {drives half a tree level (8 gates at most) within the 5 ns setup} 250 850 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 810 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 840 2 0 {name=l37 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 620 810 0 1 {name=l38 sig_type=std_logic lab=A1}
C {lab_pin.sym} 660 780 2 0 {name=l39 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 810 2 0 {name=l40 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS for equal edges} 730 850 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 810 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 780 2 0 {name=l41 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1100 810 0 1 {name=l42 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1140 840 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 810 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {same as the complement driver, so both lines see one delay} 1210 850 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 810 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 840 2 0 {name=l45 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1580 810 0 1 {name=l46 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1620 780 2 0 {name=l47 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 810 2 0 {name=l48 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 850 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1010 0 0 {name=MN0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 980 2 0 {name=l49 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 140 1010 0 1 {name=l50 sig_type=std_logic lab=A0}
C {lab_pin.sym} 180 1040 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1010 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {drives half a tree level (8 gates at most) within the 5 ns setup} 250 1050 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1010 0 0 {name=MP0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1040 2 0 {name=l53 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 620 1010 0 1 {name=l54 sig_type=std_logic lab=A0}
C {lab_pin.sym} 660 980 2 0 {name=l55 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 1010 2 0 {name=l56 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS for equal edges} 730 1050 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1010 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 980 2 0 {name=l57 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1100 1010 0 1 {name=l58 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1140 1040 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1010 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {same as the complement driver, so both lines see one delay} 1210 1050 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1010 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1040 2 0 {name=l61 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1580 1010 0 1 {name=l62 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1620 980 2 0 {name=l63 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 1010 2 0 {name=l64 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1690 1050 0 0 0.18 0.18 {layer=4}
