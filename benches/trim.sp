leyra-span trim search with mismatch, read inside the search transient
.include harness.sp

* 50 ohm source and load on the rf pins
rsource rfin 0 50
rload rfout 0 50

.control
save v(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) @n.xtop.xdac.xladder1.xsense1.nr1[ibody]
tran 2n 3.2u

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


* replica current in the top segment of rsense, at reset code 13 and after the search
let replica = -@n.xtop.xdac.xladder1.xsense1.nr1[ibody]
meas tran replica_reset find replica at=450n
meas tran replica_trimmed find replica at=3.1u
let untrimmed_pct = 100*(replica_reset - 100u)/100u
let trimmed_pct = 100*(replica_trimmed - 100u)/100u
let err_pct = abs(trimmed_pct)
let err_untrimmed_pct = abs(untrimmed_pct)
print untrimmed_pct trimmed_pct err_pct err_untrimmed_pct
.endc
.end
