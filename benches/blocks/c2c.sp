c2c bench: duty cycle, delay and current from 1.75 to 2.25 GHz
.include header.spice
.include ../../ip/c2c.sp

.param fin=2000
.option method=trap

vdd vdd 0 {vdd}
vmeas vdd vdd_c2c 0

* cml source like the divider output, 0.5 V per side
vgp gp 0 sin(1.1 0.4 {fin*1e6} 0 0 0)
vgn gn 0 sin(1.1 0.4 {fin*1e6} 0 0 180)
isrc vdd bsrc 50u
xsrcd bsrc bsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrct stail bsrc 0 0 sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xsrcp inn gp stail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrcn inp gn stail 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrcrp vdd inp 0 sky130_fd_pr__res_high_po_2p85 l=2.0
xsrcrn vdd inn 0 sky130_fd_pr__res_high_po_2p85 l=2.0
cwinp inp 0 10f
cwinn inn 0 10f

* device under test
ic2c vdd_c2c ib 25u
xdut inp inn out outb ib vdd_c2c 0 c2c

* corrector input, tspc gate and wire
xl1 l1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 l1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xl3 l2 outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 l2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xl5 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwout out 0 10f
cwoutb outb 0 10f

.control
set num_threads=1
set failed = 0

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

  echo "duty_out_pct_$f = $&duty"
  echo "duty_outb_pct_$f = $&dutyb"
  echo "delay_rise_ps_$f = $&delay_rise"
  echo "delay_fall_ps_$f = $&delay_fall"
  echo "power_mw_$f = $&power"
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
