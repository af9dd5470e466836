cp and lpf block bench: pump currents, matching, force switch and charge per cycle
.include header.spice
.include ../../ip/cp.sp
.include ../../ip/lpf.sp

.csparam vsup={vdd}
vdd vdd 0 {vdd}

.subckt driver in out vdd vss
Xn out in vss vss cp_nfet w=2 l=0.15
Xp out in vdd vdd cp_pfet w=4 l=0.15
.ends driver

* static instance, vctrl held by a source
vhold vc1 0 0.85
vsup1 vdd vdd1 0
iref1 vdd ib1 20u
vua1 ua1 0 {vdd}
vub1 ub1 0 0
vda1 da1 0 {vdd}
vdb1 db1 0 0
Xdua1 ua1 up1 vdd 0 driver
Xdub1 ub1 upb1 vdd 0 driver
Xdda1 da1 dn1 vdd 0 driver
Xddb1 db1 dnb1 vdd 0 driver
vcode4 c4 0 {vdd}
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
ven1 en1 0 {vdd}
vfen1 fen1 0 0
vfs1 fs1 0 0
vfs0 fs0 0 0
vflo flo 0 0.65
vfmid fmid 0 0.85
vfhi fhi 0 1.05
Xstatic up1 upb1 dn1 dnb1 c4 c3 c2 c1 c0 en1 fen1 fs1 fs0 flo fmid fhi ib1 vc1 vdd1 0 cp

* pulsed instances at code 16 on the filter, up and dn 200 ps wide and aligned, vctrl at 0.65, 0.85 and 1.05 v
vua2 ua2s 0 pulse({vdd} 0 2n 50p 50p 200p 8n)
vub2 ub2s 0 pulse(0 {vdd} 2n 50p 50p 200p 8n)
vda2 da2s 0 pulse({vdd} 0 2n 50p 50p 200p 8n)
vdb2 db2s 0 pulse(0 {vdd} 2n 50p 50p 200p 8n)
rua2 ua2s ua2 200
rub2 ub2s ub2 200
rda2 da2s da2 200
rdb2 db2s db2 200
vtank tank 0 0.9

.subckt pulsed ua ub da db vctrl_filter tank flo fmid fhi vdd preset release
iref vdd ib 20u
Xdua ua up vdd 0 driver
Xdub ub upb vdd 0 driver
Xdda da dn vdd 0 driver
Xddb db dnb vdd 0 driver
Xpump up upb dn dnb vdd 0 0 0 0 vdd 0 0 0 flo fmid fhi ib vctrl_pump vdd 0 cp
vmeter vctrl_pump vctrl_filter 0
Xfilter vctrl_filter 0 lpf
* the operating point holds vctrl at the preset, the switch lets go at 1 ns
spreset preset vctrl_filter release 0 preset_switch
* varactor stand-ins, wells on vctrl and gates at the tank common mode
Xvar1 vctrl_filter tank vctrl_filter vctrl_filter cp_pfet w=6 l=4
Xvar2 vctrl_filter tank vctrl_filter vctrl_filter cp_pfet w=6 l=4
.ends pulsed

vrelease release 0 pwl(0 1 1n 1 1.1n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
vpre065 pre065 0 0.65
vpre085 pre085 0 0.85
vpre105 pre105 0 1.05
Xp065 ua2 ub2 da2 db2 vc065 tank flo fmid fhi vdd pre065 release pulsed
Xp085 ua2 ub2 da2 db2 vc085 tank flo fmid fhi vdd pre085 release pulsed
Xp105 ua2 ub2 da2 db2 vc105 tank flo fmid fhi vdd pre105 release pulsed

.option method=trap

.control
set num_threads=1
set failures = 0
let hi = vsup

* pump currents against code and vctrl
set worst = 0
foreach code 0 16 31
  if $code = 0
    alter vcode4 = 0
  end
  if $code = 16
    alter vcode4 = $&hi
  end
  if $code = 31
    alter vcode3 = $&hi
    alter vcode2 = $&hi
    alter vcode1 = $&hi
    alter vcode0 = $&hi
  end
  foreach level 45 85 125
    let vheld = $level / 100
    alter vhold = $&vheld
    alter vua1 = 0
    alter vub1 = $&hi
    alter vda1 = $&hi
    alter vdb1 = 0
    op
    if abs(v(vc1) - vheld) > 1e-6 or v(up1) < hi - 0.1 or v(dn1) > 0.1
      echo "error: up operating point failed at code $code"
      set failures = 1
    end
    let iup = i(vhold) * 1e6
    set iup_value = $&iup
    let dummy_up = (v(xstatic.dummy) - vheld) * 1e3
    set dummy_up_value = $&dummy_up
    alter vua1 = $&hi
    alter vub1 = 0
    alter vda1 = 0
    alter vdb1 = $&hi
    op
    if abs(v(vc1) - vheld) > 1e-6 or v(up1) > 0.1 or v(dn1) < hi - 0.1
      echo "error: down operating point failed at code $code"
      set failures = 1
    end
    let idn = -i(vhold) * 1e6
    let dummy_dn = (v(xstatic.dummy) - vheld) * 1e3
    let iup = $iup_value
    let mismatch = 200 * (iup - idn) / (iup + idn)
    let worst = $worst
    if abs(mismatch) > worst
      let worst = abs(mismatch)
    end
    set worst = $&worst
    set tag = "code{$code}_vctrl0{$level}"
    echo "iup_ua_$tag = $&iup"
    echo "idn_ua_$tag = $&idn"
    echo "mismatch_pct_$tag = $&mismatch"
    echo "dummy_offset_mv_up_$tag = $dummy_up_value"
    echo "dummy_offset_mv_dn_$tag = $&dummy_dn"
  end
end
echo "mismatch_pct_worst = $worst"

* code 16, both switches parked
alter vcode3 = 0
alter vcode2 = 0
alter vcode1 = 0
alter vcode0 = 0
alter vua1 = $&hi
alter vub1 = 0
alter vda1 = $&hi
alter vdb1 = 0
foreach level 45 85 125
  let vheld = $level / 100
  alter vhold = $&vheld
  op
  if abs(v(vc1) - vheld) > 1e-6 or v(up1) > 0.1 or v(dn1) > 0.1
    echo "error: parked operating point failed"
    set failures = 1
  end
  let leak = i(vhold) * 1e9
  echo "parked_leak_na_vctrl0$level = $&leak"
  let offset = (v(xstatic.dummy) - vheld) * 1e3
  echo "parked_dummy_offset_mv_vctrl0$level = $&offset"
end
alter vhold = 0.85
op
let pump_uw = i(vsup1) * hi * 1e6
echo "power_code16_uw = $&pump_uw"
let ib_pin = v(ib1)
echo "ib_cp_pin_v = $&ib_pin"

* pump off, then the force paths, vctrl held at 0.45 v
alter vhold = 0.45
alter vua1 = 0
alter vub1 = $&hi
alter ven1 = 0
op
if abs(v(vc1) - 0.45) > 1e-6 or v(up1) < hi - 0.1
  echo "error: disabled operating point failed"
  set failures = 1
end
let ioff = i(vhold) * 1e9
echo "disabled_current_na = $&ioff"
alter ven1 = $&hi
alter vfen1 = $&hi
foreach select 1 2 3
  if $select = 1
    alter vfs0 = $&hi
    set vforced = 0.65
  end
  if $select = 2
    alter vfs0 = 0
    alter vfs1 = $&hi
    set vforced = 0.85
  end
  if $select = 3
    alter vfs0 = $&hi
    set vforced = 1.05
  end
  op
  if abs(v(vc1) - 0.45) > 1e-6 or abs(v(xstatic.run)) > 0.1
    echo "error: force operating point failed"
    set failures = 1
  end
  let ron = ($vforced - 0.45) / i(vhold)
  echo "force_ohm_sel$select = $&ron"
end
alter vfen1 = 0

* charge per cycle at zero phase offset
tran 5p 82n
foreach level 065 085 105
  let qwindow = -1e30
  meas tran qwindow integ i(v.xp{$level}.vmeter) from=42n to=82n
  if qwindow < -1e20
    echo "error: charge measure failed at $level"
    set failures = 1
  end
  let qcycle = qwindow / 5 * 1e15
  echo "charge_per_cycle_fc_vctrl$level = $&qcycle"
  let dummy_offset = v(xp{$level}.xpump.dummy) - v(vc{$level})
  let dummy_mv = -1e30
  meas tran dummy_mv avg dummy_offset from=42n to=82n
  let dummy_mv = dummy_mv * 1e3
  echo "dummy_offset_mv_vctrl$level = $&dummy_mv"
end

* every operating point held its direction and every measure ran
if $failures > 0
  echo "pumps = 0"
  quit 1
end
echo "pumps = 1"
quit 0
.endc
.end
