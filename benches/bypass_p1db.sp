leyra-span input 1-dB compression at 6.5 GHz in bypass after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose available power steps from -20 to +16 dBm: three steps where the path is
* linear, then 1 dB apart through its compression near +12 dBm
* from 0 dBm the rectified junction current moves the lines' dc level, so those steps last 3.5 ns;
* a step to +18 dBm stopped the run at ss_hot with a time step too small in a cascode
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-20)} 2.98n {emf(-20)}
+ 3n {emf(-16)} 5.98n {emf(-16)}
+ 6n {emf(-12)} 8.98n {emf(-12)}
+ 9n {emf(0)} 12.48n {emf(0)}
+ 12.5n {emf(9)} 15.98n {emf(9)}
+ 16n {emf(10)} 19.48n {emf(10)}
+ 19.5n {emf(11)} 22.98n {emf(11)}
+ 23n {emf(12)} 26.48n {emf(12)}
+ 26.5n {emf(13)} 29.98n {emf(13)}
+ 30n {emf(14)} 33.48n {emf(14)}
+ 33.5n {emf(15)} 36.98n {emf(15)}
+ 37n {emf(16)} 40.5n {emf(16)} )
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

save v(envelope) v(rfout) v(xtop.vb1) v(xtop.xdac.ebias) v(xtop.xdac.ebias2)
save v(xtop.b1) v(xtop.b2) v(xtop.b3) v(xtop.b4) v(xtop.c1) v(xtop.c2) v(xtop.c3) v(xtop.c4)
save v(xtop.xcore.xg1_mid) v(xtop.xcore.xg2_mid) v(xtop.xcore.xg3_mid) v(xtop.xcore.xg4_mid)
save v(xtop.xcore.xg1_e) v(xtop.xcore.xg2_e) v(xtop.xcore.xg3_e) v(xtop.xcore.xg4_e)
tran 2p 40.5n 0 4p
wrdata p1db.dat v(envelope) v(rfout)

* stress on the off hbts over the whole sweep, to +16 dBm: the largest vce and the most negative
* base-emitter voltage of the input devices, whose bases carry the signal
let vce_all = vector(10)
let vbe_all = vector(4)
let vce_all[0] = vecmax(v(xtop.vb1)-v(xtop.xdac.ebias))
let vce_all[1] = vecmax(v(xtop.vb1)-v(xtop.xdac.ebias2))
let vce_all[2] = vecmax(v(xtop.xcore.xg1_mid)-v(xtop.xcore.xg1_e))
let vce_all[3] = vecmax(v(xtop.xcore.xg2_mid)-v(xtop.xcore.xg2_e))
let vce_all[4] = vecmax(v(xtop.xcore.xg3_mid)-v(xtop.xcore.xg3_e))
let vce_all[5] = vecmax(v(xtop.xcore.xg4_mid)-v(xtop.xcore.xg4_e))
let vce_all[6] = vecmax(v(xtop.c1)-v(xtop.xcore.xg1_mid))
let vce_all[7] = vecmax(v(xtop.c2)-v(xtop.xcore.xg2_mid))
let vce_all[8] = vecmax(v(xtop.c3)-v(xtop.xcore.xg3_mid))
let vce_all[9] = vecmax(v(xtop.c4)-v(xtop.xcore.xg4_mid))
let vbe_all[0] = vecmin(v(xtop.b1)-v(xtop.xcore.xg1_e))
let vbe_all[1] = vecmin(v(xtop.b2)-v(xtop.xcore.xg2_e))
let vbe_all[2] = vecmin(v(xtop.b3)-v(xtop.xcore.xg3_e))
let vbe_all[3] = vecmin(v(xtop.b4)-v(xtop.xcore.xg4_e))
let bypass_vce_max_v = vecmax(vce_all)
let bypass_vbe_min_v = vecmin(vbe_all)
print bypass_vce_max_v bypass_vbe_min_v
.endc
.end
