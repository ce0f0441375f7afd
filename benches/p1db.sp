leyra-span input 1-dB compression at 6.5 GHz after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose EMF steps 1 dB every 3 ns from -30 to -4 dBm available
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-30)} 2.98n {emf(-30)}
+ 3n {emf(-29)} 5.98n {emf(-29)}
+ 6n {emf(-28)} 8.98n {emf(-28)}
+ 9n {emf(-27)} 11.98n {emf(-27)}
+ 12n {emf(-26)} 14.98n {emf(-26)}
+ 15n {emf(-25)} 17.98n {emf(-25)}
+ 18n {emf(-24)} 20.98n {emf(-24)}
+ 21n {emf(-23)} 23.98n {emf(-23)}
+ 24n {emf(-22)} 26.98n {emf(-22)}
+ 27n {emf(-21)} 29.98n {emf(-21)}
+ 30n {emf(-20)} 32.98n {emf(-20)}
+ 33n {emf(-19)} 35.98n {emf(-19)}
+ 36n {emf(-18)} 38.98n {emf(-18)}
+ 39n {emf(-17)} 41.98n {emf(-17)}
+ 42n {emf(-16)} 44.98n {emf(-16)}
+ 45n {emf(-15)} 47.98n {emf(-15)}
+ 48n {emf(-14)} 50.98n {emf(-14)}
+ 51n {emf(-13)} 53.98n {emf(-13)}
+ 54n {emf(-12)} 56.98n {emf(-12)}
+ 57n {emf(-11)} 59.98n {emf(-11)}
+ 60n {emf(-10)} 62.98n {emf(-10)}
+ 63n {emf(-9)} 65.98n {emf(-9)}
+ 66n {emf(-8)} 68.98n {emf(-8)}
+ 69n {emf(-7)} 71.98n {emf(-7)}
+ 72n {emf(-6)} 74.98n {emf(-6)}
+ 75n {emf(-5)} 77.98n {emf(-5)}
+ 78n {emf(-4)} 80.98n {emf(-4)} )
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*6.5e9*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
save v(envelope) v(rfout)
tran 2p 81n 0 4p
wrdata p1db.dat v(envelope) v(rfout)
.endc
.end
