v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_tree: selection tree and dummy tree} -40 -260 0 0 0.5 0.5 {}
T {Level 3 (A3) sits at DEC and level 0 (A0) at the cells. Drains face DEC on every level and in the dummy.} -40 -200 0 0 0.25 0.25 {}
T {Each node of the dummy path carries one off drain, as each node of a selected path does.} -40 -175 0 0 0.25 0.25 {}
C {iopin.sym} -160 -90 0 0 {name=p1 lab=DEC}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=REF}
C {iopin.sym} -160 -30 0 0 {name=p3 lab=RT}
C {iopin.sym} -160 0 0 0 {name=p4 lab=BL15}
C {iopin.sym} -160 30 0 0 {name=p5 lab=BL14}
C {iopin.sym} -160 60 0 0 {name=p6 lab=BL13}
C {iopin.sym} -160 90 0 0 {name=p7 lab=BL12}
C {iopin.sym} -160 120 0 0 {name=p8 lab=BL11}
C {iopin.sym} -160 150 0 0 {name=p9 lab=BL10}
C {iopin.sym} -160 180 0 0 {name=p10 lab=BL9}
C {iopin.sym} -160 210 0 0 {name=p11 lab=BL8}
C {iopin.sym} -160 240 0 0 {name=p12 lab=BL7}
C {iopin.sym} -160 270 0 0 {name=p13 lab=BL6}
C {iopin.sym} -160 300 0 0 {name=p14 lab=BL5}
C {iopin.sym} -160 330 0 0 {name=p15 lab=BL4}
C {iopin.sym} -160 360 0 0 {name=p16 lab=BL3}
C {iopin.sym} -160 390 0 0 {name=p17 lab=BL2}
C {iopin.sym} -160 420 0 0 {name=p18 lab=BL1}
C {iopin.sym} -160 450 0 0 {name=p19 lab=BL0}
C {ipin.sym} -160 480 0 0 {name=p20 lab=SEL3}
C {ipin.sym} -160 510 0 0 {name=p21 lab=SEL2}
C {ipin.sym} -160 540 0 0 {name=p22 lab=SEL1}
C {ipin.sym} -160 570 0 0 {name=p23 lab=SEL0}
C {ipin.sym} -160 600 0 0 {name=p24 lab=SELB3}
C {ipin.sym} -160 630 0 0 {name=p25 lab=SELB2}
C {ipin.sym} -160 660 0 0 {name=p26 lab=SELB1}
C {ipin.sym} -160 690 0 0 {name=p27 lab=SELB0}
C {iopin.sym} -160 720 0 0 {name=p28 lab=VDDG}
C {iopin.sym} -160 750 0 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 860 0 0 {name=MT3_1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 830 2 0 {name=l1 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 140 860 0 1 {name=l2 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 180 890 2 0 {name=l3 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 180 860 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {level 3; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 860 0 0 {name=MT3_0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 830 2 0 {name=l5 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 620 860 0 1 {name=l6 sig_type=std_logic lab=SELB3}
C {lab_pin.sym} 660 890 2 0 {name=l7 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 660 860 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {level 3; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 860 0 0 {name=MT2_01 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 830 2 0 {name=l9 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 1100 860 0 1 {name=l10 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 1140 890 2 0 {name=l11 sig_type=std_logic lab=N2_01}
C {lab_pin.sym} 1140 860 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {level 2; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 860 0 0 {name=MT2_00 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 830 2 0 {name=l13 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 1580 860 0 1 {name=l14 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 1620 890 2 0 {name=l15 sig_type=std_logic lab=N2_00}
C {lab_pin.sym} 1620 860 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {level 2; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1060 0 0 {name=MT2_11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1030 2 0 {name=l17 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 140 1060 0 1 {name=l18 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 180 1090 2 0 {name=l19 sig_type=std_logic lab=N2_11}
C {lab_pin.sym} 180 1060 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {level 2; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 1100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1060 0 0 {name=MT2_10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1030 2 0 {name=l21 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 620 1060 0 1 {name=l22 sig_type=std_logic lab=SELB2}
C {lab_pin.sym} 660 1090 2 0 {name=l23 sig_type=std_logic lab=N2_10}
C {lab_pin.sym} 660 1060 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {level 2; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 1100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1060 0 0 {name=MT1_001 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1030 2 0 {name=l25 sig_type=std_logic lab=N2_00}
C {lab_pin.sym} 1100 1060 0 1 {name=l26 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1140 1090 2 0 {name=l27 sig_type=std_logic lab=N1_001}
C {lab_pin.sym} 1140 1060 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 1100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1060 0 0 {name=MT1_000 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 2 0 {name=l29 sig_type=std_logic lab=N2_00}
C {lab_pin.sym} 1580 1060 0 1 {name=l30 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1620 1090 2 0 {name=l31 sig_type=std_logic lab=N1_000}
C {lab_pin.sym} 1620 1060 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 1100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1260 0 0 {name=MT1_011 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1230 2 0 {name=l33 sig_type=std_logic lab=N2_01}
C {lab_pin.sym} 140 1260 0 1 {name=l34 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 180 1290 2 0 {name=l35 sig_type=std_logic lab=N1_011}
C {lab_pin.sym} 180 1260 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 1300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1260 0 0 {name=MT1_010 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1230 2 0 {name=l37 sig_type=std_logic lab=N2_01}
C {lab_pin.sym} 620 1260 0 1 {name=l38 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 660 1290 2 0 {name=l39 sig_type=std_logic lab=N1_010}
C {lab_pin.sym} 660 1260 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 1300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1260 0 0 {name=MT1_101 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1230 2 0 {name=l41 sig_type=std_logic lab=N2_10}
C {lab_pin.sym} 1100 1260 0 1 {name=l42 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1140 1290 2 0 {name=l43 sig_type=std_logic lab=N1_101}
C {lab_pin.sym} 1140 1260 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 1300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1260 0 0 {name=MT1_100 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 2 0 {name=l45 sig_type=std_logic lab=N2_10}
C {lab_pin.sym} 1580 1260 0 1 {name=l46 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 1620 1290 2 0 {name=l47 sig_type=std_logic lab=N1_100}
C {lab_pin.sym} 1620 1260 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 1300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1460 0 0 {name=MT1_111 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1430 2 0 {name=l49 sig_type=std_logic lab=N2_11}
C {lab_pin.sym} 140 1460 0 1 {name=l50 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 180 1490 2 0 {name=l51 sig_type=std_logic lab=N1_111}
C {lab_pin.sym} 180 1460 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 1500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1460 0 0 {name=MT1_110 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1430 2 0 {name=l53 sig_type=std_logic lab=N2_11}
C {lab_pin.sym} 620 1460 0 1 {name=l54 sig_type=std_logic lab=SELB1}
C {lab_pin.sym} 660 1490 2 0 {name=l55 sig_type=std_logic lab=N1_110}
C {lab_pin.sym} 660 1460 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {level 1; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 1500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1460 0 0 {name=MT0_0001 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1430 2 0 {name=l57 sig_type=std_logic lab=N1_000}
C {lab_pin.sym} 1100 1460 0 1 {name=l58 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1140 1490 2 0 {name=l59 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1140 1460 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 1500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=MT0_0000 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 2 0 {name=l61 sig_type=std_logic lab=N1_000}
C {lab_pin.sym} 1580 1460 0 1 {name=l62 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1620 1490 2 0 {name=l63 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1620 1460 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 1500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1660 0 0 {name=MT0_0011 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1630 2 0 {name=l65 sig_type=std_logic lab=N1_001}
C {lab_pin.sym} 140 1660 0 1 {name=l66 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 180 1690 2 0 {name=l67 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 180 1660 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 1700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1660 0 0 {name=MT0_0010 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1630 2 0 {name=l69 sig_type=std_logic lab=N1_001}
C {lab_pin.sym} 620 1660 0 1 {name=l70 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 660 1690 2 0 {name=l71 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 660 1660 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 1700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1660 0 0 {name=MT0_0101 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1630 2 0 {name=l73 sig_type=std_logic lab=N1_010}
C {lab_pin.sym} 1100 1660 0 1 {name=l74 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1140 1690 2 0 {name=l75 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1140 1660 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 1700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1660 0 0 {name=MT0_0100 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 2 0 {name=l77 sig_type=std_logic lab=N1_010}
C {lab_pin.sym} 1580 1660 0 1 {name=l78 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1620 1690 2 0 {name=l79 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1620 1660 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 1700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1860 0 0 {name=MT0_0111 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1830 2 0 {name=l81 sig_type=std_logic lab=N1_011}
C {lab_pin.sym} 140 1860 0 1 {name=l82 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 180 1890 2 0 {name=l83 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 180 1860 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 1900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1860 0 0 {name=MT0_0110 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1830 2 0 {name=l85 sig_type=std_logic lab=N1_011}
C {lab_pin.sym} 620 1860 0 1 {name=l86 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 660 1890 2 0 {name=l87 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 660 1860 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 1900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1860 0 0 {name=MT0_1001 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1830 2 0 {name=l89 sig_type=std_logic lab=N1_100}
C {lab_pin.sym} 1100 1860 0 1 {name=l90 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1140 1890 2 0 {name=l91 sig_type=std_logic lab=BL9}
C {lab_pin.sym} 1140 1860 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 1900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1860 0 0 {name=MT0_1000 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 2 0 {name=l93 sig_type=std_logic lab=N1_100}
C {lab_pin.sym} 1580 1860 0 1 {name=l94 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1620 1890 2 0 {name=l95 sig_type=std_logic lab=BL8}
C {lab_pin.sym} 1620 1860 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 1900 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2060 0 0 {name=MT0_1011 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2030 2 0 {name=l97 sig_type=std_logic lab=N1_101}
C {lab_pin.sym} 140 2060 0 1 {name=l98 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 180 2090 2 0 {name=l99 sig_type=std_logic lab=BL11}
C {lab_pin.sym} 180 2060 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 2100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2060 0 0 {name=MT0_1010 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2030 2 0 {name=l101 sig_type=std_logic lab=N1_101}
C {lab_pin.sym} 620 2060 0 1 {name=l102 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 660 2090 2 0 {name=l103 sig_type=std_logic lab=BL10}
C {lab_pin.sym} 660 2060 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 2100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2060 0 0 {name=MT0_1101 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2030 2 0 {name=l105 sig_type=std_logic lab=N1_110}
C {lab_pin.sym} 1100 2060 0 1 {name=l106 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 1140 2090 2 0 {name=l107 sig_type=std_logic lab=BL13}
C {lab_pin.sym} 1140 2060 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1210 2100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2060 0 0 {name=MT0_1100 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 2 0 {name=l109 sig_type=std_logic lab=N1_110}
C {lab_pin.sym} 1580 2060 0 1 {name=l110 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 1620 2090 2 0 {name=l111 sig_type=std_logic lab=BL12}
C {lab_pin.sym} 1620 2060 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 1690 2100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2260 0 0 {name=MT0_1111 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2230 2 0 {name=l113 sig_type=std_logic lab=N1_111}
C {lab_pin.sym} 140 2260 0 1 {name=l114 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 180 2290 2 0 {name=l115 sig_type=std_logic lab=BL15}
C {lab_pin.sym} 180 2260 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 250 2300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2260 0 0 {name=MT0_1110 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2230 2 0 {name=l117 sig_type=std_logic lab=N1_111}
C {lab_pin.sym} 620 2260 0 1 {name=l118 sig_type=std_logic lab=SELB0}
C {lab_pin.sym} 660 2290 2 0 {name=l119 sig_type=std_logic lab=BL14}
C {lab_pin.sym} 660 2260 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {level 0; 4u gives a 1.2 kOhm path at ss cold; each um adds 12 fF on DEC} 730 2300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2260 0 0 {name=MD3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2230 2 0 {name=l121 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1100 2260 0 1 {name=l122 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 2290 2 0 {name=l123 sig_type=std_logic lab=R3}
C {lab_pin.sym} 1140 2260 2 0 {name=l124 sig_type=std_logic lab=VSS}
T {dummy of tree level 3, always on} 1210 2300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2260 0 0 {name=MO3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2230 2 0 {name=l125 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1580 2260 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2290 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2260 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {off copy of the unselected level-3 drain on this node} 1690 2300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2460 0 0 {name=MD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2430 2 0 {name=l129 sig_type=std_logic lab=R3}
C {lab_pin.sym} 140 2460 0 1 {name=l130 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 2490 2 0 {name=l131 sig_type=std_logic lab=R2}
C {lab_pin.sym} 180 2460 2 0 {name=l132 sig_type=std_logic lab=VSS}
T {dummy of tree level 2, always on} 250 2500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2460 0 0 {name=MO2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2430 2 0 {name=l133 sig_type=std_logic lab=R3}
C {lab_pin.sym} 620 2460 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2490 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2460 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {off copy of the unselected level-2 drain on this node} 730 2500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2460 0 0 {name=MD1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2430 2 0 {name=l137 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1100 2460 0 1 {name=l138 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 2490 2 0 {name=l139 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1140 2460 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {dummy of tree level 1, always on} 1210 2500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2460 0 0 {name=MO1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 2 0 {name=l141 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1580 2460 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2490 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2460 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {off copy of the unselected level-1 drain on this node} 1690 2500 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2660 0 0 {name=MD0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2630 2 0 {name=l145 sig_type=std_logic lab=R1}
C {lab_pin.sym} 140 2660 0 1 {name=l146 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 2690 2 0 {name=l147 sig_type=std_logic lab=RT}
C {lab_pin.sym} 180 2660 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {dummy of tree level 0, always on} 250 2700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2660 0 0 {name=MO0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2630 2 0 {name=l149 sig_type=std_logic lab=R1}
C {lab_pin.sym} 620 2660 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2690 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2660 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {off copy of the unselected level-0 drain on this node} 730 2700 0 0 0.18 0.18 {layer=4}
