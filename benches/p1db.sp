leyra-span input 1-dB compression at 6.5 GHz after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose EMF steps from -30 to +4 dBm available, 3 dB apart where the gain is flat,
* 1 dB apart from -13 to 0 dBm, and 2 dB apart above to show the compression past the 1 dB point
* from -9 dBm the rectified cell current moves vcas and the HBTs' temperature for several ns, so
* those steps last 3.5 ns and are read over their last periods, which come within 0.02 dB of a
* tone held for 30 ns at the 1 dB point (ff, wcs passives, 85 C, 2.625 V)
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-30)} 2.98n {emf(-30)}
+ 3n {emf(-27)} 5.98n {emf(-27)}
+ 6n {emf(-24)} 8.98n {emf(-24)}
+ 9n {emf(-21)} 11.98n {emf(-21)}
+ 12n {emf(-18)} 14.98n {emf(-18)}
+ 15n {emf(-15)} 17.98n {emf(-15)}
+ 18n {emf(-13)} 20.98n {emf(-13)}
+ 21n {emf(-12)} 23.98n {emf(-12)}
+ 24n {emf(-11)} 26.98n {emf(-11)}
+ 27n {emf(-10)} 29.98n {emf(-10)}
+ 30n {emf(-9)} 33.48n {emf(-9)}
+ 33.5n {emf(-8)} 36.98n {emf(-8)}
+ 37n {emf(-7)} 40.48n {emf(-7)}
+ 40.5n {emf(-6)} 43.98n {emf(-6)}
+ 44n {emf(-5)} 47.48n {emf(-5)}
+ 47.5n {emf(-4)} 50.98n {emf(-4)}
+ 51n {emf(-3)} 54.48n {emf(-3)}
+ 54.5n {emf(-2)} 57.98n {emf(-2)}
+ 58n {emf(-1)} 61.48n {emf(-1)}
+ 61.5n {emf(0)} 64.98n {emf(0)}
+ 65n {emf(2)} 68.48n {emf(2)}
+ 68.5n {emf(4)} 71.98n {emf(4)} )
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*6.5e9*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
save v(envelope) v(rfout)
tran 2p 72n 0 4p
wrdata p1db.dat v(envelope) v(rfout)
.endc
.end
