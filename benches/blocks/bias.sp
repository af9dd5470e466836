bias block bench: start-up from a supply ramp, output currents, force voltages and settling, supply current
.include header.spice
.include ../../ip/bias.sp
.include ../../ip/cp.sp
.include ../../ip/lpf.sp

.csparam vsup={vdd}
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.subckt load in vss
Xd in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load

* supply ramp instance, outputs into consumer diodes
vsup_main vdd vdd_main 0
Xbias vdd cp buf div c2c1 c2c0 flo fmid fhi vdd_main 0 bias
vm_cp cp cp_l 0
vm_buf buf buf_l 0
vm_div div div_l 0
vm_c2c1 c2c1 c2c1_l 0
vm_c2c0 c2c0 c2c0_l 0
Xl_cp cp_l 0 load
Xl_buf buf_l 0 load
Xl_div div_l 0 load
Xl_c2c1 c2c1_l 0 load
Xl_c2c0 c2c0_l 0 load

* the pump parked on its filter, forced to the mid voltage at 12 us from 0.45 v
iref_pump vdd ib_pump 20u
vsup_pump vdd vdd_pump 0
vfen fen 0 pwl(0 0 12u 0 12.001u {vdd})
Xcp vdd 0 vdd 0 vdd 0 0 0 0 fen vdd 0 flo fmid fhi ib_pump vctrl vdd_pump 0 cp
Xfilter vctrl 0 lpf
.ic v(vctrl)=0.45 v(xfilter.c1_top)=0.45

* enabled after the supply has settled
ven_late en_late 0 pwl(0 0 14u 0 14.001u {vdd})
Xlate en_late late_cp late_buf late_div late_c2c1 late_c2c0 late_lo late_mid late_hi vdd 0 bias
vm_late late_cp late_cp_l 0
Xl_late late_cp_l 0 load
Xl_late_buf late_buf 0 load
Xl_late_div late_div 0 load
Xl_late_c2c1 late_c2c1 0 load
Xl_late_c2c0 late_c2c0 0 load

* compliance instance, outputs held by sources
ven_chk en_chk 0 {vdd}
Xcheck en_chk k_cp k_buf k_div k_c2c1 k_c2c0 k_lo k_mid k_hi vdd_chk 0 bias
vsup_chk vdd_chk 0 {vdd}
vk_cp k_cp 0 0.7
vk_buf k_buf 0 0.7
vk_div k_div 0 0.7
vk_c2c1 k_c2c1 0 0.7
vk_c2c0 k_c2c0 0 0.7
ik_mid 0 k_mid 0

.option method=trap

.control
set num_threads=1
set failures = 0
let hi = vsup

* start-up from the ramp and force settling
tran 10n 24u
foreach out cp buf div c2c1 c2c0
  let value = -1e30
  meas tran value avg i(vm_$out) from=11u to=12u
  if value < -1e20
    echo "error: start-up measure failed on $out"
    set failures = 1
  end
  let value_ua = value * 1e6
  echo "ib_{$out}_ua = $&value_ua"
  let pin = v($out)[length(v($out)) - 1]
  echo "ib_{$out}_pin_v = $&pin"
end
foreach node flo fmid fhi
  let value = -1
  meas tran value find v($node) at=11.9u
  if value < 0
    echo "error: force voltage measure failed on $node"
    set failures = 1
  end
  echo "v$node = $&value"
end
let ifinal = -1
meas tran ifinal find i(vm_cp) at=11.9u
let target = 0.99 * ifinal
let tstart = -1
meas tran tstart when i(vm_cp)=$&target rise=1
if tstart < 0
  echo "error: ib_cp never reached 99 % of its final value"
  set failures = 1
end
let tstart_us = tstart * 1e6
echo "startup_99pct_us = $&tstart_us"
let ilate = -1
meas tran ilate find i(vm_late) at=23.9u
let target = 0.99 * ilate
let tlate = -1
meas tran tlate when i(vm_late)=$&target rise=1
if tlate < 0
  echo "error: late enable never reached 99 % of ib_cp"
  set failures = 1
end
let tlate_us = (tlate - 14u) * 1e6
echo "startup_after_enable_99pct_us = $&tlate_us"
let kick = -1
meas tran kick find v(xbias.kick) at=11.9u
echo "startup_kick_v_after = $&kick"
let ibias = 0
meas tran ibias avg i(vsup_main) from=11u to=11.9u
let power = ibias * hi * 1e6
echo "power_bias_uw = $&power"
let vmid = 0
meas tran vmid find v(fmid) at=11.9u
let tsettle = -1
let target = vmid - 0.01 * (vmid - 0.45)
meas tran tsettle when v(vctrl)=$&target rise=1
if tsettle < 0
  echo "error: forced vctrl did not reach 1 % of the step"
  set failures = 1
end
let tsettle_us = (tsettle - 12u) * 1e6
echo "force_settle_1pct_us = $&tsettle_us"
let tconst = -1
let target = 0.45 + 0.632 * (vmid - 0.45)
meas tran tconst when v(vctrl)=$&target rise=1
let tconst_us = (tconst - 12u) * 1e6
echo "force_settle_63pct_us = $&tconst_us"
let dip = 1
meas tran dip min v(fmid) from=12u to=24u
let dip_mv = (vmid - dip) * 1e3
echo "force_mid_dip_mv = $&dip_mv"

* compliance, outputs held at 0.5 and 0.9 v, and the mid tap's source resistance
foreach level 50 90
  let vheld = $level / 100
  alter vk_cp = $&vheld
  alter vk_buf = $&vheld
  alter vk_div = $&vheld
  alter vk_c2c1 = $&vheld
  alter vk_c2c0 = $&vheld
  op
  if abs(v(k_cp) - vheld) > 1e-6
    echo "error: compliance operating point failed"
    set failures = 1
  end
  foreach out cp buf div c2c1 c2c0
    let value = i(vk_$out) * 1e6
    echo "ib_{$out}_ua_at_0v{$level} = $&value"
  end
end
let vopen = v(k_mid)
set vopen_value = $&vopen
alter ik_mid = 10u
op
let rsource = (v(k_mid) - $vopen_value) / 10u
echo "force_mid_source_ohm = $&rsource"
alter ik_mid = 0
alter ven_chk = 0
op
let ioff = abs(i(vk_cp)) + abs(i(vk_buf)) + abs(i(vk_div)) + abs(i(vk_c2c1)) + abs(i(vk_c2c0))
let ioff_na = ioff * 1e9
echo "disabled_output_na = $&ioff_na"
let isup_off = i(vsup_chk) * -1e9
echo "disabled_supply_na = $&isup_off"

if $failures > 0
  quit 1
end
quit 0
.endc
.end
