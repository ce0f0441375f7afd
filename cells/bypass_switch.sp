.subckt bypass_switch pb5 rfout through vddl vss

* shunt control
* the inverse of through drives only the shunt gate's feed resistor, so the smallest inverter will do
xinvn open through vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp open through vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate feeds
* 13 kohm against about 0.2 pF of series gate keeps the gates within 2% of the channel at 3.1 GHz
* and switches them in about 3 ns
xrg1 through gate1 vss rhigh w=0.5u l=4u b=0
xrg2 through gate2 vss rhigh w=0.5u l=4u b=0
xrgs open gateshunt vss rhigh w=0.5u l=4u b=0

* series devices
* 70u of 5u fingers: 8.5 ohm each at tt, 7.2 at ff_cold and 11.7 at ss_hot, and 32 fF on pb5 when open.
* Wider devices cost bypass S21 at 10.6 GHz through their junction capacitance faster than their
* lower on resistance buys it back. Their share of R rises hot with the rsil terminations, where
* the match can take a larger R.
xs1 pb5 gate1 mid vss sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u
xs2 arm gate2 mid vss sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u

* arm bias
* the open arm rests at mid's 0 V, so no mode change draws charge from vb1 through the termination
xrarm arm mid vss rhigh w=0.5u l=4u b=0

* shunt
* 20u holds the open t above 50 dB of isolation and adds little at mid in bypass
xsh mid gateshunt vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* series resistor
* 8 ohm brings R of the t to 25 ohm at tt, 22 ohm at ff_cold and 32 ohm at ss_hot
xrs arm block vss rppd w=25u l=0.5u b=0

* dc block
* 3 pF, 5 ohm at 10.6 GHz; its bottom plate faces the switch and is in the block node's wire load
xdc rfout block cap_cmim w=45u l=45u

* estimated wire loads
xw1 pb5 vss cparasitic c=5f
xw2 mid vss cparasitic c=3f
xw3 arm vss cparasitic c=2f
xw4 block vss cparasitic c=22f
xw5 rfout vss cparasitic c=3f
xw6 gate1 vss cparasitic c=1f
xw7 gate2 vss cparasitic c=1f
xw8 gateshunt vss cparasitic c=1f
xw9 through vss cparasitic c=2f
xw10 open vss cparasitic c=1f
.ends bypass_switch
