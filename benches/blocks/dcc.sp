dcc bench: converter into corrector, each code counted from 0 to 31 with the other held at 16
.include header.spice
.include ../../ip/c2c.sp
.include ../../ip/dcc.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin=2000
.param settle=7n
.param hold=2n
.param sweep=0
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_dcc 0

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

* The counted code steps once every hold from the end of the settling time, bit k a pulse of
* period 2^(k+1) holds. sweep 0 counts trim, sweep 1 counts trimb, and the other code sits at 16.
vc4 count4 0 pulse(0 {vdd} {settle+16*hold} 20p 20p {16*hold-20p} {32*hold})
vc3 count3 0 pulse(0 {vdd} {settle+8*hold} 20p 20p {8*hold-20p} {16*hold})
vc2 count2 0 pulse(0 {vdd} {settle+4*hold} 20p 20p {4*hold-20p} {8*hold})
vc1 count1 0 pulse(0 {vdd} {settle+2*hold} 20p 20p {2*hold-20p} {4*hold})
vc0 count0 0 pulse(0 {vdd} {settle+hold} 20p 20p {hold-20p} {2*hold})
bt4 trim4 0 v={sweep == 0 ? v(count4) : vdd}
bt3 trim3 0 v={sweep == 0 ? v(count3) : 0}
bt2 trim2 0 v={sweep == 0 ? v(count2) : 0}
bt1 trim1 0 v={sweep == 0 ? v(count1) : 0}
bt0 trim0 0 v={sweep == 0 ? v(count0) : 0}
btb4 trimb4 0 v={sweep == 1 ? v(count4) : vdd}
btb3 trimb3 0 v={sweep == 1 ? v(count3) : 0}
btb2 trimb2 0 v={sweep == 1 ? v(count2) : 0}
btb1 trimb1 0 v={sweep == 1 ? v(count1) : 0}
btb0 trimb0 0 v={sweep == 1 ? v(count0) : 0}

* device under test
xdut cin cinb trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 out outb vdd_dcc 0 dcc

* serializer clock inputs with wire
xlan la out 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlap la out vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xlbn lb outb 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xlbp lb outb vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
cwout out 0 25f
cwoutb outb 0 25f

* quadrature sensor gates on each output, a set stack and a reset inverter with its window inverter
xqsan 0 out 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xqran qra out 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xqrap qra out vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xqsbn 0 outb 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
xqrbn qrb outb 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={ad_of(4.6,1)} as={as_of(4.6,1)} pd={pd_of(4.6,1)} ps={ps_of(4.6,1)}
xqrbp qrb outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}

.control
set num_threads=1
set failed = 0
set trims = 1

* sweep 0 counts trim on out, sweep 1 counts trimb on outb
foreach path 0 1
  alterparam sweep = $path
  reset
  tran 1p 71n 0 2p

  let vsupply = v(vdd)[0]
  if $path = 0
    let vi = v(cin) - vsupply/2
    let vo = v(out) - vsupply/2
    let vother = v(outb) - vsupply/2
    set name = out
    set other = outb
  else
    let vi = v(cinb) - vsupply/2
    let vo = v(outb) - vsupply/2
    let vother = v(out) - vsupply/2
    set name = outb
    set other = out
  end

  let dmin = 100
  let dmax = 0
  let rmin = 1e6
  let rmax = 0
  let omin = 100
  let omax = 0
  let stepmax = 0
  let last = 0
  let c = 0
  * the first cycle after each code change is skipped, so a node left over from the last code
  * shows only if it lasts
  while c < 32
    let td = 7n + c*2n + 0.6n
    let ci = -1
    let r0 = -1
    let f0 = -1
    let r1 = -1
    let q0 = -1
    let q1 = -1
    let q2 = -1
    meas tran ci when vi=0 rise=1 td=$&td > /dev/null
    meas tran r0 when vo=0 rise=1 td=$&ci > /dev/null
    meas tran f0 when vo=0 fall=1 td=$&r0 > /dev/null
    meas tran r1 when vo=0 rise=1 td=$&f0 > /dev/null
    meas tran q0 when vother=0 rise=1 td=$&td > /dev/null
    meas tran q1 when vother=0 fall=1 td=$&q0 > /dev/null
    meas tran q2 when vother=0 rise=1 td=$&q1 > /dev/null
    if ci < 0 or r0 < 0 or f0 < 0 or r1 < 0 or q0 < 0 or q1 < 0 or q2 < 0
      echo "error: edges of $name at code $&c not found"
      set failed = 1
    end
    if r1 > 7n + (c + 1)*2n
      echo "error: cycle of $name at code $&c runs into the next code"
      set failed = 1
    end
    let duty = 100*(f0 - r0)/(r1 - r0)
    let dother = 100*(q1 - q0)/(q2 - q0)
    let rise = (r0 - ci)*1e12
    let dmin = min(dmin, duty)
    let dmax = max(dmax, duty)
    let rmin = min(rmin, rise)
    let rmax = max(rmax, rise)
    let omin = min(omin, dother)
    let omax = max(omax, dother)
    if c > 0
      let step = duty - last
      let stepmax = max(stepmax, step)
      if step < 0
        set trims = 0
      end
    end
    echo "code_duty_{$name}_pct_$&c = $&duty"
    if c = 15 or c = 17
      echo "duty_{$name}_pct_$&c = $&duty"
    end
    if c = 16
      let step = duty - last
      echo "duty_{$name}_pct_16 = $&duty"
      echo "step_{$name}_pct_15_16 = $&step"
    end
    if c = 17
      let step = duty - last
      echo "step_{$name}_pct_16_17 = $&step"
    end
    let last = duty
    let c = c + 1
  end

  let orange = omax - omin
  let rrange = rmax - rmin
  echo "duty_{$name}_pct_0 = $&dmin"
  echo "duty_{$name}_pct_31 = $&dmax"
  echo "step_{$name}_max_pct = $&stepmax"
  echo "rise_{$name}_ps_min = $&rmin"
  echo "rise_{$name}_ps_max = $&rmax"
  echo "rise_{$name}_move_ps = $&rrange"
  echo "duty_{$other}_move_pct = $&orange"

  * current over two cycles at code 16, output loads charged from the corrector supply
  if $path = 0
    let idd = -1
    meas tran idd avg i(vmeas) from=39.6n to=40.6n > /dev/null
    if idd < 0
      echo "error: dcc current not measured"
      set failed = 1
    end
    let power = idd*vsupply*1e3
    echo "power_mw_16 = $&power"
  end
end

if $failed = 1
  set trims = 0
end
echo "trims = $trims"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
