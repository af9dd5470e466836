div4_start: divider chain started with its storage nodes at mid-supply
.include header.spice
.include ../../ip/div4_tspc.sp
.include ../../ip/div4_static.sp

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

.param fin_mhz=2300
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vsup_div vdd_div 0 {vdd}

* clock source, 40 ps edges through 100 ohm into a kit inverter
vclk src 0 pulse(0 {vdd} 0 40p 40p {0.5e-6/fin_mhz-40p} {1e-6/fin_mhz})
rclk src drv_in 100
xdrv_n in drv_in 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xdrv_p in drv_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
cw_in in 0 12f

xtspc in div500 vdd_div 0 div4_tspc
cw_div500 div500 0 10f
xstatic div500 fb vdd_div 0 div4_static
xload_n fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xload_p fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
cw_fb fb 0 40f

* every storage node starts half way, the least decided state
.ic v(xtspc.xstage1.a)={vdd/2} v(xtspc.xstage1.b)={vdd/2} v(xtspc.q1b)={vdd/2}
.ic v(xtspc.xstage2.a)={vdd/2} v(xtspc.xstage2.b)={vdd/2} v(xtspc.q2b)={vdd/2}
.ic v(xstatic.xtoggle1.m1)={vdd/2} v(xstatic.xtoggle1.s1)={vdd/2}
.ic v(xstatic.xtoggle2.m1)={vdd/2} v(xstatic.xtoggle2.s1)={vdd/2}

.control
set num_threads=1
set failed=0
set starts=1
save v(in) v(div500) v(fb)
let vmid = vsup/2

foreach mhz 2300 1700
  alterparam fin_mhz=$mhz
  reset
  let tin = 1e-6/$mhz
  let tstop = 4.5*16*tin + 3e-9
  tran 1p $&tstop 0 5p uic
  let t_fb2 = -1
  let t_fb4 = -1
  let t_m1 = -1
  let t_m2 = -1
  meas tran t_fb2 when v(fb)=$&vmid rise=2
  meas tran t_fb4 when v(fb)=$&vmid rise=4
  meas tran t_m1 when v(div500)=$&vmid rise=1 td=$&t_fb2
  meas tran t_m2 when v(div500)=$&vmid rise=9 td=$&t_fb2
  if t_fb2 < 0 | t_fb4 < 0 | t_m1 < 0 | t_m2 < 0
    echo "error: a measure failed at $mhz MHz"
    set failed=1
  end
  let ratio_total = (t_fb4 - t_fb2)/tin/2
  let ratio_tspc = (t_m2 - t_m1)/tin/8
  if abs(ratio_total - 16) > 0.01 | abs(ratio_tspc - 4) > 0.01
    set starts=0
  end
  echo "start_ratio_tspc_f$mhz = $&ratio_tspc"
  echo "start_ratio_total_f$mhz = $&ratio_total"
  destroy all
end

if $failed = 1
  set starts=0
end
echo "starts = $starts"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
