cp_recover: dummy node excursion and recovery after a 5 ns one-sided pulse at code 31
.include header.spice
.include ../../ip/pfd.sp
.include ../../ip/cp.sp

.option method=trap
.csparam vsup={vdd}
vdd vdd 0 {vdd}

* clock drivers
rref src_ref drv_ref 100
xdref_n ref drv_ref 0 0 cp_nfet w=2 l=0.15
xdref_p ref drv_ref vdd vdd cp_pfet w=4 l=0.15
cw_ref ref 0 15f
rfb src_fb drv_fb 100
xdfb_n fb drv_fb 0 0 cp_nfet w=2 l=0.15
xdfb_p fb drv_fb vdd vdd cp_pfet w=4 l=0.15
cw_fb fb 0 15f

xpfd ref fb up upb dn dnb vdd 0 pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* code 31, pump enabled, force off
iref vdd ib 20u
vflo flo 0 0.65
vfmid fmid 0 0.85
vfhi fhi 0 1.05
xcp up upb dn dnb vdd vdd vdd vdd vdd vdd 0 0 0 flo fmid fhi ib vctrl vdd 0 cp
vhold vctrl 0 0.85

* both clocks rise together at 1.5 ns to clear the flip-flops, then the reference leads by 5 ns
vref src_ref 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd})
vfb src_fb 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 3n 0 3.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd})

.control
set num_threads=1
set failed = 0
tran 1p 40n 0 5p
let error_mv = (v(xcp.dummy) - v(vctrl)) * 1e3
let vm = vsup / 2
let low = 1e30
let high = -1e30
let t_end = -1
let t_back = -1
let late = -1e30
meas tran low min error_mv from=9n to=40n
meas tran high max error_mv from=9n to=40n
meas tran t_end when v(up)=$&vm fall=1 td=9n
meas tran t_back when error_mv=-10 rise=1 td=$&t_end
if low > 1e20 | high < -1e20 | t_end < 0 | t_back < 0
  echo "error: a recovery measure failed"
  set failed = 1
end
meas tran late find error_mv at=30n
let recovery_ns = (t_back - t_end) * 1e9
echo "dummy_low_mv = $&low"
echo "dummy_high_mv = $&high"
echo "recovery_to_10mv_ns = $&recovery_ns"
echo "dummy_mv_at_30ns = $&late"
if $failed = 1
  quit 1
end
quit 0
.endc
.end
