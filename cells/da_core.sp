.subckt da_core rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 vss

* gain cells
xg1 b1 c1 vcas vss gain_cell
xg2 b2 c2 vcas vss gain_cell
xg3 b3 c3 vcas vss gain_cell
xg4 b4 c4 vcas vss gain_cell

* base line capacitors
xcb1 b1 vss cap_cmim w=9.71u l=9.71u  $ 143 fF; with the cell's input and 20.5 fF of drawn wiring the node holds the 212 fF section (extracted, tt)
xcb2 b2 vss cap_cmim w=9.71u l=9.71u
xcb3 b3 vss cap_cmim w=9.71u l=9.71u
xcb4 b4 vss cap_cmim w=9.71u l=9.71u

* m-derived arms
xcab0 pb0 ab0 cap_cmim w=6.48u l=6.48u  $ 64 fF, m C/2 with m = 0.6
xcab5 pb5 ab5 cap_cmim w=6.48u l=6.48u
xcac0 pc0 ac0 cap_cmim w=6.48u l=6.48u
xcac5 pc5 ac5 cap_cmim w=6.48u l=6.48u

* terminations
xrtb pb5 vb1 vss rsil w=2u l=13.1u b=0  $ 49.9 ohm at 27 C, 67 ohm at ss_hot and 37 ohm at ff_cold
xcvb1a vb1 vss cap_cmim w=57.7u l=57.7u  $ 10 pF in two 5 pF halves, 5 ohm at 3.1 GHz; the kit allows 5625 um2 a device
xcvb1b vb1 vss cap_cmim w=57.7u l=57.7u
xrtc pc0 tc vss rsil w=2u l=13.1u b=0
xctca tc vss cap_cmim w=57.7u l=57.7u
xctcb tc vss cap_cmim w=57.7u l=57.7u

* dc blocks
xdcin pb0 rfin cap_cmim w=57.7u l=57.7u  $ 5 pF, 10 ohm at 3.1 GHz
xdcout pc5 rfout cap_cmim w=57.7u l=57.7u

.ends da_core
