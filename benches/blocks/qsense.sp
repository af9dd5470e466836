qsense bench: decision for clk_q early and late by 1 and 3 ps, four 2 GHz clocks of unequal and equal duty cycle
.include header.spice
.include ../../ip/qsense.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param skew=1p
.param period=500p
.param edge=40p
.param start=100p
.param duty_i=0.49
.param duty_q=0.51
.param duty_ib=0.51
.param duty_qb=0.49
* mean of each latch output below vdd times its share outside the interval, at tt
.param droop=0.061
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_sense 0

* Each clock comes from a kit inverter into a serializer input and wire. The inverter is wider than the
* corrector's output stage (5 and 11.5 um), which the sensor's load slows to 52 ps rising at tt, so that the
* edges into the sensor are those of the outputs, 42 ps rising and 33 ps falling at tt.
* The source low time sets the duty cycle, the source falling edge the rising edge of the clock.
vsi si 0 pulse({vdd} 0 {start} {edge} {edge} {duty_i*period-edge} {period})
vsq sq 0 pulse({vdd} 0 {start+period/4+skew} {edge} {edge} {duty_q*period-edge} {period})
vsib sib 0 pulse({vdd} 0 {start+period/2} {edge} {edge} {duty_ib*period-edge} {period})
vsqb sqb 0 pulse({vdd} 0 {start+3*period/4} {edge} {edge} {duty_qb*period-edge} {period})

xdin_i clk_i si 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xdip_i clk_i si vdd vdd sky130_fd_pr__pfet_01v8 w=14 nf=4 l=0.15
+ ad={ad_of(14,4)} as={as_of(14,4)} pd={pd_of(14,4)} ps={ps_of(14,4)}
xdin_q clk_q sq 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xdip_q clk_q sq vdd vdd sky130_fd_pr__pfet_01v8 w=14 nf=4 l=0.15
+ ad={ad_of(14,4)} as={as_of(14,4)} pd={pd_of(14,4)} ps={ps_of(14,4)}
xdin_ib clk_ib sib 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xdip_ib clk_ib sib vdd vdd sky130_fd_pr__pfet_01v8 w=14 nf=4 l=0.15
+ ad={ad_of(14,4)} as={as_of(14,4)} pd={pd_of(14,4)} ps={ps_of(14,4)}
xdin_qb clk_qb sqb 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xdip_qb clk_qb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=14 nf=4 l=0.15
+ ad={ad_of(14,4)} as={as_of(14,4)} pd={pd_of(14,4)} ps={ps_of(14,4)}

* serializer clock inputs with wire
xlin_i la_i clk_i 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlip_i la_i clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xlin_q la_q clk_q 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlip_q la_q clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xlin_ib la_ib clk_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlip_ib la_ib clk_ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xlin_qb la_qb clk_qb 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlip_qb la_qb clk_qb vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
cw_i clk_i 0 25f
cw_q clk_q 0 25f
cw_ib clk_ib 0 25f
cw_qb clk_qb 0 25f

* control clock through a kit inverter
vctl ctlb 0 pulse({vdd} 0 8n 100p 100p 7.9n 16n)
xcn clk ctlb 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xcp clk ctlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}

* device under test
xdut clk_i clk_q clk_ib clk_qb clk quad_hi vdd_sense 0 qsense
cwhi quad_hi 0 5f

* averages start from their steady state
.param mean_a={vdd*(0.75-skew/period-droop)}
.param mean_b={vdd*(0.75+skew/period-droop)}
.ic v(xdut.a1_a)={mean_a} v(xdut.avg_a)={mean_a} v(xdut.xra1_a.x0.rb)={mean_a} v(xdut.xra2_a.x0.rb)={mean_a}
.ic v(xdut.a1_b)={mean_b} v(xdut.avg_b)={mean_b} v(xdut.xra1_b.x0.rb)={mean_b} v(xdut.xra2_b.x0.rb)={mean_b}

.control
set num_threads=1
set failed = 0
set decides = 1

* the last two runs repeat 1 ps early and late with every duty cycle at 50 %
let run = 0
set suffix = ""
foreach s -3 -1 1 3 -1 1
  let run = run + 1
  if run = 5
    alterparam duty_i = 0.5
    alterparam duty_q = 0.5
    alterparam duty_ib = 0.5
    alterparam duty_qb = 0.5
    set suffix = _equal_duty
  end
  alterparam skew = $s*1e-12
  reset
  tran 5p 26n 0 5p

  let vsupply = v(vdd)[0]
  let hi1 = -1
  let hi2 = -1
  let diff = -1
  let idd = -1
  let mean_a = -1
  let mean_b = -1
  meas tran hi1 find v(quad_hi) at=15.5n
  meas tran hi2 find v(quad_hi) at=25.5n
  let vd = v(xdut.avg_b) - v(xdut.avg_a)
  meas tran diff find vd at=23.9n
  meas tran mean_a avg v(xdut.off_a) from=21.1n to=23.1n
  meas tran mean_b avg v(xdut.off_b) from=21.1n to=23.1n
  meas tran idd avg i(vmeas) from=8n to=24n
  if hi1 < 0 or hi2 < 0 or idd < 0 or mean_a < 0 or mean_b < 0
    echo "error: qsense decision at skew $s ps not measured"
    set failed = 1
  end

  * edges of clk_q into the sensor, 20 to 80 %
  let rise = -1
  let fall = -1
  meas tran r20 when v(clk_q)=0.2*vsupply rise=4
  meas tran r80 when v(clk_q)=0.8*vsupply rise=4
  meas tran f80 when v(clk_q)=0.8*vsupply fall=4
  meas tran f20 when v(clk_q)=0.2*vsupply fall=4
  let rise = 1e12*(r80 - r20)
  let fall = 1e12*(f20 - f80)

  let decision1 = 0
  let decision2 = 0
  if hi1 > vsupply/2
    let decision1 = 1
  end
  if hi2 > vsupply/2
    let decision2 = 1
  end
  let expect = 0
  if $s > 0
    let expect = 1
  end
  if decision1 <> expect or decision2 <> expect
    set decides = 0
  end
  let diff_mv = 1e3*diff
  let mean_mv = 1e3*(mean_b - mean_a)
  let power = idd*vsupply*1e6
  set tag = late_$s$suffix
  if $s < 0
    let early = -$s
    set tag = early_$&early$suffix
  end

  echo "avg_b_minus_avg_a_mv_$tag = $&diff_mv"
  echo "mean_b_minus_mean_a_mv_$tag = $&mean_mv"
  echo "quad_hi_first_$tag = $&decision1"
  echo "quad_hi_second_$tag = $&decision2"
  echo "power_uw_$tag = $&power"
  echo "clk_q_rise_ps_$tag = $&rise"
  echo "clk_q_fall_ps_$tag = $&fall"
end

if $failed = 1
  set decides = 0
end
echo "decides = $decides"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
