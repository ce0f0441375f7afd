leyra-span s-parameters after the trim search
.include harness.sp

* 50 ohm ports
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

.include trim_first.sp

.control
sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2

* held-code currents at the corner's own supply (0 in the list) and at both ends of the range
* trim_hold keeps the code through each reset, while vdd moves the supply
foreach supply 0 2.375 2.625
  if $supply eq 0
    set label = own
  else
    alterparam vdd = $supply
    reset
    delete all
    if $supply lt 2.5
      set label = low
    else
      set label = high
    end
  end
  save v(vcc) {$replica_probe}[ibody] {$cell1_probe}[ic] {$cell2_probe}[ic] {$cell3_probe}[ic] {$cell4_probe}[ic]
  tran 1n 150n
  let replica = -1e6*{$replica_probe}[ibody]
  let cell1 = 1000*{$cell1_probe}[ic]
  let cell2 = 1000*{$cell2_probe}[ic]
  let cell3 = 1000*{$cell3_probe}[ic]
  let cell4 = 1000*{$cell4_probe}[ic]
  meas tran vcc_{$label}_v avg v(vcc) from=100n to=150n
  meas tran replica_{$label}_ua avg replica from=100n to=150n
  meas tran cell1_{$label}_ma avg cell1 from=100n to=150n
  meas tran cell2_{$label}_ma avg cell2 from=100n to=150n
  meas tran cell3_{$label}_ma avg cell3 from=100n to=150n
  meas tran cell4_{$label}_ma avg cell4 from=100n to=150n
  if $supply eq 0
    set replica_own = "$&replica_own_ua"
    set cell1_own = "$&cell1_own_ma"
    set cell2_own = "$&cell2_own_ma"
    set cell3_own = "$&cell3_own_ma"
    set cell4_own = "$&cell4_own_ma"
  else
    let replica_change = 100*(replica_{$label}_ua/$replica_own - 1)
    let cell1_change = 100*(cell1_{$label}_ma/$cell1_own - 1)
    let cell2_change = 100*(cell2_{$label}_ma/$cell2_own - 1)
    let cell3_change = 100*(cell3_{$label}_ma/$cell3_own - 1)
    let cell4_change = 100*(cell4_{$label}_ma/$cell4_own - 1)
    echo "replica_{$label}_pct = $&replica_change"
    echo "cell1_{$label}_pct = $&cell1_change"
    echo "cell2_{$label}_pct = $&cell2_change"
    echo "cell3_{$label}_pct = $&cell3_change"
    echo "cell4_{$label}_pct = $&cell4_change"
  end
end
.endc
.end
