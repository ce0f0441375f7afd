bias_dac and cascode_divider at codes 0, 13 and 31, loaded by the core and the comparator

.include ../cells/gain_cell.sp
.include ../cells/da_core.sp
.include ../cells/line_inductors.sp
.include ../cells/da_lines.sp
.include ../cells/cascode_divider.sp
.include ../cells/level_shifter.sp
.include ../cells/bias_dac.sp
.include ../cells/strongarm.sp

* supplies
vdac vcc_dac 0 {vdd}
vdiv vcc_div 0 {vdd}
vcore vcc_core 0 {vdd}
vlogic vddl 0 {vddl}

* code 13 from reset, then 0, 31 and 0 again
vbit4 in4 0 pwl(0 0 5u 0 5.0001u {vddl} 7u {vddl} 7.0001u 0)
vbit3 in3 0 pwl(0 {vddl} 3u {vddl} 3.0001u 0 5u 0 5.0001u {vddl} 7u {vddl} 7.0001u 0)
vbit2 in2 0 pwl(0 {vddl} 3u {vddl} 3.0001u 0 5u 0 5.0001u {vddl} 7u {vddl} 7.0001u 0)
vbit1 in1 0 pwl(0 0 5u 0 5.0001u {vddl} 7u {vddl} 7.0001u 0)
vbit0 in0 0 pwl(0 {vddl} 3u {vddl} 3.0001u 0 5u 0 5.0001u {vddl} 7u {vddl} 7.0001u 0)
rbit4 in4 drive4 50
rbit3 in3 drive3 50
rbit2 in2 drive2 50
rbit1 in1 drive1 50
rbit0 in0 drive0 50
xbuf4 code4 drive4 vddl 0 sg13g2_buf_1
xbuf3 code3 drive3 vddl 0 sg13g2_buf_1
xbuf2 code2 drive2 vddl 0 sg13g2_buf_1
xbuf1 code1 drive1 vddl 0 sg13g2_buf_1
xbuf0 code0 drive0 vddl 0 sg13g2_buf_1

* reference current
iref 0 iref 100u
rleak iref 0 10meg
cpin iref 0 1p

xdac vcc_dac vddl 0 0 code4 code3 code2 code1 code0 iref vb1 vsense vref bias_dac
xdiv vcc_div vcas 0 cascode_divider

* core between its line inductors and choke, 50 ohm on both rf pins
xcore rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 0 da_core
xlines pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcc_core 0 da_lines
rsource rfin 0 50
rload rfout 0 50

* comparator on vref and vsense
* its clock is held low, so that it loads both nodes without kicking them during the settling tail
vclock clocksource 0 dc 0
rclock clocksource clk 50
xcomparator vref vsense clk cmp vddl 0 strongarm
ccmp cmp 0 3f

.control
* probes into the core
set cell1_probe = "@q.xcore.xg1_xq1.qnpn13g2"
set cell2_probe = "@q.xcore.xg2_xq1.qnpn13g2"
set cell3_probe = "@q.xcore.xg3_xq1.qnpn13g2"
set cell4_probe = "@q.xcore.xg4_xq1.qnpn13g2"
set cascode1_probe = "@q.xcore.xg1_xq2.qnpn13g2"
set cascode2_probe = "@q.xcore.xg2_xq2.qnpn13g2"
set cascode3_probe = "@q.xcore.xg3_xq2.qnpn13g2"
set cascode4_probe = "@q.xcore.xg4_xq2.qnpn13g2"

save v(vb1) v(vsense) v(vref) v(vcas) v(vcc_div) v(vcc_dac) v(xdac.mainf) v(xdac.replf) i(vdiv)
save {$cell1_probe}[ic] {$cell2_probe}[ic] {$cell3_probe}[ic] {$cell4_probe}[ic]
save {$cell1_probe}[ib] {$cell2_probe}[ib] {$cell3_probe}[ib] {$cell4_probe}[ib]
save {$cascode1_probe}[ib] {$cascode2_probe}[ib] {$cascode3_probe}[ib] {$cascode4_probe}[ib]
save @n.xdac.xsmf.nsg13_hv_pmos[ids] @n.xdac.xsm0.nsg13_hv_pmos[ids] @n.xdac.xsm1.nsg13_hv_pmos[ids]
save @n.xdac.xsm2.nsg13_hv_pmos[ids] @n.xdac.xsm3.nsg13_hv_pmos[ids] @n.xdac.xsm4.nsg13_hv_pmos[ids]
save @n.xdac.xsrf.nsg13_hv_pmos[ids] @n.xdac.xsr0.nsg13_hv_pmos[ids] @n.xdac.xsr1.nsg13_hv_pmos[ids]
save @n.xdac.xsr2.nsg13_hv_pmos[ids] @n.xdac.xsr3.nsg13_hv_pmos[ids] @n.xdac.xsr4.nsg13_hv_pmos[ids]

* the level shifters are latches, so every figure comes from the transient
tran 1n 9u 0 5n

* output currents, summed over the switches
let imain = @n.xdac.xsmf.nsg13_hv_pmos[ids] + @n.xdac.xsm0.nsg13_hv_pmos[ids] + @n.xdac.xsm1.nsg13_hv_pmos[ids] + @n.xdac.xsm2.nsg13_hv_pmos[ids] + @n.xdac.xsm3.nsg13_hv_pmos[ids] + @n.xdac.xsm4.nsg13_hv_pmos[ids]
let ireplica = @n.xdac.xsrf.nsg13_hv_pmos[ids] + @n.xdac.xsr0.nsg13_hv_pmos[ids] + @n.xdac.xsr1.nsg13_hv_pmos[ids] + @n.xdac.xsr2.nsg13_hv_pmos[ids] + @n.xdac.xsr3.nsg13_hv_pmos[ids] + @n.xdac.xsr4.nsg13_hv_pmos[ids]
let icell1 = {$cell1_probe}[ic]
let icell2 = {$cell2_probe}[ic]
let icell3 = {$cell3_probe}[ic]
let icell4 = {$cell4_probe}[ic]
let ibaseline = {$cell1_probe}[ib] + {$cell2_probe}[ib] + {$cell3_probe}[ib] + {$cell4_probe}[ib]
let icascode_base = {$cascode1_probe}[ib] + {$cascode2_probe}[ib] + {$cascode3_probe}[ib] + {$cascode4_probe}[ib]
let idivider = -i(vdiv)
let vsd_main = v(vcc_dac) - v(xdac.mainf)
let vsd_replica = v(vcc_dac) - v(xdac.replf)

* settled values at each code
foreach window 13 0 31 0b
  if $window eq 13
    let tstart = 2.5u
  end
  if $window eq 0
    let tstart = 4.5u
  end
  if $window eq 31
    let tstart = 6.5u
  end
  if $window eq 0b
    let tstart = 8.5u
  end
  let tstop = tstart + 0.5u
  meas tran main avg imain from=$&tstart to=$&tstop
  meas tran replica avg ireplica from=$&tstart to=$&tstop
  meas tran sense avg v(vsense) from=$&tstart to=$&tstop
  meas tran ref avg v(vref) from=$&tstart to=$&tstop
  meas tran base avg v(vb1) from=$&tstart to=$&tstop
  meas tran cell1 avg icell1 from=$&tstart to=$&tstop
  meas tran cell2 avg icell2 from=$&tstart to=$&tstop
  meas tran cell3 avg icell3 from=$&tstart to=$&tstop
  meas tran cell4 avg icell4 from=$&tstart to=$&tstop
  meas tran baseline avg ibaseline from=$&tstart to=$&tstop
  let main_ua = main * 1e6
  let replica_ua = replica * 1e6
  let ratio = main / replica
  let cell1_ma = cell1 * 1e3
  let cell2_ma = cell2 * 1e3
  let cell3_ma = cell3 * 1e3
  let cell4_ma = cell4 * 1e3
  let baseline_ua = baseline * 1e6
  echo "main_ua_$window = $&main_ua"
  echo "replica_ua_$window = $&replica_ua"
  echo "main_to_replica_$window = $&ratio"
  echo "vsense_$window = $&sense"
  echo "vref_$window = $&ref"
  echo "vb1_$window = $&base"
  echo "cell1_ma_$window = $&cell1_ma"
  echo "cell2_ma_$window = $&cell2_ma"
  echo "cell3_ma_$window = $&cell3_ma"
  echo "cell4_ma_$window = $&cell4_ma"
  echo "cell_base_ua_$window = $&baseline_ua"
  if $window eq 13
    let error_pct = (replica / 100u - 1) * 100
    echo "replica_error_pct_13 = $&error_pct"
  end
  if $window eq 0
    let sense_0 = sense
  end
  if $window eq 31
    let sense_31 = sense
    meas tran headroom_main avg vsd_main from=$&tstart to=$&tstop
    meas tran headroom_replica avg vsd_replica from=$&tstart to=$&tstop
    echo "source_vsd_main_31 = $&headroom_main"
    echo "source_vsd_replica_31 = $&headroom_replica"
  end
  if $window eq 0b
    let sense_0b = sense
  end
end

* divider
meas tran cascode avg v(vcas) from=2.5u to=3u
meas tran supply avg v(vcc_div) from=2.5u to=3u
meas tran divider avg idivider from=2.5u to=3u
meas tran cascode_base avg icascode_base from=2.5u to=3u
let k = cascode / supply
let divider_ua = divider * 1e6
let cascode_base_ua = cascode_base * 1e6
let ladder_ua = divider_ua - cascode_base_ua
echo "vcas = $&cascode"
echo "vcas_to_vcc = $&k"
echo "divider_supply_ua = $&divider_ua"
echo "divider_ladder_ua = $&ladder_ua"
echo "cascode_base_ua = $&cascode_base_ua"

* vsense settling to a tenth of an lsb
let lsb = (sense_31 - sense_0) / 31
let band = lsb / 10
let error_up = abs(v(vsense) - sense_31)
let error_down = abs(v(vsense) - sense_0b)
meas tran settled_up when error_up=band fall=last from=5u to=7u
meas tran settled_down when error_down=band fall=last from=7u to=9u
let settle_up_ns = (settled_up - 5u) * 1e9
let settle_down_ns = (settled_down - 7u) * 1e9
let lsb_mv = lsb * 1e3
echo "vsense_lsb_mv = $&lsb_mv"
echo "settle_0_to_31_ns = $&settle_up_ns"
echo "settle_31_to_0_ns = $&settle_down_ns"
.endc
.end
