.subckt cell_header vcc vddl vss bypass vcell cut through

* bypass input on vddl
xinbuf1 bypassb bypass vddl vss sg13g2_inv_1
xinbuf2 bypassl bypassb vddl vss sg13g2_inv_1
xshift bypassl amplify vcc vddl vss level_shifter

* vcc-level buffers
xbufn1 bypasshv amplify vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufp1 bypasshv amplify vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbufn2 drive bypasshv vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbufp2 drive bypasshv vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* header
* 2.56 mm in 256 fingers: 3.6 ohm at ss, 85 C and 2.375 V, so 47 mV at 13 mA
xpass vcell gate vcc vcc sg13_hv_pmos w=2560u l=0.45u ng=256 as=489.4p ad=486.4p ps=2677.88u pd=2657.28u

* miller ramp
* On the plateau the gate stands still, so the drive resistor's current flows through the 4 pF
* alone and sets the slope of vcell whatever the header's width.
xmiller vcell gate cap_cmim w=51.6u l=51.6u
xupswitch up drive vcc vcc sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ 0.12 kohm at ss, 85 C, a tenth of the drive resistor
xupdrive up gate vss rppd w=2u l=9.13u b=0  $ 1.2 kohm: down at 130 to 155 mV/ns, and the gate reaches the plateau in about 13 ns
xdownswitch down release vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 0.24 kohm at ss, 85 C
xdowndrive1 gate down1 vss rppd w=1u l=9.13u b=0  $ 4.9 kohm: up at 55 to 85 mV/ns, slow enough for vcas to follow
xdowndrive2 down1 down vss rppd w=1u l=9.13u b=0

* release delay
* The pull-down starts 19 ns (tt) to 24 ns (ss, 85 C) after bypass falls, so that the dac's
* reference and vb1 come up before the stack has voltage. Entering bypass, release falls at once.
xslown slow0 bypasshv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslowp slow0 bypasshv vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xslowr1 slow0 slow1 vss rhigh w=1u l=10u b=0  $ 15 kohm each
xslowr2 slow1 slow vss rhigh w=1u l=10u b=0
xslowc slow vss cap_cmim w=22.4u l=22.4u  $ 0.75 pF
xlaten lateb slow vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatep lateb slow vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorp1 norstack bypasshv vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnorp2 release lateb norstack vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnorn1 release bypasshv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorn2 release lateb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcell pull-down
* 0.24 kohm at ss, 85 C: below about 0.9 V the saturated cells no longer sink the miller current,
* and this takes vcell on down to the sense trip within a few ns
xdrain vcell bypasshv vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vcell sense
* the weak pmos puts the trip near the nmos threshold, 0.59 to 0.79 V over the corners
xsensen low0 vcell vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsensep low0 vss vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlown1 lowb low0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlowp1 lowb low0 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense delay
* 8 to 10 ns after the trip, by which vcell is below 0.3 V and the cells carry no current
xlowr lowb lowrc vss rhigh w=1u l=10u b=0  $ 15 kohm
xlowc lowrc vss cap_cmim w=12.9u l=12.9u  $ 0.25 pF
xlown2 low lowrc vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlowp2 low lowrc vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlown3 lowd low vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlowp3 lowd low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cut, on vcc
xnandp1 cutb bypasshv vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandp2 cutb low vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandn1 cutb bypasshv stack vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnandn2 stack low vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcutn cut cutb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcutp cut cutb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* through, on vddl
* an hv inverter on vddl brings the sense down to vddl, and bypassl alone clears through on the way out
xdownn lowl lowd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdownp lowl lowd vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xthrough through bypassl lowl vddl vss sg13g2_and2_1

* estimated wire loads
xw1 bypass vss cparasitic c=5f
xw2 bypassb vss cparasitic c=1f
xw3 bypassl vss cparasitic c=3f
xw4 amplify vss cparasitic c=3f
xw5 bypasshv vss cparasitic c=5f
xw6 drive vss cparasitic c=10f
xw7 gate vss cparasitic c=50f
xw8 vcell vss cparasitic c=50f
xw9 up vss cparasitic c=3f
xw10 down vss cparasitic c=3f
xw11 down1 vss cparasitic c=1f
xw12 slow0 vss cparasitic c=1f
xw13 slow1 vss cparasitic c=1f
xw14 slow vss cparasitic c=2f
xw15 lateb vss cparasitic c=2f
xw16 norstack vss cparasitic c=1f
xw17 release vss cparasitic c=5f
xw18 low0 vss cparasitic c=2f
xw19 lowb vss cparasitic c=2f
xw20 lowrc vss cparasitic c=2f
xw21 low vss cparasitic c=2f
xw22 lowd vss cparasitic c=3f
xw23 stack vss cparasitic c=1f
xw24 cutb vss cparasitic c=2f
xw25 cut vss cparasitic c=20f
xw26 lowl vss cparasitic c=2f
xw27 through vss cparasitic c=20f
.ends cell_header
