lpf block bench: r1, c1 and c2 from the impedance seen at vctrl
.include header.spice
.include ../../ip/lpf.sp

vdd vdd 0 {vdd}
iprobe 0 vctrl dc 0 ac 1
Xfilter vctrl 0 lpf
* dc path for the operating point only
rdc vctrl 0 1g

.control
set num_threads=1
ac dec 10 100 10g
let y = 1 / v(vctrl)
let ceff = imag(y) / (2 * pi * frequency)
let geff = real(y)
let ctotal = -1
meas ac ctotal find ceff at=10k
let yhigh = -1
meas ac yhigh find geff at=1g
let chigh = -1
meas ac chigh find ceff at=1g
if ctotal < 0 or yhigh < 0 or chigh < 0
  echo "error: filter measure failed"
  quit 1
end
let r1_kohm = 1e-3 / yhigh
let c2_pf = chigh * 1e12
let c1_pf = (ctotal - chigh) * 1e12
let zero_mhz = 1 / (2 * pi * r1_kohm * 1e3 * c1_pf * 1e-12) * 1e-6
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_mim_pf = $&c2_pf"
echo "zero_mhz = $&zero_mhz"
* within the corners' resistor and mim spread of the 15 kohm and 44 pf design
let filters = (r1_kohm gt 10.5) * (r1_kohm lt 19.5) * (c1_pf gt 37) * (c1_pf lt 51)
echo "filters = $&filters"
quit 0
.endc
.end
