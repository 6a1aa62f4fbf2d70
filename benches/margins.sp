tafbridge first-stage stack margins, choppers static, closed loop, bridge balanced and at full output swing
.include cells/tafbridge_core.spice
.include benches/bridge.sp
.include benches/drive.sp

.param vid_bench=0
xbr vbr inp inn 0 bench_bridge vid={vid_bench} vexc={vdd}

* CHOPPER held in one phase
vc chop_s 0 0
vcb chop_bs 0 {vddd}

* core with its second-stage outputs tied to the output nets, as in tafbridge_core
xdut inp inn outp outn outp outn en_d en_db hold_d hold_db chop_d chop_db vdda 0 tafbridge_core_open

.control
* SWING CASES
* The bridge at 0, +-24 and +-26 mV puts 0, +-2.4 and +-2.6 V across the outputs at a gain of 100.
set cases = ( bal p24 n24 p26 n26 )
set vids = ( 0 0.024 -0.024 0.026 -0.026 )

* STACK DEVICES
* These are the schematic's device names, which extraction renames, so this bench runs only with
* --schematic (make margins) and no row reads it. Each stack is judged on its worse device: both
* sides of the fold, both tails, and one unit of each pair on each side.
set stacks = ( sink ncasc pcasc top tail pair )
set devices = ( xs1 xs2 xcn1 xcn2 xcp1 xcp2 xt1 xt2 xta_1 xtb_1 xa1_1 xa2_1 xb1_1 xb2_1 )
set groups = ( sink sink ncasc ncasc pcasc pcasc top top tail tail pair pair pair pair )
set types = ( nmos nmos nmos nmos pmos pmos pmos pmos pmos pmos pmos pmos pmos pmos )

set swing = ( )
set k = 1
foreach case $cases
  alterparam vid_bench=$vids[$k]
  reset
  optran 0 1 0 10n 30u 20u
  op

  let vod = 1e3 * (v(outp) - v(outn))
  echo "vod_{$case}_mv = $&vod"

  * VDS MINUS VDSSAT, mV
  foreach stack $stacks
    let worst_$stack = 1e6
  end
  set j = 1
  foreach device $devices
    set group = $groups[$j]
    set dev = n.xdut.xfs.{$device}.nsg13_hv_{$types[$j]}
    let vds = 1e3 * abs(@{$dev}[vds])
    let vdsat = 1e3 * abs(@{$dev}[vdss])
    let margin = vds - vdsat
    let worst_$group = min(worst_$group, margin)
    echo "# $case $group $device vds $&vds vdsat $&vdsat margin $&margin"
    let next = $j + 1
    set j = "$&next"
  end

  foreach stack $stacks
    let value = worst_$stack
    if $k = 1
      echo "margin_{$stack}_mv = $&value"
    else
      echo "margin_{$stack}_{$case}_mv = $&value"
    end
  end
  if $k > 1
    set swing = ( $swing $curplot )
  end
  let next = $k + 1
  set k = "$&next"
end

* WORST OF THE FOUR SWING CASES
foreach stack $stacks
  let value = 1e6
  foreach plot $swing
    let value = min(value, {$plot}.worst_$stack)
  end
  echo "margin_{$stack}_swing_mv = $&value"
end
.endc
.end
