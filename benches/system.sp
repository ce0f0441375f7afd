leyra-span whole circuit: power-up, trim search, then a -30 dBm tone at 6.5 GHz
.include harness.sp

* -30 dBm available from 50 ohm, switched on once the search has ended
vsignal source 0 dc 0 sin(0 0.0200000 6.5g 3.098u)
rsource source rfin 50
rload rfout 0 50

* edges every 5 ps during the tone keep the time step fine there and coarse during the search
vtick tick 0 dc 0 pulse(0 1 3.098u 5p 5p 0 10p)
rtick tick 0 1k

.control
save v(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(source) v(rfout)
tran 2n 3.104u

* trimmed code from the pins
meas tran level find v(vddl) at=3.09u
meas tran bit4 find v(code4) at=3.09u
meas tran bit3 find v(code3) at=3.09u
meas tran bit2 find v(code2) at=3.09u
meas tran bit1 find v(code1) at=3.09u
meas tran bit0 find v(code0) at=3.09u
meas tran finished find v(done) at=3.09u
let half = level/2
let trim_code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
if finished lt half
  echo "Error: the trim search had not finished by 3.09 us"
end
print trim_code


wrdata system.dat v(source) v(rfout)
.endc
.end
