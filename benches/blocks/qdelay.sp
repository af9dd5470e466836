qdelay bench: converter into the delay trim into a corrector at code 16, the code counted from 0 to 31
.include header.spice
.include ../../ip/c2c.sp
.include ../../ip/qdelay.sp
.include ../../ip/dcc.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin=2000
.param settle=7n
.param hold=2n
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_qdelay 0

* cml source like the divider output, 0.5 V per side
vgp gp 0 sin(1.1 0.4 {fin*1e6} 0 0 0)
vgn gn 0 sin(1.1 0.4 {fin*1e6} 0 0 180)
isrc vdd bsrc 50u
xsrcd bsrc bsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xsrct stail bsrc 0 0 sky130_fd_pr__nfet_01v8 w=27 nf=7 l=0.5
+ ad={ad_of(27,7)} as={as_of(27,7)} pd={pd_of(27,7)} ps={ps_of(27,7)}
xsrcp inn gp stail 0 sky130_fd_pr__nfet_01v8 w=10 nf=3 l=0.15
+ ad={ad_of(10,3)} as={as_of(10,3)} pd={pd_of(10,3)} ps={ps_of(10,3)}
xsrcn inp gn stail 0 sky130_fd_pr__nfet_01v8 w=10 nf=3 l=0.15
+ ad={ad_of(10,3)} as={as_of(10,3)} pd={pd_of(10,3)} ps={ps_of(10,3)}
xsrcrp vdd inp 0 sky130_fd_pr__res_high_po_2p85 l=2.0
xsrcrn vdd inn 0 sky130_fd_pr__res_high_po_2p85 l=2.0
cwinp inp 0 10f
cwinn inn 0 10f

* converter with the tspc gate load and wire
ic2c vdd ib 25u
xc2c inp inn cin cinb ib vdd 0 c2c
xtn 0 cin 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xtp vdd cin vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
cwcin cin 0 10f
cwcinb cinb 0 10f

* the code steps once every hold from the end of the settling time, bit k a pulse of period 2^(k+1) holds
vq4 q4 0 pulse(0 {vdd} {settle+16*hold} 20p 20p {16*hold-20p} {32*hold})
vq3 q3 0 pulse(0 {vdd} {settle+8*hold} 20p 20p {8*hold-20p} {16*hold})
vq2 q2 0 pulse(0 {vdd} {settle+4*hold} 20p 20p {4*hold-20p} {8*hold})
vq1 q1 0 pulse(0 {vdd} {settle+2*hold} 20p 20p {2*hold-20p} {4*hold})
vq0 q0 0 pulse(0 {vdd} {settle+hold} 20p 20p {hold-20p} {2*hold})

* device under test
xdut cin cinb q4 q3 q2 q1 q0 out outb vdd_qdelay 0 qdelay
cwout out 0 5f
cwoutb outb 0 5f

* corrector at code 16 as the load
xdcc out outb vdd 0 0 0 0 vdd 0 0 0 0 clk clkb vdd 0 dcc
cwclk clk 0 25f
cwclkb clkb 0 25f

.control
set num_threads=1
set failed = 0
set monotonic = 1
tran 1p 71n 0 1p

let vsupply = v(vdd)[0]
let vi = v(cin) - vsupply/2
let vo = v(out) - vsupply/2
let vib = v(cinb) - vsupply/2
let vob = v(outb) - vsupply/2
let rise = vector(32)*0
let fall = vector(32)*0
let duty = vector(32)*0
let riseb = vector(32)*0
let fallb = vector(32)*0

* each code's second cycle, so the code lines have settled
let c = 0
while c < 32
  let td = 7n + c*2n + 0.6n
  let ci = -1
  let cf = -1
  let r0 = -1
  let f0 = -1
  let r1 = -1
  let bi = -1
  let bf = -1
  let b0 = -1
  let b1 = -1
  meas tran ci when vi=0 rise=1 td=$&td > /dev/null
  meas tran cf when vi=0 fall=1 td=$&ci > /dev/null
  meas tran r0 when vo=0 rise=1 td=$&ci > /dev/null
  meas tran f0 when vo=0 fall=1 td=$&cf > /dev/null
  meas tran r1 when vo=0 rise=1 td=$&f0 > /dev/null
  meas tran bi when vib=0 rise=1 td=$&td > /dev/null
  meas tran bf when vib=0 fall=1 td=$&bi > /dev/null
  meas tran b0 when vob=0 rise=1 td=$&bi > /dev/null
  meas tran b1 when vob=0 fall=1 td=$&bf > /dev/null
  if ci < 0 or cf < 0 or r0 < 0 or f0 < 0 or r1 < 0 or bi < 0 or bf < 0 or b0 < 0 or b1 < 0
    echo "error: edges at code $&c not found"
    set failed = 1
  end
  if r1 > 7n + (c + 1)*2n
    echo "error: cycle at code $&c runs into the next code"
    set failed = 1
  end
  let rise[c] = (r0 - ci)*1e12
  let fall[c] = (f0 - cf)*1e12
  let duty[c] = 100*(f0 - r0)/(r1 - r0)
  let riseb[c] = (b0 - bi)*1e12
  let fallb[c] = (b1 - bf)*1e12
  let delay = rise[c]
  echo "code_delay_rise_ps_$&c = $&delay"
  let delay = fall[c]
  echo "code_delay_fall_ps_$&c = $&delay"
  if c > 0
    if rise[c] < rise[c-1] or fall[c] < fall[c-1] or riseb[c] < riseb[c-1] or fallb[c] < fallb[c-1]
      set monotonic = 0
    end
  end
  let c = c + 1
end

* figures
let d0 = rise[0]
let d15 = rise[15]
let d16 = rise[16]
let d17 = rise[17]
let d31 = rise[31]
let e0 = fall[0]
let e16 = fall[16]
let e31 = fall[31]
echo "delay_rise_ps_0 = $&d0"
echo "delay_rise_ps_15 = $&d15"
echo "delay_rise_ps_16 = $&d16"
echo "delay_rise_ps_17 = $&d17"
echo "delay_rise_ps_31 = $&d31"
echo "delay_fall_ps_0 = $&e0"
echo "delay_fall_ps_16 = $&e16"
echo "delay_fall_ps_31 = $&e31"
let s1 = rise[16] - rise[15]
let s2 = rise[17] - rise[16]
let s3 = fall[16] - fall[15]
let s4 = fall[17] - fall[16]
echo "step_rise_ps_15_16 = $&s1"
echo "step_rise_ps_16_17 = $&s2"
echo "step_fall_ps_15_16 = $&s3"
echo "step_fall_ps_16_17 = $&s4"
let steps = rise[1,31] - rise[0,30]
let smax = vecmax(steps)
let smin = vecmin(steps)
echo "step_rise_max_ps = $&smax"
echo "step_rise_min_ps = $&smin"
let below = rise[16] - rise[0]
let above = rise[31] - rise[16]
let belowb = riseb[16] - riseb[0]
let aboveb = riseb[31] - riseb[16]
echo "range_below_16_ps = $&below"
echo "range_above_16_ps = $&above"
echo "range_below_16_outb_ps = $&belowb"
echo "range_above_16_outb_ps = $&aboveb"
let skew = (fall - rise) - (fall[16] - rise[16])
let skewmax = vecmax(abs(skew))
let dmove = vecmax(duty) - vecmin(duty)
let d16pct = duty[16]
echo "fall_less_rise_move_ps = $&skewmax"
echo "duty_out_pct_16 = $&d16pct"
echo "duty_out_move_pct = $&dmove"

let idd = -1
meas tran idd avg i(vmeas) from=39.6n to=40.6n > /dev/null
if idd < 0
  echo "error: qdelay current not measured"
  set failed = 1
end
let power = idd*vsupply*1e3
echo "power_mw_16 = $&power"
echo "monotonic = $monotonic"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
