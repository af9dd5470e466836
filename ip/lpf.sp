.subckt lpf vctrl vss

* r1 15 kohm, c1 44 pf and c2 about 1 pf in all give the loop 2.95 mhz of bandwidth, 0.7 db of peaking
* and 72 degrees of phase margin (the architecture, Loop); c2 counts everything on vctrl, so the
* varactors, their wells and the pump's own 0.5 pf output capacitor leave only 0.25 pf to build here

* r1
* 0.35 um poly, length set for 15 kohm with both heads
Xr1 vctrl c1_top vss sky130_fd_pr__res_high_po_0p35 l=14.1

* c1, 25 units of 1.76 pf
* each 29.5 um square, under the 30 um limit of one mim
Xc1_0 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_5 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_6 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_7 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_8 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_9 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_10 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_11 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_12 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_13 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_14 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_15 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_16 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_17 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_18 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_19 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_20 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_21 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_22 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_23 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
Xc1_24 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* c2
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* wire loads
C_wire_vctrl vctrl vss 20f

.ends lpf
