* da_core in the form of its flat extraction, devices only
.subckt da_core rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 vss
X0 b1 vss cap_cmim l=9.71u w=9.71u
X1 b2 vss cap_cmim l=9.71u w=9.71u
X2 b3 vss cap_cmim l=9.71u w=9.71u
X3 b4 vss cap_cmim l=9.71u w=9.71u
X4 c1 vss cap_cmim l=11.2u w=11.2u
X5 c2 vss cap_cmim l=11.2u w=11.2u
X6 c3 vss cap_cmim l=11.2u w=11.2u
X7 c4 vss cap_cmim l=11.2u w=11.2u
X8 pb0 rfin cap_cmim l=57.7u w=57.7u
X9 pb0 ab0 cap_cmim l=6.48u w=6.48u
X10 pc5 rfout cap_cmim l=57.7u w=57.7u
X11 pc5 ac5 cap_cmim l=6.48u w=6.48u
X12 pb5 vb1 vss rsil l=13.1u w=2u
X13 pc0 tc vss rsil l=13.1u w=2u
Xg1_xq1 xg1_mid b1 xg1_e vss npn13g2 nx=8
Xg2_xq1 xg2_mid b2 xg2_e vss npn13g2 nx=8
Xg3_xq1 xg3_mid b3 xg3_e vss npn13g2 nx=8
Xg4_xq1 xg4_mid b4 xg4_e vss npn13g2 nx=8
Xg1_xq2 c1 xg1_base xg1_mid vss npn13g2 nx=4
Xg2_xq2 c2 xg2_base xg2_mid vss npn13g2 nx=4
Xg3_xq2 c3 xg3_base xg3_mid vss npn13g2 nx=4
Xg4_xq2 c4 xg4_base xg4_mid vss npn13g2 nx=4
C0 b1 vss 2f
.ends da_core
