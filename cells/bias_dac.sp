.subckt sense_ladder ref_top ref_bottom sense_top sense_bottom vss
* ten interleaved pairs of the 87.5 ohm unit segment
* 4u x 1.07u keeps a segment near 0.7% sigma, 0.11% on the 81 to 80 ratio
xref1 ref_top ref1 vss rppd w=4u l=1.07u b=0
xsense1 sense_top sense1 vss rppd w=4u l=1.07u b=0
xref2 ref1 ref2 vss rppd w=4u l=1.07u b=0
xsense2 sense1 sense2 vss rppd w=4u l=1.07u b=0
xref3 ref2 ref3 vss rppd w=4u l=1.07u b=0
xsense3 sense2 sense3 vss rppd w=4u l=1.07u b=0
xref4 ref3 ref4 vss rppd w=4u l=1.07u b=0
xsense4 sense3 sense4 vss rppd w=4u l=1.07u b=0
xref5 ref4 ref5 vss rppd w=4u l=1.07u b=0
xsense5 sense4 sense5 vss rppd w=4u l=1.07u b=0
xref6 ref5 ref6 vss rppd w=4u l=1.07u b=0
xsense6 sense5 sense6 vss rppd w=4u l=1.07u b=0
xref7 ref6 ref7 vss rppd w=4u l=1.07u b=0
xsense7 sense6 sense7 vss rppd w=4u l=1.07u b=0
xref8 ref7 ref8 vss rppd w=4u l=1.07u b=0
xsense8 sense7 sense8 vss rppd w=4u l=1.07u b=0
xref9 ref8 ref9 vss rppd w=4u l=1.07u b=0
xsense9 sense8 sense9 vss rppd w=4u l=1.07u b=0
xref10 ref9 ref_bottom vss rppd w=4u l=1.07u b=0
xsense10 sense9 sense_bottom vss rppd w=4u l=1.07u b=0

* estimated wire loads
xw1 ref5 vss cparasitic c=3f
xw2 sense5 vss cparasitic c=3f
.ends sense_ladder

.subckt bias_dac vcc vddl vss cut code4 code3 code2 code1 code0 iref vb1 vsense vref

* unit reference
* 120 fingers are eight main units, so 150 uA through 9.7 kohm at 2.5 V and tt
* eight units rather than four, so that vbp recovers from the switches' kick well inside a 200 ns search step
xpref diode vbp vcc vcc sg13_hv_pmos w=120u l=2u ng=120 as=23.1p ad=22.8p ps=168.2u pd=165.6u
xrref1 diode ref1 vss rppd w=1u l=9.13u b=0
xrref2 ref1 ref2 vss rppd w=1u l=9.13u b=0
xrref3 ref2 ref3 vss rppd w=1u l=9.13u b=0
xrref4 ref3 vss vss rppd w=1u l=9.13u b=0

* bypass cut
* The cut opens the reference's diode connection and holds vbp at vcc, which turns the reference and
* every unit off. The switch carries gate current alone, so it leaves the trimmed current as it was.
xcutn cutb cut vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcutp cutb cut vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiodep diode cut vbp vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ with the nmos about 0.5 kohm at ss, 85 C, against 1 kohm of 1/gm
xdioden diode cutb vbp vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xvbpoff vbp cutb vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 0.5 kohm, 5 ns into the 10 pF of gates
xvb1off vb1 cut vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 0.24 kohm into the 10 pF of vb1

* code level shifters
xls4 code4 gate4 vcc vddl vss level_shifter
xls3 code3 gate3 vcc vddl vss level_shifter
xls2 code2 gate2 vcc vddl vss level_shifter
xls1 code1 gate1 vcc vddl vss level_shifter
xls0 code0 gate0 vcc vddl vss level_shifter

* main output
* a unit is 15 fingers of 1u/2u at 1.25 uA, about 0.3 V of overdrive, with a 5u/0.5u switch finger
* the fixed 27 units keep their switches on so that every unit sees the same drop
xmf mainf vbp vcc vcc sg13_hv_pmos w=405u l=2u ng=405 as=77.1p ad=77.1p ps=560.2u pd=560.2u
xsmf vb1 vss mainf vcc sg13_hv_pmos w=135u l=0.5u ng=27 as=26.4p ad=26.4p ps=150.6u pd=150.6u
xm0 main0 vbp vcc vcc sg13_hv_pmos w=15u l=2u ng=15 as=3p ad=3p ps=22u pd=22u
xsm0 vb1 gate0 main0 vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1 main1 vbp vcc vcc sg13_hv_pmos w=30u l=2u ng=30 as=6p ad=5.7p ps=44u pd=41.4u
xsm1 vb1 gate1 main1 vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm2 main2 vbp vcc vcc sg13_hv_pmos w=60u l=2u ng=60 as=11.7p ad=11.4p ps=85.4u pd=82.8u
xsm2 vb1 gate2 main2 vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm3 main3 vbp vcc vcc sg13_hv_pmos w=120u l=2u ng=120 as=23.1p ad=22.8p ps=168.2u pd=165.6u
xsm3 vb1 gate3 main3 vcc sg13_hv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xm4 main4 vbp vcc vcc sg13_hv_pmos w=240u l=2u ng=240 as=45.9p ad=45.6p ps=333.8u pd=331.2u
xsm4 vb1 gate4 main4 vcc sg13_hv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* replica output
* a unit is 2 fingers, so replica = main / 7.5 under the same gates
xrf replf vbp vcc vcc sg13_hv_pmos w=54u l=2u ng=54 as=10.56p ad=10.26p ps=77.12u pd=74.52u
xsrf vsense vss replf vcc sg13_hv_pmos w=27u l=0.5u ng=27 as=5.28p ad=5.28p ps=38.56u pd=38.56u
xr0 repl0 vbp vcc vcc sg13_hv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsr0 vsense gate0 repl0 vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1 repl1 vbp vcc vcc sg13_hv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xsr1 vsense gate1 repl1 vcc sg13_hv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xr2 repl2 vbp vcc vcc sg13_hv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xsr2 vsense gate2 repl2 vcc sg13_hv_pmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xr3 repl3 vbp vcc vcc sg13_hv_pmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xsr3 vsense gate3 repl3 vcc sg13_hv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xr4 repl4 vbp vcc vcc sg13_hv_pmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xsr4 vsense gate4 repl4 vcc sg13_hv_pmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* bias npn
* two Nx=1 devices, each an eighth of the cell's Nx=8 input device
* the kit draws Is apart for each device whatever its Nx, and two draws spread the cells sqrt(2) less than one Nx=2
* eight of the cell's own 9 ohm degeneration segments under each, so the mirror tracks over corners
xqbias1 vb1 vb1 ebias vss npn13G2 Nx=1
xrdeg11 ebias deg11 vss rppd w=22u l=0.5u b=0
xrdeg12 deg11 deg12 vss rppd w=22u l=0.5u b=0
xrdeg13 deg12 deg13 vss rppd w=22u l=0.5u b=0
xrdeg14 deg13 deg14 vss rppd w=22u l=0.5u b=0
xrdeg15 deg14 deg15 vss rppd w=22u l=0.5u b=0
xrdeg16 deg15 deg16 vss rppd w=22u l=0.5u b=0
xrdeg17 deg16 deg17 vss rppd w=22u l=0.5u b=0
xrdeg18 deg17 vss vss rppd w=22u l=0.5u b=0
xqbias2 vb1 vb1 ebias2 vss npn13G2 Nx=1
xrdeg21 ebias2 deg21 vss rppd w=22u l=0.5u b=0
xrdeg22 deg21 deg22 vss rppd w=22u l=0.5u b=0
xrdeg23 deg22 deg23 vss rppd w=22u l=0.5u b=0
xrdeg24 deg23 deg24 vss rppd w=22u l=0.5u b=0
xrdeg25 deg24 deg25 vss rppd w=22u l=0.5u b=0
xrdeg26 deg25 deg26 vss rppd w=22u l=0.5u b=0
xrdeg27 deg26 deg27 vss rppd w=22u l=0.5u b=0
xrdeg28 deg27 vss vss rppd w=22u l=0.5u b=0

* rref and rsense
* rref is the extra segment plus 80 in the ladder, rsense the other 80
* one unit segment from the pin to vref, outside rref; at 87.5 ohm it leaves the pin's capacitance on vref
xstop iref vref vss rppd w=4u l=1.07u b=0
xladder1 vref ladref1 vsense ladsense1 vss sense_ladder
xladder2 ladref1 ladref2 ladsense1 ladsense2 vss sense_ladder
xladder3 ladref2 ladref3 ladsense2 ladsense3 vss sense_ladder
xladder4 ladref3 ladref4 ladsense3 ladsense4 vss sense_ladder
xladder5 ladref4 ladref5 ladsense4 ladsense5 vss sense_ladder
xladder6 ladref5 ladref6 ladsense5 ladsense6 vss sense_ladder
xladder7 ladref6 ladref7 ladsense6 ladsense7 vss sense_ladder
xladder8 ladref7 ladref8 ladsense7 vss vss sense_ladder
xrextra ladref8 vss vss rppd w=4u l=1.07u b=0

* estimated wire loads
xw1 vbp vss cparasitic c=20f
xw2 vb1 vss cparasitic c=20f
xw3 vsense vss cparasitic c=10f
xw4 vref vss cparasitic c=10f
xw5 iref vss cparasitic c=5f
xw6 ebias vss cparasitic c=2f
xw25 ebias2 vss cparasitic c=2f
xw7 mainf vss cparasitic c=10f
xw8 main0 vss cparasitic c=2f
xw9 main1 vss cparasitic c=3f
xw10 main2 vss cparasitic c=4f
xw11 main3 vss cparasitic c=6f
xw12 main4 vss cparasitic c=10f
xw13 replf vss cparasitic c=3f
xw14 repl0 vss cparasitic c=1f
xw15 repl1 vss cparasitic c=1f
xw16 repl2 vss cparasitic c=1f
xw17 repl3 vss cparasitic c=2f
xw18 repl4 vss cparasitic c=2f
xw19 gate0 vss cparasitic c=5f
xw20 gate1 vss cparasitic c=5f
xw21 gate2 vss cparasitic c=6f
xw22 gate3 vss cparasitic c=8f
xw23 gate4 vss cparasitic c=10f
xw24 ref2 vss cparasitic c=3f
xw26 cut vss cparasitic c=5f
xw27 cutb vss cparasitic c=10f
xw28 diode vss cparasitic c=5f
.ends bias_dac
