pfd: pulse widths against phase offset, frequency detection
.include header.spice
.include ../../ip/pfd.sp
.include ../../ip/cp.sp

.param off_ps=0 fb_per_ps=8000
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* reference and feedback clocks, 100 ps edges through 100 ohm into kit inverters
* sized like the final inverters of the reference buffer and the static divider
vref src_ref 0 pulse({vdd} 0 8n 100p 100p 3.9n 8n)
rref src_ref drv_ref 100
xdref_n ref drv_ref 0 0 pfd_nfet w=2 l=0.15
xdref_p ref drv_ref vdd vdd pfd_pfet w=4 l=0.15
cw_ref ref 0 15f
vfb src_fb 0 pulse({vdd} 0 {8n+off_ps*1p} 100p 100p {fb_per_ps*0.5p-100p} {fb_per_ps*1p})
rfb src_fb drv_fb 100
xdfb_n fb drv_fb 0 0 pfd_nfet w=2 l=0.15
xdfb_p fb drv_fb vdd vdd pfd_pfet w=4 l=0.15
cw_fb fb 0 15f

xpfd ref fb up upb dn dnb vdd 0 pfd

* the pump's switch and cancellation gates on each pair, channels held near mid-range vctrl
vchan chan 0 0.85
.subckt switch_gates on onb chan vdd
xon_n chan on chan 0 cp_nfet_lvt w=6 l=0.15
xon_p chan on chan vdd cp_pfet_lvt w=24 l=0.35
xon_c chan on chan vdd cp_pfet_lvt w=12 l=0.35
xonb_p chan onb chan vdd cp_pfet_lvt w=24 l=0.35
xonb_n chan onb chan 0 cp_nfet_lvt w=6 l=0.15
xonb_c chan onb chan 0 cp_nfet_lvt w=3 l=0.15
cw_on on 0 5f
cw_onb onb 0 5f
.ends switch_gates
xgates_up up upb chan vdd switch_gates
xgates_dn dn dnb chan vdd switch_gates

.control
set num_threads=1
set failed=0
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)
let vmid = vsup/2

* widths in the third reference cycle, offset is the feedback delay
foreach off 0 50 -50 100 -100 200 -200 1000 -1000 7000 -7000
  if $off < 0
    set side = early
  else
    set side = late
  end
  let mag_vec = abs($off)
  set mag = $&mag_vec
  alterparam off_ps=$off
  reset
  tran 1p 40n 0 5p
  let w_ur = -1
  let w_uf = -1
  let w_dr = -1
  let w_df = -1
  let w_ubf = -1
  let w_ubr = -1
  let t_ref = -1
  let t_fb = -1
  meas tran t_ref when v(ref)=$&vmid rise=3
  let t_win = t_ref - 7.5e-9
  let t_look = t_ref + $off*1e-12 - 2e-9
  meas tran t_fb when v(fb)=$&vmid rise=1 td=$&t_look
  meas tran w_ur when v(up)=$&vmid rise=1 td=$&t_win
  meas tran w_uf when v(up)=$&vmid fall=1 td=$&w_ur
  meas tran w_dr when v(dn)=$&vmid rise=1 td=$&t_win
  meas tran w_df when v(dn)=$&vmid fall=1 td=$&w_dr
  let t_back = w_ur - 200e-12
  meas tran w_ubf when v(upb)=$&vmid fall=1 td=$&t_back
  meas tran w_ubr when v(upb)=$&vmid rise=1 td=$&w_ubf
  if t_ref < 0 | t_fb < 0 | w_ur < 0 | w_uf < 0 | w_dr < 0 | w_df < 0 | w_ubf < 0 | w_ubr < 0
    echo "error: a measure failed, feedback $side by $mag ps"
    set failed=1
  end
  let up_width = (w_uf - w_ur)*1e12
  let dn_width = (w_df - w_dr)*1e12
  let diff = up_width - dn_width
  let offset_at_pins = (t_fb - t_ref)*1e12
  let skew_rise = (w_ubf - w_ur)*1e12
  let skew_fall = (w_ubr - w_uf)*1e12
  echo "offset_ps_fb_$side$mag = $&offset_at_pins"
  echo "up_width_ps_fb_$side$mag = $&up_width"
  echo "dn_width_ps_fb_$side$mag = $&dn_width"
  echo "up_less_dn_ps_fb_$side$mag = $&diff"
  if $mag = 0
    echo "up_upb_skew_rise_ps = $&skew_rise"
    echo "up_upb_skew_fall_ps = $&skew_fall"
    let i_avg = 1
    meas tran i_avg avg i(vdd) from=16n to=40n
    if i_avg > 0
      echo "error: supply measure failed"
      set failed=1
    end
    let power_uw = -i_avg*vsup*1e6
    echo "power_uw_zero_offset = $&power_uw"
  end
  set diff_$side$mag = "$&diff"
  set pin_$side$mag = "$&offset_at_pins"
  destroy all
end

* gain around zero from the pin offsets, in ps of up less dn per ps
let gain_200 = ($diff_late200 - $diff_early200)/($pin_late200 - $pin_early200)
let gain_50 = ($diff_late50 - $diff_early50)/($pin_late50 - $pin_early50)
echo "gain_pm200ps = $&gain_200"
echo "gain_pm50ps = $&gain_50"

* frequency detection, feedback 4 % slow then 4 % fast, share of time with up or dn high
foreach per 8333 7692
  alterparam off_ps=0
  alterparam fb_per_ps=$per
  reset
  tran 1p 400n 0 10p
  let up_avg = -1
  let dn_avg = -1
  meas tran up_avg avg v(up) from=8n to=400n
  meas tran dn_avg avg v(dn) from=8n to=400n
  if up_avg < 0 | dn_avg < 0
    echo "error: a measure failed, feedback period $per ps"
    set failed=1
  end
  let up_share = up_avg/vsup
  let dn_share = dn_avg/vsup
  echo "up_share_fb_period$per = $&up_share"
  echo "dn_share_fb_period$per = $&dn_share"
  destroy all
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
