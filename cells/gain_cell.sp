.subckt gain_cell b c vcas vss

* input device and degeneration
xq1 mid b e vss npn13G2 Nx=8  $ rb and re half those of Nx=4, for noise and gm; 220 GHz ft at 3 mA; the bias device is a quarter of it
xre e vss vss rppd w=22u l=0.5u b=0  $ 9.1 ohm, 3.2 ohm of it in the heads; rppd drifts 170 ppm/K where rsil drifts 3100

* cascode
xq2 c base mid vss npn13G2 Nx=4  $ 280 GHz ft at 3 mA, and 14 fF at the collector where Nx=8 has 23 fF
xrstop vcas base vss rppd w=1u l=0.5u b=0  $ 200 ohm keeps the four cascode bases apart on the shared vcas wire
xcbp base vss cap_cmim w=25.8u l=25.8u  $ 1 pF, 5 ohm at 30 GHz

* collector line capacitor
xcd c vss cap_cmim w=11.2u l=11.2u  $ 190 fF; with the cascode's collector and 11.9 fF of drawn wiring the node holds 212 fF, as on the base line (extracted, tt)

.ends gain_cell
