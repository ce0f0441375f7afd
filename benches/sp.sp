leyra-span s-parameters after the trim search
.include harness.sp

* 50 ohm ports
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
save v(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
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

* hold the code and take the small-signal figures
alterparam trim_hold = $&trim_code
reset
delete all
op
let cell1_ic_ma = 1000*@q.xtop.xcore.xg1.xq1.qnpn13g2[ic]
let cell2_ic_ma = 1000*@q.xtop.xcore.xg2.xq1.qnpn13g2[ic]
let cell3_ic_ma = 1000*@q.xtop.xcore.xg3.xq1.qnpn13g2[ic]
let cell4_ic_ma = 1000*@q.xtop.xcore.xg4.xq1.qnpn13g2[ic]
print cell1_ic_ma cell2_ic_ma cell3_ic_ma cell4_ic_ma
sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
