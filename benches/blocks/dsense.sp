dsense bench: decision for a 2 GHz clock at 49.5 % and 50.5 % duty cycle
.include header.spice
.include ../../ip/dsense.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param duty=0.495
.param period=500p
.param edge=20p
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_sense 0

* clock under test, symmetric edges so its average is exactly duty times vdd
vck src 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
rsrc src out 200
cwout out 0 25f

* control clock through a kit inverter
vctl ctlb 0 pulse({vdd} 0 8n 100p 100p 7.9n 16n)
xcn clk ctlb 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xcp clk ctlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}

* device under test
xdut out clk hi vdd_sense 0 dsense
cwhi hi 0 5f

* averages start from their steady state
.ic v(xdut.a1)={duty*vdd} v(xdut.avg)={duty*vdd} v(xdut.r1)={vdd/2} v(xdut.ref)={vdd/2}

.control
set num_threads=1
set failed = 0
set decides = 1

foreach d 495 505
  alterparam duty = $d/1000
  reset
  tran 5p 26n 0 5p

  let vsupply = v(vdd)[0]
  let dmeas = -1
  let hi1 = -1
  let hi2 = -1
  let diff0 = -1
  let diff1 = -1
  let idd = -1
  let vo = v(out) - vsupply/2
  meas tran ra when vo=0 rise=1 td=20n
  meas tran fa when vo=0 fall=1 td=$&ra
  meas tran rb when vo=0 rise=1 td=$&fa
  meas tran hi1 find v(hi) at=15.5n
  meas tran hi2 find v(hi) at=25.5n
  let vd = v(xdut.avg) - v(xdut.ref)
  meas tran diff0 find vd at=23.9n
  meas tran diffmin min vd from=24n to=25n
  meas tran diffmax max vd from=24n to=25n
  meas tran idd avg i(vmeas) from=8n to=24n
  if hi1 < 0 or hi2 < 0 or idd < 0
    echo "error: dsense decision at duty $d not measured"
    set failed = 1
  end
  let dmeas = 100*(fa - ra)/(rb - ra)
  let decision = 0
  let decision1 = 0
  if hi2 > vsupply/2
    let decision = 1
  end
  if hi1 > vsupply/2
    let decision1 = 1
  end
  let offset_mv = diff0*1e3
  let kick_mv = 1e3*(diffmax - diffmin)
  let power = idd*vsupply*1e6

  * 49.5 % must read low and 50.5 % high, on both decisions
  let expect = 0
  if $d > 500
    let expect = 1
  end
  if decision <> expect or decision1 <> expect
    set decides = 0
  end

  echo "duty_in_pct_$d = $&dmeas"
  echo "avg_minus_ref_mv_$d = $&offset_mv"
  echo "hi_first_$d = $&decision1"
  echo "hi_second_$d = $&decision"
  echo "kickback_mv_$d = $&kick_mv"
  echo "power_uw_$d = $&power"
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
