bias block bench: start-up from the enable, output currents, force voltages, span and settling over temperature, supply current
.include header.spice
.include ../../ip/bias.sp
.include ../../ip/cp.sp
.include ../../ip/lpf.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.csparam vsup={vdd}
vdd vdd 0 {vdd}

.subckt load in vss
Xd in in vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
.ends load

* enabled at 100 ns from its disabled operating point, outputs into consumer diodes
ven en 0 pwl(0 0 100n 0 101n {vdd})
vsup_main vdd vdd_main 0
Xbias en cp buf div c2c1 c2c0 flo fmid fhi vdd_main 0 bias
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

* the pump parked on its filter, forced to the mid voltage at 4 us from 0.45 v and to the high one at 10 us
iref_pump vdd ib_pump 20u
vsup_pump vdd vdd_pump 0
vfen fen 0 pwl(0 0 4u 0 4.001u {vdd})
vfsel0 fsel0 0 pwl(0 0 10u 0 10.001u {vdd})
Xcp vdd 0 vdd 0 0 0 0 0 0 0 fen vdd fsel0 flo fmid fhi ib_pump vctrl vdd_pump 0 cp
Xfilter vctrl 0 lpf
.ic v(vctrl)=0.45 v(xfilter.c1_top)=0.45

* compliance instance, outputs held by sources
ven_chk en_chk 0 {vdd}
Xcheck en_chk k_cp k_buf k_div k_c2c1 k_c2c0 k_lo k_mid k_hi vdd_chk 0 bias
vsup_chk vdd_chk 0 {vdd}
vk_cp k_cp 0 0.7
vk_buf k_buf 0 0.7
vk_div k_div 0 0.7
vk_c2c1 k_c2c1 0 0.7
vk_c2c0 k_c2c0 0 0.7
ik_lo 0 k_lo 0
ik_mid 0 k_mid 0
ik_hi 0 k_hi 0

.option method=trap

.control
set num_threads=1
set failures = 0
let hi = vsup

* start-up from the enable and force settling
tran 10n 20u
foreach out cp buf div c2c1 c2c0
  let value = -1e30
  meas tran value avg i(vm_$out) from=3u to=4u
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
  meas tran value find v($node) at=3.9u
  if value < 0
    echo "error: force voltage measure failed on $node"
    set failures = 1
  end
  echo "v$node = $&value"
  let v$node = value
end
let span_mv = (vfhi - vflo) * 500
echo "force_span_mv = $&span_mv"
let ifinal = -1
meas tran ifinal find i(vm_cp) at=3.9u
let target = 0.99 * ifinal
let tstart = -1
meas tran tstart when i(vm_cp)=$&target rise=1
if tstart < 0
  echo "error: ib_cp never reached 99 % of its final value"
  set failures = 1
end
let tstart_us = (tstart - 100n) * 1e6
echo "startup_99pct_us = $&tstart_us"
let kick = -1
meas tran kick find v(xbias.kick) at=3.9u
echo "startup_kick_v_after = $&kick"
let ibias = 0
meas tran ibias avg i(vsup_main) from=3u to=3.9u
let power = ibias * hi * 1e6
echo "power_bias_uw = $&power"
let vmid = 0
meas tran vmid find v(fmid) at=3.9u
let tsettle = -1
let target = vmid - 0.01 * (vmid - 0.45)
meas tran tsettle when v(vctrl)=$&target rise=1
if tsettle < 0
  echo "error: forced vctrl did not reach 1 % of the step"
  set failures = 1
end
let tsettle_us = (tsettle - 4u) * 1e6
echo "force_settle_1pct_us = $&tsettle_us"
let tconst = -1
let target = 0.45 + 0.632 * (vmid - 0.45)
meas tran tconst when v(vctrl)=$&target rise=1
let tconst_us = (tconst - 4u) * 1e6
echo "force_settle_63pct_us = $&tconst_us"
let dip = 1
meas tran dip min v(fmid) from=4u to=10u
let dip_mv = (vmid - dip) * 1e3
echo "force_mid_dip_mv = $&dip_mv"
let vhigh = 0
meas tran vhigh find v(fhi) at=3.9u
let tsettle = -1
let target = vhigh - 0.01 * (vhigh - vmid)
meas tran tsettle when v(vctrl)=$&target rise=1 from=10u
if tsettle < 0
  echo "error: vctrl forced high did not reach 1 % of the step"
  set failures = 1
end
let tsettle_us = (tsettle - 10u) * 1e6
echo "force_hi_settle_1pct_us = $&tsettle_us"

* started when ib_cp settled within 2 us of the enable
set starts = 1
if $failures > 0 or tstart_us > 2 or ifinal < 10u
  set starts = 0
end
echo "starts = $starts"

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
foreach node lo mid hi
  let vopen = v(k_$node)
  set vopen_value = $&vopen
  alter ik_$node = 1u
  op
  let rsource = (v(k_$node) - $vopen_value) / 1u
  echo "force_{$node}_source_ohm = $&rsource"
  alter ik_$node = 0
  op
end
alter ven_chk = 0
op
let ioff = abs(i(vk_cp)) + abs(i(vk_buf)) + abs(i(vk_div)) + abs(i(vk_c2c1)) + abs(i(vk_c2c0))
let ioff_na = ioff * 1e9
echo "disabled_output_na = $&ioff_na"
let isup_off = i(vsup_chk) * -1e9
echo "disabled_supply_na = $&isup_off"

* enabled again, over temperature at the corner's supply, outputs held at 0.9 v
alter ven_chk = $&hi
foreach celsius -40 27 125
  set label = $celsius
  if $celsius < 0
    set label = m40
  end
  option temp=$celsius
  op
  if abs(v(k_cp) - 0.9) > 1e-6
    echo "error: operating point at $celsius c failed"
    set failures = 1
  end
  let value = i(vk_cp) * 1e6
  echo "temp_{$label}_ib_cp_ua = $&value"
  let value = i(vk_buf) * 1e6
  echo "temp_{$label}_ib_buf_ua = $&value"
  foreach node lo mid hi
    let value = v(k_$node)
    echo "temp_{$label}_vf$node = $&value"
  end
  let value = (v(k_hi) - v(k_lo)) * 500
  echo "temp_{$label}_force_span_mv = $&value"
  let value = i(vsup_chk) * hi * -1e6
  echo "temp_{$label}_power_bias_uw = $&value"
  if i(vk_cp) < 10u or i(vk_cp) > 40u or v(k_lo) < 0.3 or v(k_hi) > hi - 0.3 or v(k_lo) > v(k_mid) or v(k_mid) > v(k_hi)
    echo "error: bias at $celsius c outside its window"
    set failures = 1
  end
end

if $failures > 0
  quit 1
end
quit 0
.endc
.end
