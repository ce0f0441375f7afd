leyra-span supply power after the trim search
.include harness.sp

* 50 ohm ports, no signal
rsource rfin 0 50
rload rfout 0 50

.include trim_first.sp

.control
* both rails over 200 ns with the code held and the comparator clock stopped
save v(vcc) i(vcc) v(vddl) i(vddl)
tran 1n 250n
let vcc_power = -1000*v(vcc)*i(vcc)
let vddl_power = -1000*v(vddl)*i(vddl)
meas tran vcc_mw avg vcc_power from=50n to=250n
meas tran vddl_mw avg vddl_power from=50n to=250n
let p_total_mw = vcc_mw + vddl_mw
print p_total_mw
.endc
.end
