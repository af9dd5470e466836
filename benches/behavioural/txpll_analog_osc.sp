* txpll_analog with the oscillator and every divider behavioural; pump, filter, detector, reference buffer and bias are transistors

.subckt txpll_analog ref_in clk_ctl clk_fb tp tn vctrl
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ bias_en cp_en force_en force_sel1 force_sel0
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ dc_hi_i dc_hi_q clk_i clk_ib clk_q clk_qb vdd vss

xrefbuf ref_in ref clk_ctl vdd vss refbuf
xpfd ref clk_fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0
+ vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xbias bias_en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias

xosc vctrl clk_fb clk_i clk_ib clk_q clk_qb vdd vss osc_div

* unused bias outputs land in diode loads like their consumers'
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c1 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c0 ib_c2c0 ib_c2c0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rtank_p tp vss 10k
rtank_n tn vss 10k
rhi_i dc_hi_i vss 10k
rhi_q dc_hi_q vss 10k

cw_ref ref vss 15f
cw_fb clk_fb vss 40f
cw_vctrl vctrl vss 20f
.ends txpll_analog
