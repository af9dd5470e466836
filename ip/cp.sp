.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss

* reference from ib_cp
* 4 units of 5 ua, the unit every bank below is built from
Xref_bot ref_src ib_cp vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.5 ad=2.32 as=3.48 pd=17.16 ps=25.74
* same density as the bank cascodes, so the unit sees the bank's drain voltage
Xref_cas ib_cp vbnc ref_src vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.5 ad=2.32 as=3.48 pd=17.16 ps=25.74

* enable and code switches on the bank gates
* minimum size, the gates only move when a register changes
Xinv_cpen_n cp_enb cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_cpen_p cp_enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size nor, pfets stacked so twice as wide
Xnor_n1 run cp_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nor
Xnor_n2 run force_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stacked pfet, twice the single-device width
Xnor_p1 nor_mid cp_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* stacked pfet, twice the single-device width
Xnor_p2 run force_en nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum inverter
Xinv_run_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_run_p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* an nfet passes vbn (about 0.6 v) with more than 1 v of overdrive
Xpass_base gate_base run ib_cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small pull-down, only has to hold the bank gates off
Xoff_base gate_base runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* minimum inverter
Xinv_icp3_n icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_icp3_p icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass from the enabled base gate, same as the base switch
Xpass_b3 gate_b3 icp3 gate_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small pull-down, holds the bit off
Xoff_b3 gate_b3 icp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xinv_icp2_n icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_icp2_p icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass from the enabled base gate, same as the base switch
Xpass_b2 gate_b2 icp2 gate_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small pull-down, holds the bit off
Xoff_b2 gate_b2 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xinv_icp1_n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_icp1_p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass from the enabled base gate, same as the base switch
Xpass_b1 gate_b1 icp1 gate_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small pull-down, holds the bit off
Xoff_b1 gate_b1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xinv_icp0_n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_icp0_p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass from the enabled base gate, same as the base switch
Xpass_b0 gate_b0 icp0 gate_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small pull-down, holds the bit off
Xoff_b0 gate_b0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down current bank
* 24 units, 120 ua base
Xdn_base dn_src gate_base vss vss sky130_fd_pr__nfet_01v8 w=96 nf=24 l=0.5 ad=13.92 as=15.08 pd=102.96 ps=111.54
* 16 units, 80 ua
Xdn_b3 dn_src gate_b3 vss vss sky130_fd_pr__nfet_01v8 w=64 nf=16 l=0.5 ad=9.28 as=10.44 pd=68.64 ps=77.22
* 8 units, 40 ua
Xdn_b2 dn_src gate_b2 vss vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.5 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 4 units, 20 ua
Xdn_b1 dn_src gate_b1 vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.5 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 2 units, 10 ua
Xdn_b0 dn_src gate_b0 vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16
* width of the whole bank, so it needs little gate drive at 270 ua
Xdn_cas dn_node vbnc dn_src vss sky130_fd_pr__nfet_01v8 w=216 nf=54 l=0.5 ad=31.32 as=32.48 pd=231.66 ps=240.24

* half-scale bank for the up mirror
* 12 units, half the down base
Xhalf_base half_src gate_base vss vss sky130_fd_pr__nfet_01v8 w=48 nf=12 l=0.5 ad=6.96 as=8.12 pd=51.48 ps=60.06
* half of the down bit
Xhalf_b3 half_src gate_b3 vss vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.5 ad=4.64 as=5.8 pd=34.32 ps=42.9
* half of the down bit
Xhalf_b2 half_src gate_b2 vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.5 ad=2.32 as=3.48 pd=17.16 ps=25.74
* half of the down bit
Xhalf_b1 half_src gate_b1 vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16
* half of the down bit
Xhalf_b0 half_src gate_b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half of the down cascode
Xhalf_cas vbp vbnc half_src vss sky130_fd_pr__nfet_01v8 w=108 nf=27 l=0.5 ad=16.24 as=16.24 pd=120.12 ps=120.12

* up mirror, wide-swing pfet cascode
* half of the up source
Xuref_bot uref_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=170 nf=20 l=0.5 ad=24.65 as=27.115 pd=175.8 ps=193.38
* half of the up cascode
Xuref_cas vbp vbpc uref_src vdd sky130_fd_pr__pfet_01v8 w=170 nf=20 l=0.5 ad=24.65 as=27.115 pd=175.8 ps=193.38
* twice the reference half
Xup_bot up_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=340 nf=40 l=0.5 ad=49.3 as=51.765 pd=351.6 ps=369.18
* wide for about 120 mv of saturation voltage at 270 ua in the slow corner
Xup_cas up_node vbpc up_src vdd sky130_fd_pr__pfet_01v8 w=340 nf=40 l=0.5 ad=49.3 as=51.765 pd=351.6 ps=369.18
* pulls the up mirror off when the pump is disabled
Xoff_up vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate bias
* one unit, feeds the pfet helper diode
Xhelp_n1 vph ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long pfet diode, sets the helper mirror
Xhelp_pd vph vph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit from the helper mirror into the nfet cascode diode
Xhelp_p1 vbnc vph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak diode, puts about 0.2 v on the bank drains
Xbnc_d vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
* one unit into the pfet cascode diode
Xhelp_n2 vbpc ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak diode, puts about 0.2 v across the up sources
Xbpc_d vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current steering switches
* lvt transmission gates, since one device alone turns off somewhere in 0.45 to 1.25 v and normal-vt gates drop 200 mv
* shortest lvt nfet, carries the current near 0.45 v with under 75 mv drop at ss and little gate load
Xsw_uo_n up_node up vctrl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt pfets stop at 0.35 um, and a narrower one costs up current at 1.25 v in the slow corner
Xsw_uo_p up_node upb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as the output switch
Xsw_ud_n up_node upb dummy vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same as the output switch
Xsw_ud_p up_node up dummy vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as the up switches
Xsw_do_n dn_node dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same as the up switches
Xsw_do_p dn_node dnb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as the output switch
Xsw_dd_n dn_node dnb dummy vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same as the output switch
Xsw_dd_p dn_node dn dummy vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* charge cancellation on vctrl
* half-size devices on vctrl, driven in antiphase, take back the output gates' channel charge and feed-through
* half the output nfet
Xcomp_uo_n vctrl upb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the output pfet
Xcomp_uo_p vctrl up vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half the output nfet
Xcomp_do_n vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the output pfet
Xcomp_do_p vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica amplifier, dummy follows vctrl
* two 5-transistor halves give a rail-to-rail input, the nfet half drives gate_p and the pfet half gate_n
* 2 units, 10 ua tail
Xamp_ntail amp_ns ib_cp vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lvt, weak inversion at 5 ua keeps the pair working down to vctrl 0.65 v
Xamp_n1 amp_na dummy amp_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to the other input
Xamp_n2 gate_p vctrl amp_ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt load, leaves the pair drain high enough at vctrl 1.25 v
Xamp_pl1 amp_na amp_na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched load
Xamp_pl2 gate_p amp_na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x the helper diode, 10 ua tail
Xamp_ptail amp_ps vph vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt, weak inversion at 5 ua keeps the pair working up to vctrl 1.05 v
Xamp_p1 amp_pa dummy amp_ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to the other input
Xamp_p2 gate_n vctrl amp_ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long nfet load, 5 ua
Xamp_nl1 amp_pa amp_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched load
Xamp_nl2 gate_n amp_pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-ab output stage
* the floating pair holds the sum of the output gate voltages, so either half moves both gates
* one unit from the helper mirror
Xab_psrc gate_p vph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit to vss
Xab_nsrc gate_n ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one finger of the pfet bias diode, 2.5 ua
Xab_p gate_n vbp_ab gate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one finger of the nfet bias diode, 2.5 ua
Xab_n gate_p vbn_ab gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one finger of the output pfet at 5 ua
Xab_bp1 ab_bp ab_bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two fingers of the floating pfet
Xab_bp2 vbp_ab vbp_ab ab_bp vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
* one unit to vss
Xab_bpsrc vbp_ab ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit from the helper mirror
Xab_bnsrc vbn_ab vph vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two fingers of the floating nfet
Xab_bn2 vbn_ab vbn_ab ab_bn vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16
* one finger of the output nfet at 5 ua
Xab_bn1 ab_bn ab_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* six fingers, about 30 ua quiescent, and over 300 ua with the gate pulled 1 v down
Xout_p dummy gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 nf=6 l=0.15 ad=1.74 as=2.32 pd=13.74 ps=18.32
* eight 1 um fingers, because a total width of 5 to 7 um at 0.15 um selects a bin that fails the model check
Xout_n dummy gate_n vss vss sky130_fd_pr__nfet_01v8 w=8 nf=8 l=0.15 ad=1.16 as=1.45 pd=10.32 ps=12.9
* miller capacitors, 0.5 pf each
Xcc_p dummy gate_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcc_n dummy gate_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 3.6 pf holds the dummy node within about 40 mv through a 1 ns one-sided pulse, before the amplifier takes over
Xamp_cap1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* second unit, a mim is limited to 30 um a side
Xamp_cap2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* force switch and select
* minimum inverter
Xinv_s1_n sel1b force_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_s1_p sel1b force_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
Xinv_s0_n sel0b force_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xinv_s0_p sel0b force_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* minimum size nand3, code 1 picks vforce_lo
Xlo_n1 lo_b force_en lo_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xlo_n2 lo_m1 sel1b lo_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xlo_n3 lo_m2 force_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xlo_p1 lo_b force_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xlo_p2 lo_b sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xlo_p3 lo_b force_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xlo_in lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xlo_ip lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* minimum size nand3, code 2 picks vforce_mid
Xmid_n1 mid_b force_en mid_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xmid_n2 mid_m1 force_sel1 mid_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xmid_n3 mid_m2 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xmid_p1 mid_b force_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xmid_p2 mid_b force_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xmid_p3 mid_b sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xmid_in mid mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xmid_ip mid mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* minimum size nand3, code 3 picks vforce_hi
Xhi_n1 hi_b force_en hi_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xhi_n2 hi_m1 force_sel1 hi_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xhi_n3 hi_m2 force_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xhi_p1 hi_b force_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xhi_p2 hi_b force_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size nand3
Xhi_p3 hi_b force_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
Xhi_in hi hi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nfet width for equal drive
Xhi_ip hi hi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* lvt transmission gates, since normal devices are both off near 0.85 v at 1.71 v supply
* about 1 kohm, small beside the ladder's source resistance
Xtg_lo_n vforce_lo lo vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x nfet width
Xtg_lo_p vforce_lo lo_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as the low gate
Xtg_mid_n vforce_mid mid vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as the low gate
Xtg_mid_p vforce_mid mid_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as the low gate
Xtg_hi_n vforce_hi hi vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as the low gate
Xtg_hi_p vforce_hi hi_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
C_wire_vctrl vctrl vss 30f
C_wire_dummy dummy vss 10f
C_wire_up_node up_node vss 10f
C_wire_dn_node dn_node vss 10f
C_wire_vbp vbp vss 5f
C_wire_vbnc vbnc vss 5f
C_wire_vbpc vbpc vss 5f
C_wire_ib_cp ib_cp vss 5f

.ends cp
