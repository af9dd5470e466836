vco start-up bench: every band at the low end of the control range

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

.param b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
xvco tp tn vctrl band4 band3 band2 band1 band0 op on ib_buf vdd 0 vco
xcoil tp tn 0 coil

* the varactors hold their largest capacitance and lowest q at 0.45 v
vctrl vctrl 0 0.45
vband4 band4 0 {b4*vdd}
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

vaux aux 0 {vdd}
ibuf aux ib_buf 50u
xload op on aux 0 clock_load
cwop op 0 15f
cwon on 0 15f

* start-up kick, 20 fc into tp
ikick 0 tp pulse(0 200u 0 10p 10p 100p 1)

.option method=trap
.save v(tp) v(tn) v(op)

.control
set num_threads=1

* a band passes when the tank holds 0.3 v differential peak and the
* buffer output 0.4 v peak to peak from 15 ns on
let amp = vector(32)
let swing = vector(32)
let rise = vector(32)
let failures = 0

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($band/16)
  let bit3 = floor($band/8) - 2*floor($band/16)
  let bit2 = floor($band/4) - 2*floor($band/8)
  let bit1 = floor($band/2) - 2*floor($band/4)
  let bit0 = $band - 2*floor($band/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 5p 20n 0 5p

  let vd = v(tp) - v(tn)
  let vdmin = 1
  let vdmax = -1
  let opmax = -1
  let opmin = 9
  let t300 = 99n
  meas tran vdmin min vd from=15n to=20n > /dev/null
  meas tran vdmax max vd from=15n to=20n > /dev/null
  meas tran opmax max v(op) from=15n to=20n > /dev/null
  meas tran opmin min v(op) from=15n to=20n > /dev/null
  meas tran t300 when vd=0.3 rise=1 > /dev/null
  let a = min(vdmax, -vdmin)
  let amp[$band] = a
  let swing[$band] = opmax - opmin
  let rise[$band] = t300
  if a < 0.3 or opmax - opmin < 0.4
    echo "error: band $band did not start, tank $&a v, buffer $&swing[$band] v"
    let failures = failures + 1
  end
end

setplot const
let amp_min = vecmin(amp)
let amp_max = vecmax(amp)
let swing_min = vecmin(swing)
let rise_max = vecmax(rise)*1e9
echo "startup_amp_min_v = $&amp_min"
echo "startup_amp_max_v = $&amp_max"
echo "startup_op_swing_min_v = $&swing_min"
echo "startup_time_max_ns = $&rise_max"
echo "startup_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
