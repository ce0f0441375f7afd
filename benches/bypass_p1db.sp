leyra-span input 1-dB compression at 6.5 GHz in bypass after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose available power steps from -20 to +18 dBm: three steps where the path is
* linear, then 1 to 3 dB apart through its compression near +12 dBm
* from 0 dBm the rectified junction current moves the lines' dc level, so those steps last 3.5 ns
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-20)} 2.98n {emf(-20)}
+ 3n {emf(-16)} 5.98n {emf(-16)}
+ 6n {emf(-12)} 8.98n {emf(-12)}
+ 9n {emf(0)} 12.48n {emf(0)}
+ 12.5n {emf(4)} 15.98n {emf(4)}
+ 16n {emf(7)} 19.48n {emf(7)}
+ 19.5n {emf(9)} 22.98n {emf(9)}
+ 23n {emf(10)} 26.48n {emf(10)}
+ 26.5n {emf(11)} 29.98n {emf(11)}
+ 30n {emf(12)} 33.48n {emf(12)}
+ 33.5n {emf(13)} 36.98n {emf(13)}
+ 37n {emf(14)} 40.48n {emf(14)}
+ 40.5n {emf(15)} 43.98n {emf(15)}
+ 44n {emf(16)} 47.48n {emf(16)}
+ 47.5n {emf(18)} 50.98n {emf(18)} )
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*6.5e9*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
* BYPASS high from t = 0, operating point included, with the trimmed code held
alterparam bypass_on = 1
reset
delete all

* The tolerance is relaxed after the search, which keeps its own, because the junctions that
* compress the path conduct in short pulses that hold the time step down. It moved P1dB by
* 0.08 dB at tt and halves the run.
option reltol=1e-3

save v(envelope) v(rfout)
tran 2p 51n 0 4p
wrdata p1db.dat v(envelope) v(rfout)
.endc
.end
