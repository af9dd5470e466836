varactor bench: small-signal c-v and q of one varactor unit at 4 ghz

.include header.spice
.include ../../ip/vco_var.sp

* gates at the tank common mode of band 16 at tt
.param vcm=0.87 vc=0.85 tank=1

* the tank drive is differential, the vctrl drive sees the load on the filter
vtp tp 0 dc {vcm} ac {0.5*tank}
vtn tn 0 dc {vcm} ac {0.5*tank} 180
vctrl vctrl 0 dc {vc} ac {1-tank}
xvar tp tn vctrl 0 vco_var

.control
set num_threads=1

* differential capacitance and q at each control voltage
let cdiff = vector(9)
let qdiff = vector(9)
let k = 0
foreach vtag 045 055 065 075 085 095 105 115 125
  let vcval = $vtag/100
  alterparam vc = $&vcval
  reset
  ac lin 1 4e9 4e9
  let y = i(vtp)
  let c = -imag(y)/(2*pi*4e9)*1e15
  let q = imag(y)/real(y)
  let cdiff[k] = c
  let qdiff[k] = q
  echo "c_ff_v$vtag = $&c"
  echo "q_v$vtag = $&q"
  let k = k + 1
end

* capacitance on vctrl, both sides of the unit with the tank held
alterparam tank = 0
foreach vtag 045 085 125
  let vcval = $vtag/100
  alterparam vc = $&vcval
  reset
  ac lin 1 4e9 4e9
  let c = -imag(i(vctrl))/(2*pi*4e9)*1e15
  echo "c_vctrl_ff_v$vtag = $&c"
end

* the curve must fall over the whole range, with no inversion turn-up
let rises = 0
let k = 1
while k < 9
  if cdiff[k] >= cdiff[k-1]
    let rises = rises + 1
  end
  let k = k + 1
end
let ratio = cdiff[0]/cdiff[8]
let qmin = vecmin(qdiff)
echo "c_ratio = $&ratio"
echo "q_min = $&qmin"
echo "c_rises = $&rises"
if rises > 0
  echo "error: the c-v curve rises with vctrl"
  quit 1
end
quit 0
.endc
.end
