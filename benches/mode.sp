leyra-span mode change into bypass and back with a 6.5 GHz tone, after the trim search
.include harness.sp
.func emf(dbm) {2*sqrt(0.1*pow(10, dbm/10))}

* 50 ohm source at -18 dBm available, stepped to +5 dBm while in bypass
venvelope envelope 0 dc 0 pwl(0 {emf(-18)} 100n {emf(-18)} 101n {emf(5)} 120n {emf(5)} 121n {emf(-18)})
bsignal source 0 v = {trim_hold < 0 ? 0 : 1} * v(envelope) * sin(2*pi*6.5e9*time)
rsource source rfin 50
rload rfout 0 50

.include trim_first.sp

.control
* bypass from 25 to 135 ns
alterparam bypass_rise = 25n
alterparam bypass_fall = 135n
reset

* The tolerance is relaxed after the search, which keeps its own. It moved the peak Vce by 1 mV and
* the output tone by 0.15 dB, and takes a third of the time.
option reltol=1e-3

set cell1_probe = "@q.xtop.xcore.xg1_xq1.qnpn13g2"
set cell2_probe = "@q.xtop.xcore.xg2_xq1.qnpn13g2"
set cell3_probe = "@q.xtop.xcore.xg3_xq1.qnpn13g2"
set cell4_probe = "@q.xtop.xcore.xg4_xq1.qnpn13g2"
save v(envelope) v(rfout) v(bypass)
save v(xtop.xcore.xg1_mid) v(xtop.xcore.xg1_e) v(xtop.c1) v(xtop.xcore.xg2_mid) v(xtop.xcore.xg2_e) v(xtop.c2)
save v(xtop.xcore.xg3_mid) v(xtop.xcore.xg3_e) v(xtop.c3) v(xtop.xcore.xg4_mid) v(xtop.xcore.xg4_e) v(xtop.c4)
save v(xtop.vb1) v(xtop.xdac.ebias) v(xtop.xdac.ebias2)
save {$cell1_probe}[ic] {$cell2_probe}[ic] {$cell3_probe}[ic] {$cell4_probe}[ic]

tran 4p 245n 0 8p
wrdata mode.dat v(envelope) v(rfout) v(bypass)

* peak collector-emitter voltage of every hbt, throughout
let vce_input1_wave = v(xtop.xcore.xg1_mid)-v(xtop.xcore.xg1_e)
meas tran vce_input1 max vce_input1_wave from=1n to=245n
let vce_cascode1_wave = v(xtop.c1)-v(xtop.xcore.xg1_mid)
meas tran vce_cascode1 max vce_cascode1_wave from=1n to=245n
let vce_input2_wave = v(xtop.xcore.xg2_mid)-v(xtop.xcore.xg2_e)
meas tran vce_input2 max vce_input2_wave from=1n to=245n
let vce_cascode2_wave = v(xtop.c2)-v(xtop.xcore.xg2_mid)
meas tran vce_cascode2 max vce_cascode2_wave from=1n to=245n
let vce_input3_wave = v(xtop.xcore.xg3_mid)-v(xtop.xcore.xg3_e)
meas tran vce_input3 max vce_input3_wave from=1n to=245n
let vce_cascode3_wave = v(xtop.c3)-v(xtop.xcore.xg3_mid)
meas tran vce_cascode3 max vce_cascode3_wave from=1n to=245n
let vce_input4_wave = v(xtop.xcore.xg4_mid)-v(xtop.xcore.xg4_e)
meas tran vce_input4 max vce_input4_wave from=1n to=245n
let vce_cascode4_wave = v(xtop.c4)-v(xtop.xcore.xg4_mid)
meas tran vce_cascode4 max vce_cascode4_wave from=1n to=245n
let vce_bias_wave = v(xtop.vb1)-v(xtop.xdac.ebias)
meas tran vce_bias max vce_bias_wave from=1n to=245n
let vce_bias2_wave = v(xtop.vb1)-v(xtop.xdac.ebias2)
meas tran vce_bias2 max vce_bias2_wave from=1n to=245n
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

* each cell's current over 65 periods before the bypass, and 100 ns after it, when the mode change
* must be complete
let cell1 = 1000*{$cell1_probe}[ic]
let cell2 = 1000*{$cell2_probe}[ic]
let cell3 = 1000*{$cell3_probe}[ic]
let cell4 = 1000*{$cell4_probe}[ic]
meas tran cell1_before_ma avg cell1 from=10n to=20n
meas tran cell2_before_ma avg cell2 from=10n to=20n
meas tran cell3_before_ma avg cell3 from=10n to=20n
meas tran cell4_before_ma avg cell4 from=10n to=20n
meas tran cell1_after_ma avg cell1 from=235n to=245n
meas tran cell2_after_ma avg cell2 from=235n to=245n
meas tran cell3_after_ma avg cell3 from=235n to=245n
meas tran cell4_after_ma avg cell4 from=235n to=245n
let returns = vector(4)
let returns[0] = abs(cell1_after_ma/cell1_before_ma - 1)
let returns[1] = abs(cell2_after_ma/cell2_before_ma - 1)
let returns[2] = abs(cell3_after_ma/cell3_before_ma - 1)
let returns[3] = abs(cell4_after_ma/cell4_before_ma - 1)
let bias_return_pct = 100*vecmax(returns)
print bias_return_pct
.endc
.end
