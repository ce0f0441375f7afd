leyra-span bypass switch s-parameters on the drawn core between lumped lines

.include ../cells/line_inductors.sp
.include ../cells/da_lines.sp
.include ../cells/gain_cell.sp
.include ../cells/da_core.sp
.include ../cells/bypass_switch.sp
.param bypass_on=1

* cell supply, lines and choke
* in bypass the choke's supply, vcas and vb1 sit at vss, as the header and the dac's cut hold them
vcell vcell 0 {bypass_on ? 0 : vdd}
vddl vddl 0 {vddl}
xlines pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcell 0 da_lines

* cascode bias stand-in
vcas vcas_src 0 {bypass_on ? 0 : 0.85*vdd}
rcas vcas_src vcas 800
xcvcas vcas 0 cap_cmim w=45u l=45u  $ 3 pF, as the divider's own

* mirror stand-in, a quarter of the cell's input device over four times its degeneration
ibias vcell vb1 dc {bypass_on ? 0 : 0.75m}
rbias vcell vb1 10meg
cbias vcell vb1 1p
xqbias vb1 vb1 ebias 0 npn13G2 Nx=2
xrebias ebias 0 0 rppd w=5.5u l=0.5u b=0

* vb1 pull-down stand-in, on in bypass only
vhold hold 0 dc 0
rhold hold vb1 {bypass_on ? 10 : 1e12}

* switch control from vddl through 50 ohm
vthrough throughsource 0 dc {bypass_on ? vddl : 0}
rthrough throughsource through 50

* ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xcore rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 0 da_core
xswitch pb5 rfout through vddl 0 bypass_switch

* a second switch held open between its own ports, for isolation and off capacitance
* its pb5 side sits at 0.9 V, as vb1 holds pb5 in amplify mode
vp3 isolated_in 0 dc 0.9 ac 0 portnum 3 z0 50
vp4 isolated_out 0 dc 0 ac 0 portnum 4 z0 50
vopen opensource 0 dc 0
ropen opensource open_through 50
xisolated isolated_in isolated_out open_through vddl 0 bypass_switch

.control
* bypass
sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
let bypass_s21db = db(S_2_1)
let isolation = -db(S_4_3)
let y33 = (1 - S_3_3)/(50*(1 + S_3_3))
let y44 = (1 - S_4_4)/(50*(1 + S_4_4))
let c_pb5 = 1e15*imag(y33)/(2*pi*frequency)
let c_rfout = 1e15*imag(y44)/(2*pi*frequency)
meas sp isolation_min_db min isolation from=3.1g to=10.6g
meas sp off_pb5_ff find c_pb5 at=10.6g
meas sp off_rfout_ff find c_rfout at=10.6g
set bypass_plot = $curplot

* amplify mode
alterparam bypass_on = 0
reset
save @q.xcore.xg1_xq1.qnpn13g2[ic] @q.xcore.xg2_xq1.qnpn13g2[ic] @q.xcore.xg3_xq1.qnpn13g2[ic] @q.xcore.xg4_xq1.qnpn13g2[ic]
tran 10p 3n
let ic1 = @q.xcore.xg1_xq1.qnpn13g2[ic]*1e3
let ic2 = @q.xcore.xg2_xq1.qnpn13g2[ic]*1e3
let ic3 = @q.xcore.xg3_xq1.qnpn13g2[ic]*1e3
let ic4 = @q.xcore.xg4_xq1.qnpn13g2[ic]*1e3
meas tran amp_cell1_ic_ma avg ic1 from=2n to=3n
meas tran amp_cell2_ic_ma avg ic2 from=2n to=3n
meas tran amp_cell3_ic_ma avg ic3 from=2n to=3n
meas tran amp_cell4_ic_ma avg ic4 from=2n to=3n
delete all

sp lin 300 0.1g 30g
let s11db = db(S_1_1)
let s21db = db(S_2_1)
let s22db = db(S_2_2)
meas sp amp_s21_min_db min s21db from=3.1g to=10.6g
meas sp amp_s21_max_db max s21db from=3.1g to=10.6g
meas sp amp_s11_max_db max s11db from=3.1g to=10.6g
meas sp amp_s22_max_db max s22db from=3.1g to=10.6g
let amp_flatness_db = (amp_s21_max_db - amp_s21_min_db)/2
print amp_flatness_db
let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
meas sp amp_k_min min rollett from=0.1g to=30g
meas sp amp_delta_max max delta from=0.1g to=30g
let step = s21db - {$bypass_plot}.bypass_s21db
meas sp step_min_db min step from=3.1g to=10.6g
.endc

.end
