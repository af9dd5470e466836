c2c bench: duty cycle, delay and current from 1.75 to 2.25 GHz
.include header.spice
.include ../../ip/c2c.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin=2000
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_c2c 0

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

* device under test
ic2c vdd_c2c ib 25u
xdut inp inn out outb ib vdd_c2c 0 c2c

* corrector input, tspc gate and wire
xl1 l1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xl2 l1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xl3 l2 outb 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xl4 l2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xl5 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xl6 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
cwout out 0 10f
cwoutb outb 0 10f

.control
set num_threads=1
set failed = 0
set switches = 1

foreach f 1750 2000 2250
  alterparam fin = $f
  reset
  tran 1p 6n 0 5p

  let vsupply = v(vdd)[0]
  let vin = v(inp) - v(inn)
  let vo = v(out) - vsupply/2
  let vob = v(outb) - vsupply/2

  * edges after the start-up
  let r0 = -1
  let f0 = -1
  let r1 = -1
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let ti = -1
  let tf = -1
  meas tran r0 when vo=0 rise=1 td=3n
  meas tran f0 when vo=0 fall=1 td=$&r0
  meas tran r1 when vo=0 rise=1 td=$&f0
  meas tran b0 when vob=0 rise=1 td=3n
  meas tran b1 when vob=0 fall=1 td=$&b0
  meas tran b2 when vob=0 rise=1 td=$&b1
  meas tran ti when vin=0 rise=1 td=3n
  meas tran tf when vin=0 fall=1 td=$&ti
  meas tran tor when vo=0 rise=1 td=$&ti
  meas tran tof when vo=0 fall=1 td=$&tf
  if r0 < 0 or f0 < 0 or r1 < 0 or b0 < 0 or b1 < 0 or b2 < 0 or ti < 0 or tf < 0
    echo "error: c2c edges at $f MHz not found"
    set failed = 1
  end
  let duty = 100*(f0 - r0)/(r1 - r0)
  let dutyb = 100*(b1 - b0)/(b2 - b0)
  let delay_rise = (tor - ti)*1e12
  let delay_fall = (tof - tf)*1e12

  * current over two cycles, bias included
  let tstart = 3n
  let tend = 3n + 2e-6/$f
  let idd = -1
  meas tran idd avg i(vmeas) from=$&tstart to=$&tend
  if idd < 0
    echo "error: c2c current at $f MHz not measured"
    set failed = 1
  end
  let power = idd*vsupply*1e3

  if duty < 40 or duty > 60 or dutyb < 40 or dutyb > 60
    set switches = 0
  end

  echo "duty_out_pct_$f = $&duty"
  echo "duty_outb_pct_$f = $&dutyb"
  echo "delay_rise_ps_$f = $&delay_rise"
  echo "delay_fall_ps_$f = $&delay_fall"
  echo "power_mw_$f = $&power"
end

if $failed = 1
  set switches = 0
end
echo "switches = $switches"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
