pfdcp: detector driving the pump, charge per cycle, mean current against offset, pulse shape
.include header.spice
.include ../../ip/pfd.sp
.include ../../ip/cp.sp

.param off_ps=0
.option method=trap
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* reference and feedback sources, 100 ps edges, the feedback delayed by the offset
* both clocks rise together once at 1.5 ns to clear the flip-flops, and the offset starts
* with the second cycle, because the operating point can leave one flip-flop set and a
* late feedback edge would then lock the bench 7 ns early instead of 1 ns late
vref src_ref 0 pulse({vdd} 0 1.5n 100p 100p 3.9n 8n)
vfb fb_cycles 0 pulse({vdd} 0 {9.5n+off_ps*1p} 100p 100p 3.9n 8n)
vclear src_fb fb_cycles pulse(0 {-vdd} 1.5n 100p 100p 3.9n 100n)

* one detector and pump with vctrl held at level, each with its own clock drivers
.subckt slice src_ref src_fb level vdd
rref src_ref drv_ref 100
xdref_n ref drv_ref 0 0 cp_nfet w=2 l=0.15
xdref_p ref drv_ref vdd vdd cp_pfet w=4 l=0.15
cw_ref ref 0 15f
rfb src_fb drv_fb 100
xdfb_n fb drv_fb 0 0 cp_nfet w=2 l=0.15
xdfb_p fb drv_fb vdd vdd cp_pfet w=4 l=0.15
cw_fb fb 0 15f

vpfd vdd vdd_pfd 0
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* code 16, pump enabled, force off
iref vdd ib 20u
vflo flo 0 0.65
vfmid fmid 0 0.85
vfhi fhi 0 1.05
xcp up upb dn dnb vdd 0 0 0 0 vdd 0 0 0 flo fmid fhi ib vctrl vdd 0 cp

* positive current is sourced by the pump into vctrl
vhold vctrl level 0
.ends slice

vlevel065 level065 0 0.65
vlevel085 level085 0 0.85
vlevel105 level105 0 1.05
x065 src_ref src_fb level065 vdd slice
x085 src_ref src_fb level085 vdd slice
x105 src_ref src_fb level105 vdd slice

.control
set num_threads=1
set failed = 0
let vm = vsup/2
let v10 = vsup*0.1
let v90 = vsup*0.9

* five reference cycles from 5.5 ns, away from every edge, after the clearing cycle
foreach off 0 100 -100 1000 -1000
  if $off < 0
    set side = early
  else
    set side = late
  end
  let mag_vec = abs($off)
  set mag = $&mag_vec
  if $mag = 0
    set tag = ""
  else
    set tag = "_fb_$side$mag"
  end
  alterparam off_ps=$off
  reset
  tran 1p 45.5n 0 5p

  foreach level 065 085 105
    let up_start = 1
    let dn_start = 1
    meas tran up_start find v(x{$level}.up) at=5.5n
    meas tran dn_start find v(x{$level}.dn) at=5.5n
    if up_start > 0.1 | dn_start > 0.1
      echo "error: the detector is not clear after the first cycle, vctrl $level$tag"
      set failed = 1
    end
    let i_mean = -1e30
    meas tran i_mean avg i(v.x{$level}.vhold) from=5.5n to=45.5n
    if i_mean < -1e20
      echo "error: current measure failed, vctrl $level$tag"
      set failed = 1
    end
    let dummy_low = -1e30
    let dummy_high = -1e30
    meas tran dummy_low min v(x{$level}.xcp.dummy) from=5.5n to=45.5n
    meas tran dummy_high max v(x{$level}.xcp.dummy) from=5.5n to=45.5n
    if dummy_low < -1e20 | dummy_high < -1e20
      echo "error: dummy measure failed, vctrl $level$tag"
      set failed = 1
    end
    let low_mv = (dummy_low - $level / 100) * 1e3
    let high_mv = (dummy_high - $level / 100) * 1e3
    echo "dummy_low_mv_vctrl$level$tag = $&low_mv"
    echo "dummy_high_mv_vctrl$level$tag = $&high_mv"
    if $mag = 0
      let q_cycle = i_mean * 40e-9 / 5 * 1e15
      echo "charge_per_cycle_fc_vctrl$level = $&q_cycle"
    else
      let i_ua = i_mean * 1e6
      echo "mean_current_ua_vctrl$level$tag = $&i_ua"
      set i_$level$side$mag = "$&i_ua"
    end
  end

  * pulse shape on the middle slice, in the cycle of the third reference edge
  let t_ref = -1
  meas tran t_ref when v(x085.ref)=$&vm rise=3
  let t_look = t_ref - 2e-9
  foreach sig up dn
    let t_rise = -1
    let t_fall = -1
    let tb_fall = -1
    let tb_rise = -1
    let t_r10 = -1
    let t_r90 = -1
    let t_f90 = -1
    let t_f10 = -1
    let tb_f90 = -1
    let tb_f10 = -1
    let tb_r10 = -1
    let tb_r90 = -1
    meas tran t_rise when v(x085.$sig)=$&vm rise=1 td=$&t_look
    meas tran t_fall when v(x085.$sig)=$&vm fall=1 td=$&t_rise
    let t_early = t_rise - 300e-12
    meas tran tb_fall when v(x085.{$sig}b)=$&vm fall=1 td=$&t_early
    meas tran tb_rise when v(x085.{$sig}b)=$&vm rise=1 td=$&tb_fall
    meas tran t_r10 when v(x085.$sig)=$&v10 rise=1 td=$&t_early
    meas tran t_r90 when v(x085.$sig)=$&v90 rise=1 td=$&t_r10
    meas tran t_f90 when v(x085.$sig)=$&v90 fall=1 td=$&t_r90
    meas tran t_f10 when v(x085.$sig)=$&v10 fall=1 td=$&t_f90
    meas tran tb_f90 when v(x085.{$sig}b)=$&v90 fall=1 td=$&t_early
    meas tran tb_f10 when v(x085.{$sig}b)=$&v10 fall=1 td=$&tb_f90
    meas tran tb_r10 when v(x085.{$sig}b)=$&v10 rise=1 td=$&tb_f10
    meas tran tb_r90 when v(x085.{$sig}b)=$&v90 rise=1 td=$&tb_r10
    if t_ref < 0 | t_rise < 0 | t_fall < 0 | tb_fall < 0 | tb_rise < 0 | t_r10 < 0 | t_r90 < 0 | t_f90 < 0 | t_f10 < 0 | tb_f90 < 0 | tb_f10 < 0 | tb_r10 < 0 | tb_r90 < 0
      echo "error: a pulse measure failed, $sig$tag"
      set failed = 1
    end
    let width = (t_fall - t_rise) * 1e12
    echo "{$sig}_width_ps$tag = $&width"
    if $mag = 0
      let skew_rise = (tb_fall - t_rise) * 1e12
      let skew_fall = (tb_rise - t_fall) * 1e12
      let edge_rise = (t_r90 - t_r10) * 1e12
      let edge_fall = (t_f10 - t_f90) * 1e12
      let edgeb_fall = (tb_f10 - tb_f90) * 1e12
      let edgeb_rise = (tb_r90 - tb_r10) * 1e12
      let t_mid = (t_rise + t_fall) / 2
      let high = -1
      meas tran high find v(x085.$sig) at=$&t_mid
      if high < 0
        echo "error: a level measure failed, $sig"
        set failed = 1
      end
      echo "{$sig}_{$sig}b_skew_rise_ps = $&skew_rise"
      echo "{$sig}_{$sig}b_skew_fall_ps = $&skew_fall"
      echo "{$sig}_edge_rise_ps = $&edge_rise"
      echo "{$sig}_edge_fall_ps = $&edge_fall"
      echo "{$sig}b_edge_fall_ps = $&edgeb_fall"
      echo "{$sig}b_edge_rise_ps = $&edgeb_rise"
      echo "{$sig}_high_v = $&high"
    end
  end

  if $mag = 0
    let i_pfd = 1
    meas tran i_pfd avg i(v.x085.vpfd) from=5.5n to=45.5n
    if i_pfd < 0
      echo "error: supply measure failed"
      set failed = 1
    end
    let power_uw = i_pfd * vsup * 1e6
    echo "pfd_power_uw_zero_offset = $&power_uw"
  end
  destroy all
end

* pump current seen through the offset, equal to the static Icp when the pair is linear
let icp_100 = ($i_065late100 - $i_065early100) * 40
echo "icp_from_pm100ps_ua_vctrl065 = $&icp_100"
let icp_100 = ($i_085late100 - $i_085early100) * 40
echo "icp_from_pm100ps_ua_vctrl085 = $&icp_100"
let icp_100 = ($i_105late100 - $i_105early100) * 40
echo "icp_from_pm100ps_ua_vctrl105 = $&icp_100"
let icp_1000 = ($i_065late1000 - $i_065early1000) * 4
echo "icp_from_pm1ns_ua_vctrl065 = $&icp_1000"
let icp_1000 = ($i_085late1000 - $i_085early1000) * 4
echo "icp_from_pm1ns_ua_vctrl085 = $&icp_1000"
let icp_1000 = ($i_105late1000 - $i_105early1000) * 4
echo "icp_from_pm1ns_ua_vctrl105 = $&icp_1000"

if $failed = 1
  quit 1
end
quit 0
.endc
.end
