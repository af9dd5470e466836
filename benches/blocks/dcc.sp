dcc bench: converter into corrector, duty cycle of each output at its own code 0, 16 and 31 with the other at 16
.include header.spice
.include ../../ip/c2c.sp
.include ../../ip/dcc.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin=2000
.param code=16
.param codeb=16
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

* trim codes as static levels
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vtb4 trimb4 0 {vdd*(floor(codeb/16)-2*floor(codeb/32))}
vtb3 trimb3 0 {vdd*(floor(codeb/8)-2*floor(codeb/16))}
vtb2 trimb2 0 {vdd*(floor(codeb/4)-2*floor(codeb/8))}
vtb1 trimb1 0 {vdd*(floor(codeb/2)-2*floor(codeb/4))}
vtb0 trimb0 0 {vdd*(codeb-2*floor(codeb/2))}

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

.control
set num_threads=1
set failed = 0
set trims = 1

* path a (0) swept with trimb at 16, then path b (1) with trim at 16
foreach path 0 1
  set last = 0
  foreach c 0 16 31
    if $path = 0
      alterparam code = $c
      alterparam codeb = 16
    else
      alterparam code = 16
      alterparam codeb = $c
    end
    reset
    tran 1p 4.5n 0 5p

    let vsupply = v(vdd)[0]
    let vci = v(cin) - vsupply/2
    let vo = v(out) - vsupply/2
    let vob = v(outb) - vsupply/2

    * edges after the start-up
    let r0 = -1
    let f0 = -1
    let r1 = -1
    let b0 = -1
    let b1 = -1
    let b2 = -1
    let ci = -1
    let co = -1
    meas tran r0 when vo=0 rise=1 td=3n
    meas tran f0 when vo=0 fall=1 td=$&r0
    meas tran r1 when vo=0 rise=1 td=$&f0
    meas tran b0 when vob=0 rise=1 td=3n
    meas tran b1 when vob=0 fall=1 td=$&b0
    meas tran b2 when vob=0 rise=1 td=$&b1
    meas tran ci when vci=0 rise=1 td=3n
    meas tran co when vo=0 rise=1 td=$&ci
    if r0 < 0 or f0 < 0 or r1 < 0 or b0 < 0 or b1 < 0 or b2 < 0 or ci < 0 or co < 0
      echo "error: dcc edges at code $c of path $path not found"
      set failed = 1
    end
    let duty = 100*(f0 - r0)/(r1 - r0)
    let dutyb = 100*(b1 - b0)/(b2 - b0)
    let delay = (co - ci)*1e12

    * current over two cycles, output loads charged from the corrector supply
    let tstart = 3n
    let tend = 4n
    let idd = -1
    meas tran idd avg i(vmeas) from=$&tstart to=$&tend
    if idd < 0
      echo "error: dcc current at code $c of path $path not measured"
      set failed = 1
    end
    let power = idd*vsupply*1e3

    if $path = 0
      let own = duty
      let other = dutyb
      echo "duty_out_pct_$c = $&duty"
      echo "duty_outb_at_trim_pct_$c = $&dutyb"
      echo "delay_rise_ps_$c = $&delay"
      echo "power_mw_$c = $&power"
    else
      let own = dutyb
      let other = duty
      echo "duty_outb_pct_$c = $&dutyb"
      echo "duty_out_at_trimb_pct_$c = $&duty"
    end

    * each output must rise with its own code
    if own < $last or own > 95 or other < 5 or other > 95
      set trims = 0
    end
    set last = "$&own"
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
