leyra-span supply power after the trim search
.include harness.sp

* 50 ohm ports, no signal
rsource rfin 0 50
rload rfout 0 50

.control
save v(vcc) i(vcc) v(vddl) i(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
tran 2n 3.3u

* trimmed code from the pins
meas tran level find v(vddl) at=3.1u
meas tran bit4 find v(code4) at=3.1u
meas tran bit3 find v(code3) at=3.1u
meas tran bit2 find v(code2) at=3.1u
meas tran bit1 find v(code1) at=3.1u
meas tran bit0 find v(code0) at=3.1u
meas tran finished find v(done) at=3.1u
let half = level/2
let trim_code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
if finished lt half
  echo "Error: the trim search had not finished by 3.1 us"
end
print trim_code


* both rails over 200 ns after the search, with the comparator still clocked
let vcc_power = -1000*v(vcc)*i(vcc)
let vddl_power = -1000*v(vddl)*i(vddl)
meas tran vcc_mw avg vcc_power from=3.1u to=3.3u
meas tran vddl_mw avg vddl_power from=3.1u to=3.3u
let p_total_mw = vcc_mw + vddl_mw
print p_total_mw
.endc
.end
