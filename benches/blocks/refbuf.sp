refbuf: reference delay, control clock frequency and supply current
.include header.spice
.include ../../ip/refbuf.sp

.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vam vdd vdd_ref 0

* 125 MHz reference, 100 ps edges from a 50 ohm source
vsrc src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rsrc src ref_in 50
cw_ref_in ref_in 0 10f

xrefbuf ref_in ref clk_ctl vdd_ref 0 refbuf

* detector input: two nand3 clock inputs as kit devices, and the wire
xlref_n refl ref 0 0 refbuf_nfet w=3 l=0.15
xlref_p refl ref vdd vdd refbuf_pfet w=2 l=0.15
cw_ref ref 0 15f

* controller and sensor clock inputs as one kit inverter, and the wire
xlclk_n clkl clk_ctl 0 0 refbuf_nfet w=2 l=0.15
xlclk_p clkl clk_ctl vdd vdd refbuf_pfet w=4 l=0.15
cw_clk_ctl clk_ctl 0 30f

.control
set num_threads=1
set failed=0
let vmid = vsup/2
tran 1p 90n 0 5p

* reference delay in the fourth cycle
let t_in_r = -1
let t_in_f = -1
let t_ref_r = -1
let t_ref_f = -1
meas tran t_in_r when v(ref_in)=$&vmid rise=4
meas tran t_in_f when v(ref_in)=$&vmid fall=4
meas tran t_ref_r when v(ref)=$&vmid rise=1 td=$&t_in_r
meas tran t_ref_f when v(ref)=$&vmid fall=1 td=$&t_in_f

* control clock over four periods
let t_c1 = -1
let t_c2 = -1
let t_cf = -1
meas tran t_c1 when v(clk_ctl)=$&vmid rise=1
meas tran t_c2 when v(clk_ctl)=$&vmid rise=5
meas tran t_cf when v(clk_ctl)=$&vmid fall=1 td=$&t_c1

* supply over the same four periods
let i_ref = -1
meas tran i_ref avg i(vam) from=$&t_c1 to=$&t_c2

if t_in_r < 0 | t_in_f < 0 | t_ref_r < 0 | t_ref_f < 0 | t_c1 < 0 | t_c2 < 0 | t_cf < 0 | i_ref < 0
  echo "error: a measure failed"
  set failed=1
end

let delay_rise = (t_ref_r - t_in_r)*1e12
let delay_fall = (t_ref_f - t_in_f)*1e12
let clk_ctl_mhz = 4/(t_c2 - t_c1)*1e-6
let clk_ctl_duty = (t_cf - t_c1)/(t_c2 - t_c1)*4
let power_mw = i_ref*vsup*1e3
echo "ref_delay_rise_ps = $&delay_rise"
echo "ref_delay_fall_ps = $&delay_fall"
echo "clk_ctl_mhz = $&clk_ctl_mhz"
echo "clk_ctl_duty = $&clk_ctl_duty"
echo "power_mw = $&power_mw"
let divides = (abs(clk_ctl_mhz - 62.5) lt 0.1) * (abs(clk_ctl_duty - 0.5) lt 0.05)
echo "divides = $&divides"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
