.subckt bias en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* enable
Xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xinv_en_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}

* reference divider, vref is a fifth of the supply
* about 400 ohm beside 200 kohm
Xref_sw ref_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 nf=3 l=0.15
+ ad={ad_of(10,3)} as={as_of(10,3)} pd={pd_of(10,3)} ps={ps_of(10,3)}
* five 40 kohm units keep the divider near 9 ua
Xref_r0 ref_top ref_1 vss sky130_fd_pr__res_high_po_0p35 l=40
Xref_r1 ref_1 ref_2 vss sky130_fd_pr__res_high_po_0p35 l=40
Xref_r2 ref_2 ref_3 vss sky130_fd_pr__res_high_po_0p35 l=40
Xref_r3 ref_3 vref vss sky130_fd_pr__res_high_po_0p35 l=40
Xref_r4 vref vss vss sky130_fd_pr__res_high_po_0p35 l=40
* largest single mim, filters the divider's noise above about 2.6 mhz
Xref_cap vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* amplifier
* one 5 ua unit of the mirror
Xamp_tail amp_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* normal-vt pfets, so the output reaches the core gate about 0.7 v above vref
Xamp_p1 amp_a vref amp_s vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xamp_p2 vg vr amp_s vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* long load for gain
Xamp_n1 amp_a amp_a vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=2
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xamp_n2 vg amp_a vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=2
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 1 pf dominant pole on the core gate
Xamp_cap vg vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* holds the core off while disabled
Xoff_vg vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* v over r core, 20 ua at tt
* wide, keeps the amplifier output low enough for its pair
Xcore_n vbp vg vr vss sky130_fd_pr__nfet_01v8 w=10 nf=3 l=1
+ ad={ad_of(10,3)} as={as_of(10,3)} pd={pd_of(10,3)} ps={ps_of(10,3)}
* about 17.8 kohm with both heads, sets 20 ua with the amplifier offset at tt
Xrset vr vss vss sky130_fd_pr__res_high_po_0p35 l=16.91
* 4 units of the mirror
Xcore_bot core_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 nf=8 l=1
+ ad={ad_of(32,8)} as={as_of(32,8)} pd={pd_of(32,8)} ps={ps_of(32,8)}
Xcore_cas vbp vbpc core_src vdd sky130_fd_pr__pfet_01v8 w=32 nf=8 l=0.5
+ ad={ad_of(32,8)} as={as_of(32,8)} pd={pd_of(32,8)} ps={ps_of(32,8)}
* pulls the mirror off while disabled
Xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* cascode bias
* one unit into the nfet diode
Xbn_src bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* long diode, 5 ua
Xbn_d bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* mirrors the 5 ua into the cascode diode
Xbpc_n vbpc bn vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* weak diode, leaves about 0.2 v across each mirror source
Xbpc_d vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=1
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* pulls the cascodes off while disabled
Xoff_vbpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* start-up
* long pull-up of under 1 ua, the only current left once running
Xsu_pull kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* one unit, outruns the pull-up tenfold
Xsu_sense kick bn vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* clears the kick while disabled
Xsu_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* small, only has to pull the mirror gate below threshold
Xsu_kick vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=1
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* v over r outputs, cascoded mirror copies
* 10 units, 50 ua
Xbuf_bot buf_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 nf=20 l=1
+ ad={ad_of(80,20)} as={as_of(80,20)} pd={pd_of(80,20)} ps={ps_of(80,20)}
Xbuf_cas ib_buf vbpc buf_src vdd sky130_fd_pr__pfet_01v8 w=80 nf=20 l=0.5
+ ad={ad_of(80,20)} as={as_of(80,20)} pd={pd_of(80,20)} ps={ps_of(80,20)}
* 10 units, 50 ua
Xdiv_bot div_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 nf=20 l=1
+ ad={ad_of(80,20)} as={as_of(80,20)} pd={pd_of(80,20)} ps={ps_of(80,20)}
Xdiv_cas ib_div vbpc div_src vdd sky130_fd_pr__pfet_01v8 w=80 nf=20 l=0.5
+ ad={ad_of(80,20)} as={as_of(80,20)} pd={pd_of(80,20)} ps={ps_of(80,20)}
* 5 units, 25 ua
Xc2c1_bot c2c1_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=1
+ ad={ad_of(40,10)} as={as_of(40,10)} pd={pd_of(40,10)} ps={ps_of(40,10)}
Xc2c1_cas ib_c2c1 vbpc c2c1_src vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=0.5
+ ad={ad_of(40,10)} as={as_of(40,10)} pd={pd_of(40,10)} ps={ps_of(40,10)}
* 5 units, 25 ua
Xc2c0_bot c2c0_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=1
+ ad={ad_of(40,10)} as={as_of(40,10)} pd={pd_of(40,10)} ps={ps_of(40,10)}
Xc2c0_cas ib_c2c0 vbpc c2c0_src vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=0.5
+ ad={ad_of(40,10)} as={as_of(40,10)} pd={pd_of(40,10)} ps={ps_of(40,10)}

* ptat core, delta vbe of 1 and 8 pnps over a resistor, 5 ua a branch at tt
* mirror units of the v over r core's density, so the shared cascode bias fits both
Xpt_dbot ptd_src vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xpt_dcas vbt vbpc ptd_src vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* small, the amplifier output stays under the pair's source when hot
Xpt_n vbt vgt vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xpta_bot pta_src vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xpta_cas ea vbpc pta_src vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xptb_bot ptb_src vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xptb_cas eb vbpc ptb_src vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* largest pnp, the lowest vbe at 5 ua leaves the pair's tail its headroom at ss_cold
Xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
* eight units, 54 mv of delta vbe at 27 c
Xq2_0 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_1 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_2 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_3 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_4 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_5 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_6 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_7 vss vss eb_q sky130_fd_pr__pnp_05v5_W3p40L3p40
* about 10.7 kohm with both heads, sets 5 ua a branch at tt
Xrptat eb eb_q vss sky130_fd_pr__res_high_po_0p35 l=10.37
* ptat amplifier, one 5 ua unit of the v over r mirror as tail
Xpa_tail pa_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* wide lvt pair in weak inversion, leaves the tail 0.2 v or more at 1.71 v, -40 c
Xpa_p1 pa_a ea pa_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xpa_p2 vgt eb pa_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* long load for gain
Xpa_n1 pa_a pa_a vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=2
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xpa_n2 vgt pa_a vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=2
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 1 pf dominant pole on the core gate
Xpa_cap vgt vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* hold the ptat core off while disabled
Xoff_vgt vgt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xoff_vbt vbt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* blended copies of 20 ua, four v over r and four ptat fingers, ptat half at 27 c
* ib_cp rises about 19 % from -40 to 125 c against a kvco fall of 8 to 30 % at the lock point
* pump reference
Xcp_vbot cp_vsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xcp_vcas ib_cp vbpc cp_vsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xcp_tbot cp_tsrc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xcp_tcas ib_cp vbpc cp_tsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* span source into vforce_hi
Xfh_vbot fh_vsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfh_vcas vforce_hi vbpc fh_vsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfh_tbot fh_tsrc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfh_tcas vforce_hi vbpc fh_tsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* span sink reference
Xfd_vbot fd_vsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfd_vcas span_d vbpc fd_vsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfd_tbot fd_tsrc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xfd_tcas span_d vbpc fd_tsrc vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.5
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}

* mid force voltage, tap 17 of a ladder of 36 equal units
* about 90 ohm beside 36 kohm
Xlad_sw lad_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 nf=10 l=0.15
+ ad={ad_of(40,10)} as={as_of(40,10)} pd={pd_of(40,10)} ps={ps_of(40,10)}
* 1 kohm units, equal so the ratios hold whatever the heads do
Xlad_r0 lad_top lad_1 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r1 lad_1 lad_2 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r2 lad_2 lad_3 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r3 lad_3 lad_4 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r4 lad_4 lad_5 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r5 lad_5 lad_6 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r6 lad_6 lad_7 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r7 lad_7 lad_8 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r8 lad_8 lad_9 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r9 lad_9 lad_10 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r10 lad_10 lad_11 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r11 lad_11 lad_12 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r12 lad_12 lad_13 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r13 lad_13 lad_14 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r14 lad_14 lad_15 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r15 lad_15 lad_16 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r16 lad_16 lad_17 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r17 lad_17 lad_18 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r18 lad_18 vforce_mid vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r19 vforce_mid lad_20 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r20 lad_20 lad_21 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r21 lad_21 lad_22 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r22 lad_22 lad_23 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r23 lad_23 lad_24 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r24 lad_24 lad_25 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r25 lad_25 lad_26 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r26 lad_26 lad_27 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r27 lad_27 lad_28 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r28 lad_28 lad_29 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r29 lad_29 lad_30 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r30 lad_30 lad_31 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r31 lad_31 lad_32 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r32 lad_32 lad_33 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r33 lad_33 lad_34 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r34 lad_34 lad_35 vss sky130_fd_pr__res_high_po_0p69 l=1
Xlad_r35 lad_35 vss vss sky130_fd_pr__res_high_po_0p69 l=1

* force span, the blended current through two res_high_po units either side of vforce_mid
* source and sink carry the same current, so vforce_mid sees none
* diode and sink at one size, their drains both near 0.65 v
Xfd_n span_d span_d vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xfl_n vforce_lo span_d vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=1
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* about 9 kohm with both heads, 0.18 v at 20 ua
* a tenth under 0.2 v to centre the held loop gain, since the pump's pulsed icp lies below its table
Xrspan_hi vforce_hi vforce_mid vss sky130_fd_pr__res_high_po_0p35 l=8.1
Xrspan_lo vforce_mid vforce_lo vss sky130_fd_pr__res_high_po_0p35 l=8.1

* wire loads
C_wire_vbp vbp vss 10f
C_wire_vbpc vbpc vss 10f
C_wire_vg vg vss 5f
C_wire_vref vref vss 5f
C_wire_vbt vbt vss 10f
C_wire_vgt vgt vss 5f
C_wire_ib_cp ib_cp vss 20f
C_wire_ib_buf ib_buf vss 20f
C_wire_ib_div ib_div vss 20f
C_wire_ib_c2c1 ib_c2c1 vss 20f
C_wire_ib_c2c0 ib_c2c0 vss 20f
C_wire_vforce_lo vforce_lo vss 15f
C_wire_vforce_mid vforce_mid vss 15f
C_wire_vforce_hi vforce_hi vss 15f

.ends bias
