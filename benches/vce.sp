leyra-span peak collector-emitter voltage at -18 dBm after the trim search
.include harness.sp

* -18 dBm available at 6.5 GHz from 50 ohm
vsignal source 0 dc 0 sin(0 {trim_hold < 0 ? 0 : 0.0796214} 6.5g)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
tran 2p 6n 0 4p
let vce_input1_wave = v(xtop.xcore.xg1_mid)-v(xtop.xcore.xg1_e)
meas tran vce_input1 max vce_input1_wave from=1n to=6n
let vce_cascode1_wave = v(xtop.c1)-v(xtop.xcore.xg1_mid)
meas tran vce_cascode1 max vce_cascode1_wave from=1n to=6n
let vce_input2_wave = v(xtop.xcore.xg2_mid)-v(xtop.xcore.xg2_e)
meas tran vce_input2 max vce_input2_wave from=1n to=6n
let vce_cascode2_wave = v(xtop.c2)-v(xtop.xcore.xg2_mid)
meas tran vce_cascode2 max vce_cascode2_wave from=1n to=6n
let vce_input3_wave = v(xtop.xcore.xg3_mid)-v(xtop.xcore.xg3_e)
meas tran vce_input3 max vce_input3_wave from=1n to=6n
let vce_cascode3_wave = v(xtop.c3)-v(xtop.xcore.xg3_mid)
meas tran vce_cascode3 max vce_cascode3_wave from=1n to=6n
let vce_input4_wave = v(xtop.xcore.xg4_mid)-v(xtop.xcore.xg4_e)
meas tran vce_input4 max vce_input4_wave from=1n to=6n
let vce_cascode4_wave = v(xtop.c4)-v(xtop.xcore.xg4_mid)
meas tran vce_cascode4 max vce_cascode4_wave from=1n to=6n
let vce_bias_wave = v(xtop.vb1)-v(xtop.xdac.ebias)
meas tran vce_bias max vce_bias_wave from=1n to=6n
let vce_bias2_wave = v(xtop.vb1)-v(xtop.xdac.ebias2)
meas tran vce_bias2 max vce_bias2_wave from=1n to=6n
let vce_all = vector(10)
let vce_all[0] = vce_bias
let vce_all[1] = vce_input1
let vce_all[2] = vce_cascode1
let vce_all[3] = vce_input2
let vce_all[4] = vce_cascode2
let vce_all[5] = vce_input3
let vce_all[6] = vce_cascode3
let vce_all[7] = vce_input4
let vce_all[8] = vce_cascode4
let vce_all[9] = vce_bias2
let vce_max_v = vecmax(vce_all)
print vce_max_v
.endc
.end
