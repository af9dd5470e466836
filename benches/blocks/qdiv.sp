qdiv bench: divide, quadrature spacing, swing and current from 3.5 to 5.2 GHz
.include header.spice
.include ../../ip/qdiv.sp
.include ../../ip/c2c.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fclk=4000
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_div 0

* clock source, a cml stage like the oscillator buffer
vgp gp 0 sin(1.1 0.4 {fclk*1e6} 0 0 0)
vgn gn 0 sin(1.1 0.4 {fclk*1e6} 0 0 180)
ibuf vdd bbuf 50u
xbufd bbuf bbuf 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xbuft btail bbuf 0 0 sky130_fd_pr__nfet_01v8 w=23 nf=6 l=0.5
+ ad={ad_of(23,6)} as={as_of(23,6)} pd={pd_of(23,6)} ps={ps_of(23,6)}
xbufp cn gp btail 0 sky130_fd_pr__nfet_01v8 w=20 nf=5 l=0.15
+ ad={ad_of(20,5)} as={as_of(20,5)} pd={pd_of(20,5)} ps={ps_of(20,5)}
xbufn cp gn btail 0 sky130_fd_pr__nfet_01v8 w=20 nf=5 l=0.15
+ ad={ad_of(20,5)} as={as_of(20,5)} pd={pd_of(20,5)} ps={ps_of(20,5)}
xbufrp vdd cp 0 sky130_fd_pr__res_high_po_2p85 l=2.6
xbufrn vdd cn 0 sky130_fd_pr__res_high_po_2p85 l=2.6
cwcp cp 0 10f
cwcn cn 0 10f

* device under test
idiv vdd_div ib_div 50u
xdut cp cn ip in qp qn ib_div vdd_div 0 qdiv

* two converters as the load, each with its corrector input, tspc gate and wire
ic2ci vdd ibci 25u
ic2cq vdd ibcq 25u
xc2ci ip in iout ioutb ibci vdd 0 c2c
xc2cq qp qn qout qoutb ibcq vdd 0 c2c
xli1 il1 iout 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xli2 il1 iout vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xli3 il2 ioutb 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xli4 il2 ioutb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xli5 0 iout 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xli6 vdd iout vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xlq1 ql1 qout 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xlq2 ql1 qout vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xlq3 ql2 qoutb 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xlq4 ql2 qoutb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 nf=1 l=0.15
+ ad={ad_of(2.5,1)} as={as_of(2.5,1)} pd={pd_of(2.5,1)} ps={ps_of(2.5,1)}
xlq5 0 qout 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xlq6 vdd qout vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
cwi1 iout 0 10f
cwi2 ioutb 0 10f
cwq1 qout 0 10f
cwq2 qoutb 0 10f
cwip ip 0 10f
cwin in 0 10f
cwqp qp 0 10f
cwqn qn 0 10f

* A noiseless simulation holds the symmetric loop at its balance point, so start it off balance.
.ic v(ip)={vdd} v(in)={vdd-0.5} v(qp)={vdd} v(qn)={vdd-0.5}

.control
set num_threads=1
set failed = 0
set divides = 1

foreach f 3500 4000 4500 5200
  alterparam fclk = $f
  reset
  tran 1p 7n 0 4p

  let tclk = 1e-6/$f
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)

  * edges after the start-up
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t0 when vi=0 rise=1 td=4n
  meas tran t1 when vq=0 cross=1 td=$&t0
  meas tran t2 when vi=0 fall=1 td=$&t0
  meas tran t3 when vq=0 cross=1 td=$&t2
  meas tran t4 when vi=0 rise=1 td=$&t2
  if t0 < 0 or t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0
    echo "error: qdiv edges at $f MHz not found"
    set failed = 1
  end

  * ratio and quadrature spacing
  let tout = t4 - t0
  let ratio = tout/tclk
  let quarter = tout/4
  let e1 = abs(t1 - t0 - quarter)
  let e2 = abs(t2 - t1 - quarter)
  let e3 = abs(t3 - t2 - quarter)
  let e4 = abs(t4 - t3 - quarter)
  let iqerr = e1
  if e2 > iqerr
    let iqerr = e2
  end
  if e3 > iqerr
    let iqerr = e3
  end
  if e4 > iqerr
    let iqerr = e4
  end

  * swing and current over whole output cycles
  let tstart = 4n
  let tend = 4n + 2*tout
  let vmax = -1
  let vmin = -1
  let idd = -1
  meas tran vmax max v(ip) from=$&tstart to=$&tend
  meas tran vmin min v(ip) from=$&tstart to=$&tend
  meas tran vqmax max v(qp) from=$&tstart to=$&tend
  meas tran vqmin min v(qp) from=$&tstart to=$&tend
  meas tran idd avg i(vmeas) from=$&tstart to=$&tend
  meas tran cpmax max v(cp) from=$&tstart to=$&tend
  meas tran cpmin min v(cp) from=$&tstart to=$&tend
  if vmax < 0 or vmin < 0 or idd < 0
    echo "error: qdiv swing or current at $f MHz not measured"
    set failed = 1
  end
  let swing = vmax - vmin
  let qswing = vqmax - vqmin
  let clkswing = cpmax - cpmin
  let itotal = idd + 50e-6
  let vsupply = v(vdd)[0]
  let current = itotal*1e3
  let power = itotal*vsupply*1e3
  let iqps = iqerr*1e12

  * converter duty cycle, as a check of the load
  let vco = v(iout) - vsupply/2
  let c0 = -1
  let c1 = -1
  let c2 = -1
  meas tran c0 when vco=0 rise=1 td=4n
  meas tran c1 when vco=0 fall=1 td=$&c0
  meas tran c2 when vco=0 rise=1 td=$&c1
  let cduty = 100*(c1 - c0)/(c2 - c0)

  * a divider stuck at balance still crosses zero now and then, so judge swing as well as ratio
  if abs(ratio - 2) > 0.01 or swing < 0.2 or qswing < 0.2
    set divides = 0
  end

  echo "ratio_$f = $&ratio"
  echo "iq_error_ps_$f = $&iqps"
  echo "clock_swing_v_$f = $&clkswing"
  echo "swing_i_v_$f = $&swing"
  echo "swing_q_v_$f = $&qswing"
  echo "low_i_v_$f = $&vmin"
  echo "current_ma_$f = $&current"
  echo "power_mw_$f = $&power"
  echo "c2c_duty_pct_$f = $&cduty"
end

echo "divides = $divides"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
