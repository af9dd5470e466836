vco bench: tuning, amplitude and supply current of the oscillator with its coil

.include header.spice
.include ../../coil/coil.sp
.include ../../ip/vco_core.sp
.include ../../ip/vco_bank.sp
.include ../../ip/vco_var.sp
.include ../../ip/vco_buf.sp
.include ../../ip/vco.sp

* divider clock input as the buffer's load
.subckt clock_load cp cn vload vss
.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wbias=1.6 wtail=16
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={wbias} l=0.15 ad={ad_of(wbias,1)} as={as_of(wbias,1)} pd={pd_of(wbias,1)} ps={ps_of(wbias,1)}
ibias vload nbias 50u
xcbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccp cp cpg sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xccn cn cng sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrbp nbias cpg vss sky130_fd_pr__res_high_po_0p35 l=19.2
xrbn nbias cng vss sky130_fd_pr__res_high_po_0p35 l=19.2
xtp1 dp1 cpg vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtp2 dp2 cpg vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtn1 dn1 cng vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtn2 dn2 cng vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xrp1 vload dp1 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrp2 vload dp2 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrn1 vload dn1 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrn2 vload dn2 vss sky130_fd_pr__res_high_po_2p85 l=2.0
cwcpg cpg vss 3f
cwcng cng vss 3f
.ends clock_load

.param vc=0.85 b4=1 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
xvco tp tn vctrl band4 band3 band2 band1 band0 op on ib_buf vdd 0 vco
xcoil tp tn 0 coil

* control and band code
vctrl vctrl 0 {vc}
vband4 band4 0 {b4*vdd}
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

* buffer bias and load from their own supply, so i(vdd) is the oscillator alone
vaux aux 0 {vdd}
ibuf aux ib_buf 50u
xload op on aux 0 clock_load
cwop op 0 15f
cwon on 0 15f

* start-up kick, 20 fc into tp
ikick 0 tp pulse(0 200u 0 10p 10p 100p 1)

.option method=trap
.save v(tp) v(tn) v(op) v(on) v(vdd) i(vdd)
.save @m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
let failures = 0
let supply = 0

* named results of every case
foreach band 0 15 16 17 31
  foreach vtag 045 085 125
    let f_b{$band}_v{$vtag} = 0
    let amp_b{$band}_v{$vtag} = 0
    let idd_b{$band}_v{$vtag} = 0
    let icore_b{$band}_v{$vtag} = 0
    let cm_b{$band}_v{$vtag} = 0
    let swing_b{$band}_v{$vtag} = 0
  end
end

foreach band 0 15 16 17 31
  foreach vtag 045 085 125
    let bit4 = floor($band/16)
    let bit3 = floor($band/8) - 2*floor($band/16)
    let bit2 = floor($band/4) - 2*floor($band/8)
    let bit1 = floor($band/2) - 2*floor($band/4)
    let bit0 = $band - 2*floor($band/2)
    let vcval = $vtag/100
    alterparam b4 = $&bit4
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    alterparam vc = $&vcval
    reset
    tran 5p 28n 0 5p

    * mean period over 40 cycles after 15 ns of start-up
    let vd = v(tp) - v(tn)
    let vcm = (v(tp) + v(tn))/2
    let ip = -(@m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8[id])
    let t1 = -1
    let t41 = -1
    let vdmax = -1
    let ivdd = 1
    let ipavg = 1
    let cmavg = -1
    let opmax = -1
    let opmin = 9
    meas tran t1 when vd=0 rise=1 td=15n > /dev/null
    meas tran t41 when vd=0 rise=41 td=15n > /dev/null
    meas tran vdmax max vd from=15n to=28n > /dev/null
    meas tran ivdd avg i(vdd) from=15n to=28n > /dev/null
    meas tran ipavg avg ip from=15n to=28n > /dev/null
    meas tran cmavg avg vcm from=15n to=28n > /dev/null
    meas tran opmax max v(op) from=15n to=28n > /dev/null
    meas tran opmin min v(op) from=15n to=28n > /dev/null
    if t1 < 0 or t41 <= t1 or vdmax < 0 or ivdd > 0 or opmax < 0 or cmavg < 0
      echo "error: measure failed or no oscillation in band $band at vctrl $&vcval"
      let failures = failures + 1
    else
      let f_b{$band}_v{$vtag} = 40/(t41 - t1)/1e9
      let amp_b{$band}_v{$vtag} = vdmax
      let idd_b{$band}_v{$vtag} = -ivdd
      let icore_b{$band}_v{$vtag} = abs(ipavg)
      let cm_b{$band}_v{$vtag} = cmavg
      let swing_b{$band}_v{$vtag} = opmax - opmin
      let supply = v(vdd)[0]
      let fval = f_b{$band}_v{$vtag}
      echo "f_ghz_b{$band}_v$vtag = $&fval"
    end
  end
end

setplot const
if failures > 0
  echo "error: $&failures case(s) failed"
  quit 1
end

* band 16 at 0.85 v
let core_ma = icore_b16_v085*1e3
let buf_ma = (idd_b16_v085 - icore_b16_v085)*1e3
let power_mw = idd_b16_v085*supply*1e3
echo "core_ma = $&core_ma"
echo "buf_ma = $&buf_ma"
echo "power_mw = $&power_mw"
echo "tank_amp_v = $&amp_b16_v085"
echo "tank_cm_v = $&cm_b16_v085"
echo "op_swing_v = $&swing_b16_v085"

* over every case
let amps = vector(15)
let swings = vector(15)
let k = 0
foreach band 0 15 16 17 31
  foreach vtag 045 085 125
    let amps[k] = amp_b{$band}_v{$vtag}
    let swings[k] = swing_b{$band}_v{$vtag}
    let k = k + 1
  end
end
let tank_amp_min = vecmin(amps)
let op_swing_min = vecmin(swings)
echo "tank_amp_min_v = $&tank_amp_min"
echo "op_swing_min_v = $&op_swing_min"
echo "f_low_ghz = $&f_b31_v045"
echo "f_high_ghz = $&f_b0_v125"

* gain and reach of band 16, steps and overlap of its neighbours
let kvco_low = (f_b16_v085 - f_b16_v045)/0.4*1e3
let kvco_high = (f_b16_v125 - f_b16_v085)/0.4*1e3
let step_up = (f_b15_v085 - f_b16_v085)*1e3
let step_down = (f_b16_v085 - f_b17_v085)*1e3
let reach_up = (f_b16_v125 - f_b16_v085)*1e3
let reach_down = (f_b16_v085 - f_b16_v045)*1e3
let reach_steps = min(reach_up/step_up, reach_down/step_down)
let overlap_up = (f_b16_v125 - f_b15_v045)*1e3/step_up
let overlap_down = (f_b17_v125 - f_b16_v045)*1e3/step_down
let overlap_steps = min(overlap_up, overlap_down)
echo "kvco_low_mhz_per_v = $&kvco_low"
echo "kvco_high_mhz_per_v = $&kvco_high"
echo "step_up_mhz = $&step_up"
echo "step_down_mhz = $&step_down"
echo "reach_steps_b16 = $&reach_steps"
echo "overlap_steps_b16 = $&overlap_steps"
quit 0
.endc
.end
