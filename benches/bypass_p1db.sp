leyra-span input 1-dB compression at 6.5 GHz in bypass after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose available power steps from -20 to +18 dBm, 3 dB apart where the path is
* linear, then 1 to 2 dB apart past its compression near +12 dBm
* from 0 dBm the rectified junction current moves the lines' dc level, so those steps last 3.5 ns
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-20)} 2.98n {emf(-20)}
+ 3n {emf(-17)} 5.98n {emf(-17)}
+ 6n {emf(-14)} 8.98n {emf(-14)}
+ 9n {emf(-11)} 11.98n {emf(-11)}
+ 12n {emf(-8)} 14.98n {emf(-8)}
+ 15n {emf(-5)} 17.98n {emf(-5)}
+ 18n {emf(-2)} 20.98n {emf(-2)}
+ 21n {emf(0)} 24.48n {emf(0)}
+ 24.5n {emf(2)} 27.98n {emf(2)}
+ 28n {emf(4)} 31.48n {emf(4)}
+ 31.5n {emf(5)} 34.98n {emf(5)}
+ 35n {emf(6)} 38.48n {emf(6)}
+ 38.5n {emf(7)} 41.98n {emf(7)}
+ 42n {emf(8)} 45.48n {emf(8)}
+ 45.5n {emf(9)} 48.98n {emf(9)}
+ 49n {emf(10)} 52.48n {emf(10)}
+ 52.5n {emf(11)} 55.98n {emf(11)}
+ 56n {emf(12)} 59.48n {emf(12)}
+ 59.5n {emf(13)} 62.98n {emf(13)}
+ 63n {emf(14)} 66.48n {emf(14)}
+ 66.5n {emf(16)} 69.98n {emf(16)}
+ 70n {emf(18)} 73.48n {emf(18)} )
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*6.5e9*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
* BYPASS high from t = 0, operating point included, with the trimmed code held
alterparam bypass_on = 1
reset
delete all

save v(envelope) v(rfout)
tran 2p 73.5n 0 4p
wrdata p1db.dat v(envelope) v(rfout)
.endc
.end
