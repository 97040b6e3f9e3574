* three nets with known wire capacitance
.subckt small A B VSS VDDG
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 A VSS 2f
C1 A B 1.5e-15
C2 B VDDG 0.5f
C3 B VSS 4e-15
.ends
