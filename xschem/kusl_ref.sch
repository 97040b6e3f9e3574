v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kusl_ref: reference legs, screen switches and cell-side copies} -40 -260 0 0 0.5 0.5 {}
T {Legs and switches sit at the VSS end, so REF carries no switch capacitance. The trim sets the normal-mode flip.} -40 -200 0 0 0.25 0.25 {}
T {The cell source line gets an on copy of the bypass and DEC an off copy of the parallel leg.} -40 -175 0 0 0.25 0.25 {}
C {iopin.sym} -160 -90 0 0 {name=p1 lab=DEC}
C {iopin.sym} -160 -60 0 0 {name=p2 lab=RT}
C {iopin.sym} -160 -30 0 0 {name=p3 lab=RB}
C {iopin.sym} -160 0 0 0 {name=p4 lab=SL}
C {ipin.sym} -160 30 0 0 {name=p5 lab=SCR_AP}
C {ipin.sym} -160 60 0 0 {name=p6 lab=SCR_P}
C {iopin.sym} -160 90 0 0 {name=p7 lab=VDDG}
C {iopin.sym} -160 120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 160 230 0 0 {name=RSER w=1u l=8.7u model=rppd body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 160 200 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 160 260 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {series leg, about 2.3 kOhm: with the trim, the AP screen flips at 8.39 kOhm at tt (flip bench)} 250 270 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 230 0 0 {name=MBYP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 200 2 0 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 230 0 1 {name=l4 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 660 260 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 230 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {bypass of the series leg, on in normal mode; copied on SL} 730 270 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 230 0 0 {name=MSL l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 200 2 0 {name=l7 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1100 230 0 1 {name=l8 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 260 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 230 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {always-on copy of the bypass, so the cells see its resistance too} 1210 270 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rppd.sym} 1600 230 0 0 {name=RPAR w=0.5u l=30.5u model=rppd body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 1600 200 0 0 {name=l11 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1600 260 0 1 {name=l12 sig_type=std_logic lab=PX}
T {parallel leg, about 16.7 kOhm with its switch: the P screen flips at 4.43 kOhm at tt (flip bench)} 1690 270 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 430 0 0 {name=MPAR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 2 0 {name=l13 sig_type=std_logic lab=PX}
C {lab_pin.sym} 140 430 0 1 {name=l14 sig_type=std_logic lab=PEN}
C {lab_pin.sym} 180 460 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 430 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {parallel-leg switch, small beside the leg; on in P-screen only} 250 470 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rppd.sym} 640 430 0 0 {name=RPARC w=0.5u l=30.5u model=rppd body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 640 400 0 0 {name=l17 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 640 460 0 1 {name=l18 sig_type=std_logic lab=PXC}
T {off copy of the parallel leg, so DEC sees its capacitance} 730 470 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 430 0 0 {name=MPARC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 400 2 0 {name=l19 sig_type=std_logic lab=PXC}
C {lab_pin.sym} 1100 430 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 460 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 430 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {copy of the parallel-leg switch, held off} 1210 470 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 430 0 0 {name=MINAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 400 2 0 {name=l23 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 1580 430 0 1 {name=l24 sig_type=std_logic lab=SCR_AP}
C {lab_pin.sym} 1620 460 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 430 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {inverter: SCR_AP high turns the bypass off} 1690 470 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 630 0 0 {name=MINAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 660 2 0 {name=l27 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 140 630 0 1 {name=l28 sig_type=std_logic lab=SCR_AP}
C {lab_pin.sym} 180 600 2 0 {name=l29 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 630 2 0 {name=l30 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS; gate load is one bypass} 250 670 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 630 0 0 {name=MPBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 600 2 0 {name=l31 sig_type=std_logic lab=PENB}
C {lab_pin.sym} 620 630 0 1 {name=l32 sig_type=std_logic lab=SCR_P}
C {lab_pin.sym} 660 660 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 630 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {first inverter of the SCR_P buffer} 730 670 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 630 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 660 2 0 {name=l35 sig_type=std_logic lab=PENB}
C {lab_pin.sym} 1100 630 0 1 {name=l36 sig_type=std_logic lab=SCR_P}
C {lab_pin.sym} 1140 600 2 0 {name=l37 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 1140 630 2 0 {name=l38 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 1210 670 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 630 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 600 2 0 {name=l39 sig_type=std_logic lab=PEN}
C {lab_pin.sym} 1580 630 0 1 {name=l40 sig_type=std_logic lab=PENB}
C {lab_pin.sym} 1620 660 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 630 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {second inverter; the switch gate swings on VDDG} 1690 670 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 830 0 0 {name=MPEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 860 2 0 {name=l43 sig_type=std_logic lab=PEN}
C {lab_pin.sym} 140 830 0 1 {name=l44 sig_type=std_logic lab=PENB}
C {lab_pin.sym} 180 800 2 0 {name=l45 sig_type=std_logic lab=VDDG}
C {lab_pin.sym} 180 830 2 0 {name=l46 sig_type=std_logic lab=VDDG}
T {2:1 to the NMOS} 250 870 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rppd.sym} 640 830 0 0 {name=RTRIM w=2u l=1.1u model=rppd body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 640 800 0 0 {name=l47 sig_type=std_logic lab=RB}
C {lab_pin.sym} 640 860 0 1 {name=l48 sig_type=std_logic lab=RBL}
T {trim, about 180 Ohm in series with the reference junctions in every mode: the normal-mode flip at about 1.07 R_ref} 730 870 0 0 0.18 0.18 {layer=4}
T {(the model's failure rate is lowest near 1.1 R_ref; the 7 kOhm weak AP case keeps 17 mV from the flip at every corner)} 730 895 0 0 0.18 0.18 {layer=4}
