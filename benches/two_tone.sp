leyra-span transistor two-tone test at 6.0 and 6.1 GHz after the trim search
.include harness.sp
.param tone_dbm=-30
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* two tones of equal available power from one 50 ohm source
vtone1 source tone2 dc 0 sin(0 {trim_hold < 0 ? 0 : emf(tone_dbm)} 6.0g)
vtone2 tone2 0 dc 0 sin(0 {trim_hold < 0 ? 0 : emf(tone_dbm)} 6.1g)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
* 5 ns to settle, then 10 ns, a whole number of periods of both tones and both products
save v(rfout)
tran 2p 15n 0 2p
wrdata two_tone_m30.dat v(rfout)

alterparam tone_dbm = -20
reset
delete all
save v(rfout)
tran 2p 15n 0 2p
wrdata two_tone_m20.dat v(rfout)
.endc
.end
