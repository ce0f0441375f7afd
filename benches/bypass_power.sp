leyra-span supply power in bypass after the trim search
.include harness.sp

* 50 ohm ports, no signal
rsource rfin 0 50
rload rfout 0 50

.include trim_first.sp

.control
* BYPASS high from the operating point on, with the code held
alterparam bypass_on = 1
reset
save v(vcc) i(vcc) v(vddl) i(vddl) v(xtop.vcell) v(xtop.cut) v(xtop.through)
tran 1n 250n
let vcc_power = -1e6*v(vcc)*i(vcc)
let vddl_power = -1e6*v(vddl)*i(vddl)
meas tran vcc_uw avg vcc_power from=50n to=250n
meas tran vddl_uw avg vddl_power from=50n to=250n
meas tran vcell_v avg v(xtop.vcell) from=50n to=250n
meas tran cut_v avg v(xtop.cut) from=50n to=250n
meas tran through_v avg v(xtop.through) from=50n to=250n
let p_total_uw = vcc_uw + vddl_uw
print p_total_uw
.endc
.end
