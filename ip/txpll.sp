* txpll: top level; the control logic drives the code and enable pins from outside until it joins here

.subckt txpll ref_in clk_ctl clk_fb tp tn vctrl
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ bias_en cp_en force_en force_sel1 force_sel0
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi clk_i clk_ib clk_q clk_qb vdd vss

xanalog ref_in clk_ctl clk_fb tp tn vctrl
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ bias_en cp_en force_en force_sel1 force_sel0
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi clk_i clk_ib clk_q clk_qb vdd vss txpll_analog

* output routes to the block edge
cw_clk_i clk_i vss 8f
cw_clk_ib clk_ib vss 8f
cw_clk_q clk_q vss 8f
cw_clk_qb clk_qb vss 8f
cw_ref_in ref_in vss 10f
.ends txpll
