div4: tspc then static divide-by-four, driven at 1.7, 2.0 and 2.3 GHz
.include header.spice
.include ../../ip/div4_tspc.sp
.include ../../ip/div4_static.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin_mhz=2000
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vam_tspc vdd vdd_tspc 0
vam_static vdd vdd_static 0

* clock source, 40 ps edges through 100 ohm into a kit inverter
vclk src 0 pulse(0 {vdd} 0 40p 40p {0.5e-6/fin_mhz-40p} {1e-6/fin_mhz})
rclk src drv_in 100
xdrv_n in drv_in 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xdrv_p in drv_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
cw_in in 0 12f

* divider chain
xtspc in div500 vdd_tspc 0 div4_tspc
cw_div500 div500 0 10f
xstatic div500 fb vdd_static 0 div4_static

* feedback load: detector and controller inputs as one kit inverter, and the wire
xload_n fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xload_p fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
cw_fb fb 0 40f

.control
set num_threads=1
set failed=0
set divides=1
save v(in) v(div500) v(fb) v(xtspc.clk2) i(vam_tspc) i(vam_static)
let vmid = vsup/2

foreach mhz 1700 2000 2300
  alterparam fin_mhz=$mhz
  reset
  let tin = 1e-6/$mhz
  let tstop = 17*16*tin
  tran 1p $&tstop 0 5p

  * ratios over 12 output cycles after 4 cycles of settling
  let t_fb1 = -1
  let t_fb2 = -1
  let t_mid1 = -1
  let t_mid2 = -1
  meas tran t_fb1 when v(fb)=$&vmid rise=4
  meas tran t_fb2 when v(fb)=$&vmid rise=16
  let t_start = t_fb1
  meas tran t_mid1 when v(div500)=$&vmid rise=1 td=$&t_start
  meas tran t_mid2 when v(div500)=$&vmid rise=49 td=$&t_start
  let ratio_total = (t_fb2 - t_fb1)/tin/12
  let ratio_tspc = (t_mid2 - t_mid1)/tin/48
  let ratio_static = ratio_total/ratio_tspc

  * latency, each stage from the last clocking edge before its output edge
  let t_clk2 = -1
  let t_in = -1
  let t_mid = -1
  let t_back = t_fb1 - 4*tin
  meas tran t_mid when v(div500)=$&vmid rise=1 td=$&t_back
  let t_back = t_mid - 2*tin
  meas tran t_clk2 when v(xtspc.clk2)=$&vmid rise=1 td=$&t_back
  let t_back = t_clk2 - tin
  meas tran t_in when v(in)=$&vmid rise=1 td=$&t_back
  let delay_tspc = (t_mid - t_in)*1e12
  let delay_static = (t_fb1 - t_mid)*1e12
  let delay_total = (t_fb1 - t_in)*1e12

  * supply
  let p_tspc = -1
  let p_static = -1
  meas tran i_tspc avg i(vam_tspc) from=$&t_fb1 to=$&t_fb2
  meas tran i_static avg i(vam_static) from=$&t_fb1 to=$&t_fb2
  let p_tspc = i_tspc*vsup*1e3
  let p_static = i_static*vsup*1e3

  if t_fb1 < 0 | t_fb2 < 0 | t_mid1 < 0 | t_mid2 < 0 | t_mid < 0 | t_clk2 < 0 | t_in < 0 | p_tspc < 0 | p_static < 0
    echo "error: a measure failed at $mhz MHz"
    set failed=1
  end
  if abs(ratio_total - 16) > 0.01 | abs(ratio_tspc - 4) > 0.01
    set divides=0
  end
  echo "ratio_tspc_f$mhz = $&ratio_tspc"
  echo "ratio_static_f$mhz = $&ratio_static"
  echo "ratio_total_f$mhz = $&ratio_total"
  echo "delay_tspc_ps_f$mhz = $&delay_tspc"
  echo "delay_static_ps_f$mhz = $&delay_static"
  echo "delay_total_ps_f$mhz = $&delay_total"
  echo "power_tspc_mw_f$mhz = $&p_tspc"
  echo "power_static_mw_f$mhz = $&p_static"
  destroy all
end

if $failed = 1
  set divides=0
end
echo "divides = $divides"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
