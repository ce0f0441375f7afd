.subckt da_core rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 vss

* gain cells
xg1 b1 c1 vcas vss gain_cell
xg2 b2 c2 vcas vss gain_cell
xg3 b3 c3 vcas vss gain_cell
xg4 b4 c4 vcas vss gain_cell

* base line capacitors
xcb1 b1 vss cap_cmim w=10.15u l=10.15u  $ 156 fF, the 212 fF section less the cell's 53 fF input and 3 fF of wiring
xcb2 b2 vss cap_cmim w=10.15u l=10.15u
xcb3 b3 vss cap_cmim w=10.15u l=10.15u
xcb4 b4 vss cap_cmim w=10.15u l=10.15u

* m-derived arms
xcab0 pb0 ab0 cap_cmim w=6.48u l=6.48u  $ 64 fF, m C/2 with m = 0.6
xcab5 pb5 ab5 cap_cmim w=6.48u l=6.48u
xcac0 pc0 ac0 cap_cmim w=6.48u l=6.48u
xcac5 pc5 ac5 cap_cmim w=6.48u l=6.48u

* terminations
xrtb pb5 vb1 vss rsil w=2u l=13.1u b=0  $ 49.9 ohm at 27 C, 67 ohm at ss_hot and 37 ohm at ff_cold
xcvb1 vb1 vss cap_cmim w=81.6u l=81.6u  $ 10 pF, 5 ohm at 3.1 GHz
xrtc pc0 tc vss rsil w=2u l=13.1u b=0
xctc tc vss cap_cmim w=81.6u l=81.6u

* dc blocks
xdcin pb0 rfin cap_cmim w=57.7u l=57.7u  $ 5 pF, 10 ohm at 3.1 GHz
xdcout pc5 rfout cap_cmim w=57.7u l=57.7u

* estimated wire loads
xw1 b1 vss cparasitic c=3f
xw2 b2 vss cparasitic c=3f
xw3 b3 vss cparasitic c=3f
xw4 b4 vss cparasitic c=3f
xw5 c1 vss cparasitic c=3f
xw6 c2 vss cparasitic c=3f
xw7 c3 vss cparasitic c=3f
xw8 c4 vss cparasitic c=3f
xw9 pb0 vss cparasitic c=3f
xw10 pb5 vss cparasitic c=3f
xw11 pc0 vss cparasitic c=3f
xw12 pc5 vss cparasitic c=3f
xw13 ab0 vss cparasitic c=2f
xw14 ab5 vss cparasitic c=2f
xw15 ac0 vss cparasitic c=2f
xw16 ac5 vss cparasitic c=2f
xw17 rfin vss cparasitic c=5f
xw18 rfout vss cparasitic c=5f
xw19 vb1 vss cparasitic c=5f
xw20 tc vss cparasitic c=3f
xw21 vcas vss cparasitic c=10f
.ends da_core
