.subckt level_shifter in gate vcc vddl vss
xinv inb in vddl vss sg13g2_inv_1

* pull-downs 8u/0.5u against a 0.5u/1u pair flip at 0.84 V of input at ss, -20 C and 2.625 V, below vddl = 1.08 V
xn1 gate in vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn2 other inb vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp1 gate other vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 other gate vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
xw1 inb vss cparasitic c=1f
xw2 gate vss cparasitic c=3f
xw3 other vss cparasitic c=2f
.ends level_shifter
