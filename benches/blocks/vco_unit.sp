vco bank unit bench: differential capacitance and q of one unit at 4 ghz, on and off

.include header.spice
.include ../../ip/vco_bank.sp

.param vcm=0.8 on=1

vtp tp 0 dc {vcm} ac 0.5
vtn tn 0 dc {vcm} ac 0.5 180
vgate gate 0 {on*vdd}
vbias bias 0 {(1-on)*vdd}
xunit tp tn gate bias 0 vco_bank_unit

.control
set num_threads=1

foreach state 1 0
  let c_$state = 0
  let q_$state = 0
end

foreach state 1 0
  alterparam on = $state
  reset
  ac lin 1 4e9 4e9
  let y = i(vtp)
  let c = -imag(y)/(2*pi*4e9)*1e15
  let q = imag(y)/real(y)
  let c_$state = c
  let q_$state = q
end
let step = c_1 - c_0
echo "c_on_ff = $&c_1"
echo "q_on = $&q_1"
echo "c_off_ff = $&c_0"
echo "q_off = $&q_0"
echo "step_ff = $&step"
if step <= 0
  echo "error: the unit gives no step"
  quit 1
end
quit 0
.endc
.end
