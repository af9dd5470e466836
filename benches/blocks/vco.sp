vco bench: tuning, amplitude and supply current of the oscillator with its coil

.include header.spice
.include ../../coil/coil.sp
.include ../../ip/vco_core.sp
.include ../../ip/vco_bank.sp
.include ../../ip/vco_var.sp
.include ../../ip/vco_buf.sp
.include ../../ip/vco.sp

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

* buffer bias from its own supply so i(vdd) is the oscillator alone
vbias vbias 0 {vdd}
ibuf vbias ib_buf 50u

* start-up kick, 20 fc into tp
ikick 0 tp pulse(0 200u 0 10p 10p 100p 1)

* divider clock pair as load
vload vload 0 {vdd}
xq1 vload op qtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 vload on qtail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
iqtail qtail 0 1m
cqp op 0 10f
cqn on 0 10f

.option method=trap
.save v(tp) v(tn) v(op) v(on) v(vdd) i(vdd)
.save @m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* cases in order: bands 0 15 16 17 31, each at vctrl 0.45 0.85 1.25
let freq = vector(15)
let amp = vector(15)
let idd = vector(15)
let icore = vector(15)
let opswing = vector(15)
let failures = 0
let supply = 0
let case = -1

foreach band 0 15 16 17 31
  foreach vtag 045 085 125
    setplot const
    let case = case + 1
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
    let ip = -(@m.xvco.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8[id])
    let t1 = -1
    let t41 = -1
    let vdmax = -1
    let ivdd = 1
    let ipavg = 1
    let opmax = -1
    let opmin = 9
    meas tran t1 when vd=0 rise=1 td=15n > /dev/null
    meas tran t41 when vd=0 rise=41 td=15n > /dev/null
    meas tran vdmax max vd from=15n to=28n > /dev/null
    meas tran ivdd avg i(vdd) from=15n to=28n > /dev/null
    meas tran ipavg avg ip from=15n to=28n > /dev/null
    meas tran opmax max v(op) from=15n to=28n > /dev/null
    meas tran opmin min v(op) from=15n to=28n > /dev/null
    if t1 < 0 or t41 <= t1 or vdmax < 0 or ivdd > 0 or opmax < 0
      echo "error: measure failed or no oscillation in band $band at vctrl $&vcval"
      let failures = failures + 1
    else
      let fval = 40/(t41 - t1)/1e9
      let freq[case] = fval
      let amp[case] = vdmax
      let idd[case] = -ivdd
      let supply = v(vdd)[0]
      let icore[case] = abs(ipavg)
      let opswing[case] = opmax - opmin
      echo "f_ghz_b{$band}_v$vtag = $&fval"
    end
  end
end

setplot const

* figures at band 16, vctrl 0.85
let core_ma = icore[7]*1e3
let buf_ma = (idd[7] - icore[7])*1e3
let power_mw = idd[7]*supply*1e3
let tank_amp = amp[7]
let op_swing = opswing[7]
echo "core_ma = $&core_ma"
echo "buf_ma = $&buf_ma"
echo "power_mw = $&power_mw"
echo "tank_amp_v = $&tank_amp"
echo "op_swing_v = $&op_swing"

* over every case
let tank_amp_min = vecmin(amp)
let op_swing_min = vecmin(opswing)
let f_low = freq[12]
let f_high = freq[2]
echo "tank_amp_min_v = $&tank_amp_min"
echo "op_swing_min_v = $&op_swing_min"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"

* gain and reach of band 16, steps and overlap of its neighbours
let kvco = (freq[8] - freq[6])/0.8*1e3
let kvco_lo = (freq[7] - freq[6])/0.4*1e3
let kvco_hi = (freq[8] - freq[7])/0.4*1e3
let step_up = (freq[4] - freq[7])*1e3
let step_down = (freq[7] - freq[10])*1e3
let reach_up = (freq[8] - freq[7])*1e3
let reach_down = (freq[7] - freq[6])*1e3
let reach_steps = min(reach_up/step_up, reach_down/step_down)
let overlap_up = (freq[8] - freq[3])*1e3/step_up
let overlap_down = (freq[11] - freq[6])*1e3/step_down
let overlap_steps = min(overlap_up, overlap_down)
echo "kvco_mhz_per_v = $&kvco"
echo "kvco_low_mhz_per_v = $&kvco_lo"
echo "kvco_high_mhz_per_v = $&kvco_hi"
echo "step_up_mhz = $&step_up"
echo "step_down_mhz = $&step_down"
echo "reach_up_mhz = $&reach_up"
echo "reach_down_mhz = $&reach_down"
echo "reach_steps_b16 = $&reach_steps"
echo "overlap_steps_b16 = $&overlap_steps"

* smallest reach from 0.85 v of any band run, either side
let reach = vector(5)
foreach k 0 1 2 3 4
  let reach[$k] = min(freq[3*$k+2] - freq[3*$k+1], freq[3*$k+1] - freq[3*$k])*1e3
end
let reach_min = vecmin(reach)
echo "reach_min_mhz = $&reach_min"

if failures > 0
  echo "error: $&failures case(s) failed"
  quit 1
end
quit 0
.endc
.end
