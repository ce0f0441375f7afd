.subckt strongarm inp inn clk out vddl vss

* clock buffer
* the first stage keeps the CLK pin near 5 fF, the second drives the tail and precharge gates
xc1n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1p clkb clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2n clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xc2p clki clkb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* tail
* 0.5u x 2u limits the current, so the input pair integrates near weak inversion with a high gain
* before the latch takes over. That holds the latch devices' share of the offset to 0.7 mV and
* the common-mode dip of ln and lp to 0.55 V or more (ss, -20 C, 1.08 V).
xtail tail clki vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* kickback caps
* 1 pF on each input holds the kickback to about 12 mV of common mode. Without them the inputs
* swing by up to 0.1 V at the clock edges, and any difference in source capacitance between
* vref and vsense turns that into a wrong decision.
xckp inp vss cap_cmim w=26u l=26u
xckn inn vss cap_cmim w=26u l=26u

* input pair
* 8u x 0.5u (4 um2) gives 2.8 mV of Vt offset sigma for the pair at 3.9 mV um per device
* W/L = 16 keeps 45 uA at Vgs = 0.5 V, ss, -20 C for the 0.6 V common mode
xinp fp inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xinn fn inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* regenerative pair
* 4 um2 nmos, because at 0.6 um2 and with a strong tail they added 3.0 mV of offset sigma
xln ln lp fp vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlp lp ln fn vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* small pmos, because a strong pair regenerates early and its mismatch then reaches the input
* (8u x 0.13u gave 7.8 mV of offset sigma)
xun ln lp vddl vddl sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup lp ln vddl vddl sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* small, because 50 ns of reset time is far more than they need
xrln ln clki vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlp lp clki vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrfp fp clki vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrfn fn clki vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch node buffers
* equal inverters keep the sr latch state off ln and lp, which would otherwise favour the last decision
* the first stage is skewed to trip near 0.5 V, below the common-mode dip of ln and lp, because
* both set and reset would otherwise pulse low at every decision
xbn1n lnb ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1p lnb ln vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn2n setb lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2p setb lnb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1n lpb lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1p lpb lp vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp2n resetb lpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2p resetb lpb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nand sr latch
* ln falls when inp wins and sets out, so out holds the last decision through the precharge
xsa1n out setb sa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2n sa outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1p out setb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2p out outb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1n outb resetb sb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2n sb out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1p outb resetb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2p outb out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
xw1 inp vss cparasitic c=3f
xw2 inn vss cparasitic c=3f
xw3 clk vss cparasitic c=2f
xw4 clkb vss cparasitic c=2f
xw5 clki vss cparasitic c=6f
xw6 tail vss cparasitic c=2f
xw7 fp vss cparasitic c=2f
xw8 fn vss cparasitic c=2f
xw9 ln vss cparasitic c=3f
xw10 lp vss cparasitic c=3f
xw11 lnb vss cparasitic c=1f
xw12 lpb vss cparasitic c=1f
xw13 setb vss cparasitic c=1f
xw14 resetb vss cparasitic c=1f
xw15 sa vss cparasitic c=0.5f
xw16 sb vss cparasitic c=0.5f
xw17 out vss cparasitic c=3f
xw18 outb vss cparasitic c=2f
.ends strongarm
