* txpll_analog: the analog half of the TXPLL, leaves and wire loads only

.subckt txpll_analog ref_in clk_ctl clk_fb tp tn vctrl
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ bias_en cp_en force_en force_sel1 force_sel0
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi clk_i clk_ib clk_q clk_qb vdd vss

* reference and detector
xrefbuf ref_in ref clk_ctl vdd vss refbuf
xpfd ref clk_fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0
+ vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf

* oscillator
xvco tp tn vctrl band4 band3 band2 band1 band0 vco_p vco_n ib_buf vdd vss vco

* quadrature path
xqdiv vco_p vco_n i_p i_n q_p q_n ib_div vdd vss qdiv
xc2c_i i_p i_n cmos_i cmos_ib ib_c2c0 vdd vss c2c
xc2c_q q_p q_n cmos_q cmos_qb ib_c2c1 vdd vss c2c
* the i channel's delay trim is held at its neutral code, so both channels carry the same delay
xqdelay_i cmos_i cmos_ib vdd vss vss vss vss dly_i dly_ib vdd vss qdelay
xqdelay_q cmos_q cmos_qb qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 dly_q dly_qb vdd vss qdelay
xdcc_i dly_i dly_ib trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 clk_i clk_ib vdd vss dcc
xdcc_q dly_q dly_qb trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 clk_q clk_qb vdd vss dcc
* one sensor on each output, so all four carry equal loads
xdsense_i clk_i clk_ctl dc_hi_i vdd vss dsense
xdsense_ib clk_ib clk_ctl dc_hi_ib vdd vss dsense
xdsense_q clk_q clk_ctl dc_hi_q vdd vss dsense
xdsense_qb clk_qb clk_ctl dc_hi_qb vdd vss dsense
xqsense clk_i clk_q clk_ib clk_qb clk_ctl quad_hi vdd vss qsense

* feedback divider
* the q channel drives an identical divider left open, so i and q see equal loads
xdiv4_tspc cmos_i div500 vdd vss div4_tspc
xdiv4_dummy cmos_q div500_dummy vdd vss div4_tspc
xdiv4_static div500 clk_fb vdd vss div4_static

* bias
xbias bias_en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias

* wire loads
cw_ref ref vss 15f
cw_fb clk_fb vss 40f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 20f
cw_vco_p vco_p vss 15f
cw_vco_n vco_n vss 15f
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f
cw_cmos_i cmos_i vss 12f
cw_cmos_ib cmos_ib vss 8f
cw_cmos_q cmos_q vss 12f
cw_cmos_qb cmos_qb vss 8f
cw_dly_i dly_i vss 5f
cw_dly_ib dly_ib vss 5f
cw_dly_q dly_q vss 5f
cw_dly_qb dly_qb vss 5f
cw_div500 div500 vss 10f
cw_clk_ctl clk_ctl vss 30f
cw_ib_cp ib_cp vss 20f
cw_ib_buf ib_buf vss 20f
cw_ib_div ib_div vss 20f
cw_ib_c2c1 ib_c2c1 vss 20f
cw_ib_c2c0 ib_c2c0 vss 20f
.ends txpll_analog
