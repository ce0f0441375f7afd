leyra-span core s-parameters between lumped inductors

.include ../cells/line_inductors.sp
.include ../cells/da_lines.sp
.include ../cells/gain_cell.sp
.include ../cells/da_core.sp

* supply, lines and choke
vcc vcc 0 {vdd}
xlines pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcc 0 da_lines

* cascode bias stand-in
vcas vcas_src 0 {0.85*vdd}
rcas vcas_src vcas 800
xcvcas vcas 0 cap_cmim w=45u l=45u  $ 3 pF, as the divider's own

* mirror stand-in, a quarter of the cell's input device over four times its degeneration
ibias vcc vb1 dc 0.75m
rbias vcc vb1 10meg
cbias vcc vb1 1p
xqbias vb1 vb1 ebias 0 npn13G2 Nx=2
xrebias ebias 0 0 rppd w=5.5u l=0.5u b=0

* ports
* port resistances make no noise in .noise, so they also serve as the noiseless source and load
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xcore rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 0 da_core

.control
* idle currents
* the probes name the input devices as the extraction does (xg1/xq1 becomes xg1_xq1), since
* signoff rewrites no path that is not led by the instance xcore
save @q.xcore.xg1_xq1.qnpn13g2[ic] @q.xcore.xg2_xq1.qnpn13g2[ic] @q.xcore.xg3_xq1.qnpn13g2[ic] @q.xcore.xg4_xq1.qnpn13g2[ic]
tran 10p 3n
let ic1 = @q.xcore.xg1_xq1.qnpn13g2[ic]*1e3
let ic2 = @q.xcore.xg2_xq1.qnpn13g2[ic]*1e3
let ic3 = @q.xcore.xg3_xq1.qnpn13g2[ic]*1e3
let ic4 = @q.xcore.xg4_xq1.qnpn13g2[ic]*1e3
meas tran cell1_ic_ma avg ic1 from=2n to=3n
meas tran cell2_ic_ma avg ic2 from=2n to=3n
meas tran cell3_ic_ma avg ic3 from=2n to=3n
meas tran cell4_ic_ma avg ic4 from=2n to=3n
* the save list would otherwise hold back the s-parameter vectors
delete all

* s-parameters
sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
let s11db = db(S_1_1)
let s21db = db(S_2_1)
let s22db = db(S_2_2)
meas sp s21_3g1_db find s21db at=3.1g
meas sp s21_6g5_db find s21db at=6.5g
meas sp s21_10g6_db find s21db at=10.6g
meas sp s21_min_db min s21db from=3.1g to=10.6g
meas sp s21_max_db max s21db from=3.1g to=10.6g
meas sp s11_max_db max s11db from=3.1g to=10.6g
meas sp s22_max_db max s22db from=3.1g to=10.6g
let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
meas sp k_min min rollett from=0.1g to=30g
meas sp delta_max max delta from=0.1g to=30g

* noise figure against the 290 k source
* meas does not read noise plots, so the figures are picked by index from the 0.1 GHz grid
noise v(rfout) vp1 lin 76 3.1g 10.6g
setplot noise1
let nfdb = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_3g1_db = nfdb[0]
let nf_6g5_db = nfdb[34]
let nf_10g6_db = nfdb[75]
let nf_max_db = vecmax(nfdb)
print nf_3g1_db nf_6g5_db nf_10g6_db nf_max_db
.endc

.end
