leyra-span s-parameters with a code trimmed at 27 C and 2.5 V, held at the corner's own temperature and supply
.include harness.sp
.param held_temp=27 held_vdd=2.5 held_vddl=1.2
.csparam held_temp={held_temp}
.csparam held_vdd={held_vdd}
.csparam held_vddl={held_vddl}

* 50 ohm ports
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

* the run's own temperature and supplies are those of the trim
.include trim_first.sp

.control
* the die then goes to the corner's temperature and supplies with the code held; tran1 is the search
alterparam vdd = $&held_vdd
alterparam vddl = $&held_vddl
reset
option temp = $&held_temp
delete all

save v(vcc) @q.xtop.xcore.xg1_xq1.qnpn13g2[ic] @q.xtop.xcore.xg2_xq1.qnpn13g2[ic] @q.xtop.xcore.xg3_xq1.qnpn13g2[ic] @q.xtop.xcore.xg4_xq1.qnpn13g2[ic]
tran 1n 150n
let cell1 = 1000*@q.xtop.xcore.xg1_xq1.qnpn13g2[ic]
let cell2 = 1000*@q.xtop.xcore.xg2_xq1.qnpn13g2[ic]
let cell3 = 1000*@q.xtop.xcore.xg3_xq1.qnpn13g2[ic]
let cell4 = 1000*@q.xtop.xcore.xg4_xq1.qnpn13g2[ic]
meas tran held_vcc_v avg v(vcc) from=100n to=150n
meas tran held_cell1_ma avg cell1 from=100n to=150n
meas tran held_cell2_ma avg cell2 from=100n to=150n
meas tran held_cell3_ma avg cell3 from=100n to=150n
meas tran held_cell4_ma avg cell4 from=100n to=150n
let held_mean_ma = (held_cell1_ma + held_cell2_ma + held_cell3_ma + held_cell4_ma)/4
let held_from_trim_pct = 100*(held_mean_ma/tran1.cell_mean_ma - 1)
let held_temp_c = held_temp
print held_temp_c held_mean_ma held_from_trim_pct
delete all

sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
