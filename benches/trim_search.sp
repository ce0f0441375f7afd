.control
save v(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
save @q.xtop.xcore.xg1.xq1.qnpn13g2[ic] @q.xtop.xcore.xg2.xq1.qnpn13g2[ic]
save @q.xtop.xcore.xg3.xq1.qnpn13g2[ic] @q.xtop.xcore.xg4.xq1.qnpn13g2[ic]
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

* each cell's collector current with the trimmed code, from the transient
let cell1 = 1000*@q.xtop.xcore.xg1.xq1.qnpn13g2[ic]
let cell2 = 1000*@q.xtop.xcore.xg2.xq1.qnpn13g2[ic]
let cell3 = 1000*@q.xtop.xcore.xg3.xq1.qnpn13g2[ic]
let cell4 = 1000*@q.xtop.xcore.xg4.xq1.qnpn13g2[ic]
meas tran cell1_ic_ma avg cell1 from=3.0u to=3.1u
meas tran cell2_ic_ma avg cell2 from=3.0u to=3.1u
meas tran cell3_ic_ma avg cell3 from=3.0u to=3.1u
meas tran cell4_ic_ma avg cell4 from=3.0u to=3.1u
.endc
