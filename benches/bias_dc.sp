bias_dac and cascode_divider at codes 0, 13 and 31

.include ../cells/bias_dac.sp
.include ../cells/cascode_divider.sp

* supplies
vdac vcc_dac 0 {vdd}
vdiv vcc_div 0 {vdd}
vcascode vcc_cascode 0 {vdd}
vlogic vddl 0 {vddl}
vcollector vcollector 0 1.2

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

xdac vcc_dac vddl 0 code4 code3 code2 code1 code0 iref vb1 vsense vref bias_dac
xdiv vcc_div vcas 0 cascode_divider

* input devices of the four cells
xbypass vb1 0 cap_cmim w=81.6u l=81.6u
vbaseline vb1 termination 0
xrtb termination baseline 0 rsil w=2u l=13.3u b=0
vc1 vcollector collector1 0
vc2 vcollector collector2 0
vc3 vcollector collector3 0
vc4 vcollector collector4 0
xq1 collector1 baseline emitter1 0 npn13G2 Nx=4
xq2 collector2 baseline emitter2 0 npn13G2 Nx=4
xq3 collector3 baseline emitter3 0 npn13G2 Nx=4
xq4 collector4 baseline emitter4 0 npn13G2 Nx=4
xre1 emitter1 0 0 rppd w=22u l=0.5u b=0
xre2 emitter2 0 0 rppd w=22u l=0.5u b=0
xre3 emitter3 0 0 rppd w=22u l=0.5u b=0
xre4 emitter4 0 0 rppd w=22u l=0.5u b=0

* cascode bases
xk1 vcc_cascode vcas cascode1 0 npn13G2 Nx=4
xk2 vcc_cascode vcas cascode2 0 npn13G2 Nx=4
xk3 vcc_cascode vcas cascode3 0 npn13G2 Nx=4
xk4 vcc_cascode vcas cascode4 0 npn13G2 Nx=4
ik1 cascode1 0 3m
ik2 cascode2 0 3m
ik3 cascode3 0 3m
ik4 cascode4 0 3m

.save v(vb1) v(vsense) v(vref) v(vcas) v(vcc_div) v(vcc_dac) v(xdac.mainf) v(xdac.replf)
.save i(vdiv) i(vcascode) i(vbaseline) i(vc1) i(vc2) i(vc3) i(vc4)
.save @n.xdac.xsmf.nsg13_hv_pmos[ids] @n.xdac.xsm0.nsg13_hv_pmos[ids] @n.xdac.xsm1.nsg13_hv_pmos[ids]
.save @n.xdac.xsm2.nsg13_hv_pmos[ids] @n.xdac.xsm3.nsg13_hv_pmos[ids] @n.xdac.xsm4.nsg13_hv_pmos[ids]
.save @n.xdac.xsrf.nsg13_hv_pmos[ids] @n.xdac.xsr0.nsg13_hv_pmos[ids] @n.xdac.xsr1.nsg13_hv_pmos[ids]
.save @n.xdac.xsr2.nsg13_hv_pmos[ids] @n.xdac.xsr3.nsg13_hv_pmos[ids] @n.xdac.xsr4.nsg13_hv_pmos[ids]

.control
* the level shifters are latches, so every figure comes from the transient
tran 1n 9u 0 5n

* output currents, summed over the switches
let imain = @n.xdac.xsmf.nsg13_hv_pmos[ids] + @n.xdac.xsm0.nsg13_hv_pmos[ids] + @n.xdac.xsm1.nsg13_hv_pmos[ids] + @n.xdac.xsm2.nsg13_hv_pmos[ids] + @n.xdac.xsm3.nsg13_hv_pmos[ids] + @n.xdac.xsm4.nsg13_hv_pmos[ids]
let ireplica = @n.xdac.xsrf.nsg13_hv_pmos[ids] + @n.xdac.xsr0.nsg13_hv_pmos[ids] + @n.xdac.xsr1.nsg13_hv_pmos[ids] + @n.xdac.xsr2.nsg13_hv_pmos[ids] + @n.xdac.xsr3.nsg13_hv_pmos[ids] + @n.xdac.xsr4.nsg13_hv_pmos[ids]
let icell1 = i(vc1)
let icell2 = i(vc2)
let icell3 = i(vc3)
let icell4 = i(vc4)
let ibaseline = i(vbaseline)
let idivider = -i(vdiv)
let icascode_base = 12m + i(vcascode)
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
