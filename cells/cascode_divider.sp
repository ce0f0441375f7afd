.subckt cascode_divider vcc vcas vss

* upper leg
* 3 of 20 equal 313 ohm segments give k = 0.85 with heads and body alike in both legs
* 20 segments draw 0.40 mA at 2.5 V, and the Thevenin resistance is 3 x 17 / 20 segments, 0.80 kohm
xru1 vcc upper1 vss rppd w=2u l=2.14u b=0
xru2 upper1 upper2 vss rppd w=2u l=2.14u b=0
xru3 upper2 vcas vss rppd w=2u l=2.14u b=0

* lower leg
xrl1 vcas lower1 vss rppd w=2u l=2.14u b=0
xrl2 lower1 lower2 vss rppd w=2u l=2.14u b=0
xrl3 lower2 lower3 vss rppd w=2u l=2.14u b=0
xrl4 lower3 lower4 vss rppd w=2u l=2.14u b=0
xrl5 lower4 lower5 vss rppd w=2u l=2.14u b=0
xrl6 lower5 lower6 vss rppd w=2u l=2.14u b=0
xrl7 lower6 lower7 vss rppd w=2u l=2.14u b=0
xrl8 lower7 lower8 vss rppd w=2u l=2.14u b=0
xrl9 lower8 lower9 vss rppd w=2u l=2.14u b=0
xrl10 lower9 lower10 vss rppd w=2u l=2.14u b=0
xrl11 lower10 lower11 vss rppd w=2u l=2.14u b=0
xrl12 lower11 lower12 vss rppd w=2u l=2.14u b=0
xrl13 lower12 lower13 vss rppd w=2u l=2.14u b=0
xrl14 lower13 lower14 vss rppd w=2u l=2.14u b=0
xrl15 lower14 lower15 vss rppd w=2u l=2.14u b=0
xrl16 lower15 lower16 vss rppd w=2u l=2.14u b=0
xrl17 lower16 foot vss rppd w=2u l=2.14u b=0

* footer
* about 47 ohm on with its gate at vcc, under 1% of the lower leg, so k sits only 0.15% high
xfoot foot vcc vss vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* vcas bypass
* Returned to the divider's top rather than to vss, so that vcas follows a ramp of vcc closely. With 4 pF of
* cell bypasses on vcas, 10 pF cut the lag behind k vcc from 0.27 to 0.07 V at an 80 mV/ns ramp (tt);
* 23 pF would balance the legs, and vcas must never lead.
xbypass1 vcas vcc cap_cmim w=57.7u l=57.7u
xbypass2 vcas vcc cap_cmim w=57.7u l=57.7u

* estimated wire loads
xw1 vcas vss cparasitic c=10f
xw2 foot vss cparasitic c=3f
xw3 upper2 vss cparasitic c=1f
xw4 lower8 vss cparasitic c=2f
.ends cascode_divider
