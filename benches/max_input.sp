leyra-span maximum rf input: peak collector-emitter voltage of every HBT over a power staircase
.include harness.sp
.param rf_freq=6.5g
.csparam rf_freq={rf_freq}
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source whose EMF steps from -30 to 0 dBm available, 1 dB apart from -14 dBm
* a step of the rectified cell current rings on the choke with a period near 5 ns and moves vcas
* for longer, so the steps near the 1.5 V crossing last 7 ns; they read the peak vce within 1 mV of
* a tone held for 40 ns at -8 dBm (tt, 6.5 GHz, 2.625 V), where 4 ns steps read 7 mV high
venvelope envelope 0 dc 0 pwl(
+ 0n {emf(-30)} 3.98n {emf(-30)}
+ 4n {emf(-26)} 7.98n {emf(-26)}
+ 8n {emf(-22)} 11.98n {emf(-22)}
+ 12n {emf(-18)} 15.98n {emf(-18)}
+ 16n {emf(-16)} 19.98n {emf(-16)}
+ 20n {emf(-14)} 26.98n {emf(-14)}
+ 27n {emf(-13)} 33.98n {emf(-13)}
+ 34n {emf(-12)} 40.98n {emf(-12)}
+ 41n {emf(-11)} 47.98n {emf(-11)}
+ 48n {emf(-10)} 54.98n {emf(-10)}
+ 55n {emf(-9)} 61.98n {emf(-9)}
+ 62n {emf(-8)} 68.98n {emf(-8)}
+ 69n {emf(-7)} 75.98n {emf(-7)}
+ 76n {emf(-6)} 82.98n {emf(-6)}
+ 83n {emf(-5)} 89.98n {emf(-5)}
+ 90n {emf(-4)} 96.98n {emf(-4)}
+ 97n {emf(-3)} 103.98n {emf(-3)}
+ 104n {emf(-2)} 110.98n {emf(-2)}
+ 111n {emf(-1)} 117.98n {emf(-1)}
+ 118n {emf(0)} 125n {emf(0)} )
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*rf_freq*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
save v(envelope) i(vcc) i(vddl)
save v(xtop.xcore.xg1_mid) v(xtop.xcore.xg1_e) v(xtop.c1)
save v(xtop.xcore.xg2_mid) v(xtop.xcore.xg2_e) v(xtop.c2)
save v(xtop.xcore.xg3_mid) v(xtop.xcore.xg3_e) v(xtop.c3)
save v(xtop.xcore.xg4_mid) v(xtop.xcore.xg4_e) v(xtop.c4)
save v(xtop.vb1) v(xtop.xdac.ebias) v(xtop.xdac.ebias2)

* about 35 points a period at 10.6 GHz
tran 2p 125n 0 2.5p

* every HBT of the macro, named as in the datasheet
let input1 = v(xtop.xcore.xg1_mid)-v(xtop.xcore.xg1_e)
let cascode1 = v(xtop.c1)-v(xtop.xcore.xg1_mid)
let input2 = v(xtop.xcore.xg2_mid)-v(xtop.xcore.xg2_e)
let cascode2 = v(xtop.c2)-v(xtop.xcore.xg2_mid)
let input3 = v(xtop.xcore.xg3_mid)-v(xtop.xcore.xg3_e)
let cascode3 = v(xtop.c3)-v(xtop.xcore.xg3_mid)
let input4 = v(xtop.xcore.xg4_mid)-v(xtop.xcore.xg4_e)
let cascode4 = v(xtop.c4)-v(xtop.xcore.xg4_mid)
let bias1 = v(xtop.vb1)-v(xtop.xdac.ebias)
let bias2 = v(xtop.vb1)-v(xtop.xdac.ebias2)
let vcc_ma = -1000*i(vcc)
let vddl_na = -1e9*i(vddl)
let tone_hz = rf_freq + 0*v(envelope)
wrdata max_input.dat v(envelope) tone_hz vcc_ma vddl_na input1 cascode1 input2 cascode2 input3 cascode3 input4 cascode4 bias1 bias2
.endc
.end
