.subckt lpf vctrl vss

* r1
* 0.35 um poly, length set for 15 kohm with both heads
Xr1 vctrl c1_top vss sky130_fd_pr__res_high_po_0p35 l=14.1

* c1, 25 units of 1.76 pf
* 29.5 um square, under the 30 um limit of one mim
Xc1_0 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_5 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_6 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_7 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_8 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_9 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_10 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_11 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_12 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_13 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_14 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_15 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_16 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_17 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_18 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_19 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_20 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_21 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_22 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_23 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* 29.5 um square, under the 30 um limit of one mim
Xc1_24 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* c2
* 0.5 pf, the oscillator's varactors and wells and the pump output add as much again
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* wire loads
C_wire_vctrl vctrl vss 20f

.ends lpf
