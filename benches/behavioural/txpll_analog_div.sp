* txpll_analog with the transistor oscillator and a behavioural divide-by-32; the quadrature path is left out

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

xvco tp tn vctrl band4 band3 band2 band1 band0 vco_p vco_n ib_buf vdd vss vco
xdiv vco_p vco_n clk_fb vdd vss div32_logic

* the divider's clock pair as a load on the buffer
xload_p vco_p_tail vco_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n vco_p_tail vco_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rload_tail vco_p_tail vss 1k
xload_div ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c1 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c0 ib_c2c0 ib_c2c0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk_i clk_i vss 10k
rclk_ib clk_ib vss 10k
rclk_q clk_q vss 10k
rclk_qb clk_qb vss 10k
rhi_i dc_hi_i vss 10k
rhi_q dc_hi_q vss 10k

cw_ref ref vss 15f
cw_fb clk_fb vss 40f
cw_vctrl vctrl vss 20f
cw_vco_p vco_p vss 15f
cw_vco_n vco_n vss 15f
.ends txpll_analog
