vco start-up bench: every band at the low end of the control range

.include header.spice
.include ../../coil/coil.sp
.include ../../ip/vco_core.sp
.include ../../ip/vco_bank.sp
.include ../../ip/vco_var.sp
.include ../../ip/vco_buf.sp
.include ../../ip/vco.sp

.param b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
xvco tp tn vctrl band4 band3 band2 band1 band0 op on ib_buf vdd 0 vco
xcoil tp tn 0 coil

* the varactors sit in accumulation at 0.45 v, where the tank loss is highest
vctrl vctrl 0 0.45
vband4 band4 0 {b4*vdd}
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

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
.save v(tp) v(tn) v(op)

.control
set num_threads=1

* a band passes when the tank holds 0.3 v differential peak and the
* buffer output 0.4 v peak to peak from 15 ns on
let amp = vector(32)
let swing = vector(32)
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
  meas tran vdmin min vd from=15n to=20n > /dev/null
  meas tran vdmax max vd from=15n to=20n > /dev/null
  meas tran opmax max v(op) from=15n to=20n > /dev/null
  meas tran opmin min v(op) from=15n to=20n > /dev/null
  let a = min(vdmax, -vdmin)
  let amp[$band] = a
  let swing[$band] = opmax - opmin
  if a < 0.3 or opmax - opmin < 0.4
    echo "error: band $band did not start, tank $&a v, buffer $&swing[$band] v"
    let failures = failures + 1
  end
end

setplot const
let amp_min = vecmin(amp)
let swing_min = vecmin(swing)
let amp_max = vecmax(amp)
echo "startup_amp_min_v = $&amp_min"
echo "startup_amp_max_v = $&amp_max"
echo "startup_op_swing_min_v = $&swing_min"
echo "startup_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end
