.control
save v(vddl) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)

* probes into the core and the dac, also read by the benches that follow
set cell1_probe = "@q.xtop.xcore.xg1_xq1.qnpn13g2"
set cell2_probe = "@q.xtop.xcore.xg2_xq1.qnpn13g2"
set cell3_probe = "@q.xtop.xcore.xg3_xq1.qnpn13g2"
set cell4_probe = "@q.xtop.xcore.xg4_xq1.qnpn13g2"
set replica_probe = "@n.xtop.xdac.xladder1.xsense1.nr1"
save {$cell1_probe}[ic] {$cell2_probe}[ic] {$cell3_probe}[ic] {$cell4_probe}[ic]
save {$replica_probe}[ibody]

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
let cell1 = 1000*{$cell1_probe}[ic]
let cell2 = 1000*{$cell2_probe}[ic]
let cell3 = 1000*{$cell3_probe}[ic]
let cell4 = 1000*{$cell4_probe}[ic]
meas tran cell1_ic_ma avg cell1 from=3.0u to=3.1u
meas tran cell2_ic_ma avg cell2 from=3.0u to=3.1u
meas tran cell3_ic_ma avg cell3 from=3.0u to=3.1u
meas tran cell4_ic_ma avg cell4 from=3.0u to=3.1u

* spread of the cells, against their mean and against 3 mA
let cells = vector(4)
let cells[0] = cell1_ic_ma
let cells[1] = cell2_ic_ma
let cells[2] = cell3_ic_ma
let cells[3] = cell4_ic_ma
let cell_mean_ma = mean(cells)
let from_mean_pct = 100*(cells/cell_mean_ma - 1)
let from_nominal_pct = 100*(cells/3 - 1)
let cell1_from_mean_pct = from_mean_pct[0]
let cell2_from_mean_pct = from_mean_pct[1]
let cell3_from_mean_pct = from_mean_pct[2]
let cell4_from_mean_pct = from_mean_pct[3]
let cell1_from_3ma_pct = from_nominal_pct[0]
let cell2_from_3ma_pct = from_nominal_pct[1]
let cell3_from_3ma_pct = from_nominal_pct[2]
let cell4_from_3ma_pct = from_nominal_pct[3]
let cell_spread_pct = vecmax(from_nominal_pct) - vecmin(from_nominal_pct)
print cell_mean_ma cell_spread_pct
print cell1_from_mean_pct cell2_from_mean_pct cell3_from_mean_pct cell4_from_mean_pct
print cell1_from_3ma_pct cell2_from_3ma_pct cell3_from_3ma_pct cell4_from_3ma_pct
.endc
