v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_sr: SR latch and read-data driver} -40 -260 0 0 0.5 0.5 {}
T {Skewed NAND gates turn the winning StrongARM output into an active-low set or reset.} -40 -200 0 0 0.25 0.25 {}
T {Their thresholds sit above the common-mode rise of OUTP and OUTN, so RD does not glitch.} -40 -175 0 0 0.25 0.25 {}
T {CLR blocks both and forces QB high, so RD is low whatever the StrongARM does.} -40 -150 0 0 0.25 0.25 {}
T {RD is a copy of the latch node Q, so a set reaches RD in two gates and a reset in three.} -40 -125 0 0 0.25 0.25 {}
T {RUN = SETB AND RSTB falls once the latch has taken the read; the timing block then turns the source off.} -40 -100 0 0 0.25 0.25 {}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -160 -10 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -160 20 0 0 {name=p3 lab=CLR}
C {opin.sym} -160 50 0 0 {name=p4 lab=RD}
C {opin.sym} -160 65 0 0 {name=p7 lab=RUN}
C {iopin.sym} -160 80 0 0 {name=p5 lab=VDDG}
C {iopin.sym} -160 110 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 220 0 0 {name=MCLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 2 0 {name=l1 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 140 220 0 1 {name=l2 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 180 190 2 0 {name=l3 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 220 2 0 {name=l4 sig_type=std_logic lab=VDDG}
T {CLRB rises as the first read after wake clears CLR, so the first set is not held back} 250 260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=MCLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 2 0 {name=l5 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 620 220 0 1 {name=l6 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 660 250 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 220 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {half the PMOS width, as in the other inverters} 730 260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=MSP l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 250 2 0 {name=l9 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1100 220 0 1 {name=l10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 190 2 0 {name=l11 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 220 2 0 {name=l12 sig_type=std_logic lab=VDDG}
T {strong pull-up lifts the threshold; wide with its NMOS, as their own drive, more than the 11 fF of drawn SETB wire, sets the set edge} 1210 260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MSPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 2 0 {name=l13 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1580 220 0 1 {name=l14 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1620 190 2 0 {name=l15 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 220 2 0 {name=l16 sig_type=std_logic lab=VDDG}
T {holds SETB high in clear, not timed} 1690 260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 420 0 0 {name=MSN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 390 2 0 {name=l17 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 140 420 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 450 2 0 {name=l19 sig_type=std_logic lab=SX}
C {lab_pin.sym} 180 420 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {weak pull-down, threshold above the common-mode rise} 250 460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 420 0 0 {name=MSNC l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 390 2 0 {name=l21 sig_type=std_logic lab=SX}
C {lab_pin.sym} 620 420 0 1 {name=l22 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 660 450 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 420 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {wide, so the set edge barely slows} 730 460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 420 0 0 {name=MRP l=0.13u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 450 2 0 {name=l25 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1100 420 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1140 390 2 0 {name=l27 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 420 2 0 {name=l28 sig_type=std_logic lab=VDDG}
T {same as the set side, equal load on the StrongARM} 1210 460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=MRPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 2 0 {name=l29 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1580 420 0 1 {name=l30 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1620 390 2 0 {name=l31 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 420 2 0 {name=l32 sig_type=std_logic lab=VDDG}
T {same as the set side} 1690 460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 620 0 0 {name=MRN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 590 2 0 {name=l33 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 140 620 0 1 {name=l34 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 650 2 0 {name=l35 sig_type=std_logic lab=RX}
C {lab_pin.sym} 180 620 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {same as the set side} 250 660 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=MRNC l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 590 2 0 {name=l37 sig_type=std_logic lab=RX}
C {lab_pin.sym} 620 620 0 1 {name=l38 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 660 650 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 620 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {same as the set side} 730 660 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MQP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 650 2 0 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1100 620 0 1 {name=l42 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1140 590 2 0 {name=l43 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 620 2 0 {name=l44 sig_type=std_logic lab=VDDG}
T {not timed, RD takes the set edge itself} 1210 660 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=MQP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 650 2 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1580 620 0 1 {name=l46 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 590 2 0 {name=l47 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 620 2 0 {name=l48 sig_type=std_logic lab=VDDG}
T {hold} 1690 660 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 820 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 790 2 0 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} 140 820 0 1 {name=l50 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 180 850 2 0 {name=l51 sig_type=std_logic lab=QX}
C {lab_pin.sym} 180 820 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {two in series} 250 860 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 820 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 790 2 0 {name=l53 sig_type=std_logic lab=QX}
C {lab_pin.sym} 620 820 0 1 {name=l54 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 850 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 820 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {two in series} 730 860 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 820 0 0 {name=MBP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 850 2 0 {name=l57 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1100 820 0 1 {name=l58 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1140 790 2 0 {name=l59 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 820 2 0 {name=l60 sig_type=std_logic lab=VDDG}
T {reset edge drives QB up, timed; about 7 fF of drawn QB and the RD driver's gate} 1210 860 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 820 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 2 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1580 820 0 1 {name=l62 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 790 2 0 {name=l63 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1620 820 2 0 {name=l64 sig_type=std_logic lab=VDDG}
T {hold} 1690 860 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1020 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1050 2 0 {name=l65 sig_type=std_logic lab=QB}
C {lab_pin.sym} 140 1020 0 1 {name=l66 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 180 990 2 0 {name=l67 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 1020 2 0 {name=l68 sig_type=std_logic lab=VDDG}
T {clear, not timed} 250 1060 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1020 0 0 {name=MBN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 990 2 0 {name=l69 sig_type=std_logic lab=QB}
C {lab_pin.sym} 620 1020 0 1 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 1050 2 0 {name=l71 sig_type=std_logic lab=BX1}
C {lab_pin.sym} 660 1020 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {three in series, not timed} 730 1060 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1020 0 0 {name=MBN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 990 2 0 {name=l73 sig_type=std_logic lab=BX1}
C {lab_pin.sym} 1100 1020 0 1 {name=l74 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1140 1050 2 0 {name=l75 sig_type=std_logic lab=BX2}
C {lab_pin.sym} 1140 1020 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {three in series} 1210 1060 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MBN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 990 2 0 {name=l77 sig_type=std_logic lab=BX2}
C {lab_pin.sym} 1580 1020 0 1 {name=l78 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1620 1050 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1020 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {three in series} 1690 1060 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1220 0 0 {name=MDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1250 2 0 {name=l81 sig_type=std_logic lab=RD}
C {lab_pin.sym} 140 1220 0 1 {name=l82 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 180 1190 2 0 {name=l83 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 1220 2 0 {name=l84 sig_type=std_logic lab=VDDG}
T {set edge straight to RD, into the flip-flop and the drawn RD line} 250 1260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1220 0 0 {name=MDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1250 2 0 {name=l85 sig_type=std_logic lab=RD}
C {lab_pin.sym} 620 1220 0 1 {name=l86 sig_type=std_logic lab=QB}
C {lab_pin.sym} 660 1190 2 0 {name=l87 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 660 1220 2 0 {name=l88 sig_type=std_logic lab=VDDG}
T {holds RD high, not timed} 730 1260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1220 0 0 {name=MDN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1190 2 0 {name=l89 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1100 1220 0 1 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 1250 2 0 {name=l91 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1140 1220 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {reset edge into the flip-flop D pin and about 6 fF of drawn wire, two in series; narrow enough to keep gate off SETB} 1210 1260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1220 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1190 2 0 {name=l93 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1580 1220 0 1 {name=l94 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1620 1250 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1220 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {two in series} 1690 1260 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1420 0 0 {name=MNDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1390 2 0 {name=l201 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 140 1420 0 1 {name=l202 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 180 1450 2 0 {name=l203 sig_type=std_logic lab=DNX}
C {lab_pin.sym} 180 1420 2 0 {name=l204 sig_type=std_logic lab=VSS}
T {minimum size, one more small gate on the set line} 250 1460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1420 0 0 {name=MNDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1390 2 0 {name=l205 sig_type=std_logic lab=DNX}
C {lab_pin.sym} 620 1420 0 1 {name=l206 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 660 1450 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1420 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {two in series, not timed} 730 1460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1420 0 0 {name=MPDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1390 2 0 {name=l209 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1100 1420 0 1 {name=l210 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1140 1450 2 0 {name=l211 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1140 1420 2 0 {name=l212 sig_type=std_logic lab=VDDG}
T {DONE rises as SETB falls; one gate after the set} 1210 1460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1420 0 0 {name=MPDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1390 2 0 {name=l213 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1580 1420 0 1 {name=l214 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1620 1450 2 0 {name=l215 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1620 1420 2 0 {name=l216 sig_type=std_logic lab=VDDG}
T {same for the reset line} 1690 1460 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1620 0 0 {name=MNRUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1590 2 0 {name=l217 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 140 1620 0 1 {name=l218 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 180 1650 2 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1620 2 0 {name=l220 sig_type=std_logic lab=VSS}
T {pulls the drawn RUN line down, about 25 fF, within 0.3 ns} 250 1660 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1620 0 0 {name=MPRUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1590 2 0 {name=l221 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 620 1620 0 1 {name=l222 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 660 1650 2 0 {name=l223 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 660 1620 2 0 {name=l224 sig_type=std_logic lab=VDDG}
T {restores RUN well within the precharge} 730 1660 0 0 0.18 0.18 {layer=4}
