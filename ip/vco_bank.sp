.subckt vco_bank_unit tp tn gate bias vss
* 37.8 ff a side gives 15 ff differential from off to on
xca tp a sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcb tn b sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* 14 um keeps the on unit at q 42 and the off unit near 4 ff
xsw a gate b vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 81 kohm bias feeds, large against the off unit's 4 ghz impedance
xra a bias vss sky130_fd_pr__res_high_po_0p35 l=80
xrb b bias vss sky130_fd_pr__res_high_po_0p35 l=80
.ends vco_bank_unit

.subckt vco_bank tp tn band4 band3 band2 band1 band0 vdd vss

* fixed part of the tank, sets band 16 at 4.0 ghz
xfix tp tn sky130_fd_pr__cap_mim_m3_1 w=11.64 l=11.64

* bias inverters, minimum size since they drive only the bias feeds
* a set bit turns its units on and pulls their switch nodes to vss. a clear bit
* lifts them to vdd so the off junctions stay reverse biased over the swing.
xinvn4 bias4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp4 bias4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn3 bias3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 bias3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn2 bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 bias2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn1 bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 bias1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn0 bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp0 bias0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 4, 16 units
xb4u0 tp tn band4 bias4 vss vco_bank_unit
xb4u1 tp tn band4 bias4 vss vco_bank_unit
xb4u2 tp tn band4 bias4 vss vco_bank_unit
xb4u3 tp tn band4 bias4 vss vco_bank_unit
xb4u4 tp tn band4 bias4 vss vco_bank_unit
xb4u5 tp tn band4 bias4 vss vco_bank_unit
xb4u6 tp tn band4 bias4 vss vco_bank_unit
xb4u7 tp tn band4 bias4 vss vco_bank_unit
xb4u8 tp tn band4 bias4 vss vco_bank_unit
xb4u9 tp tn band4 bias4 vss vco_bank_unit
xb4u10 tp tn band4 bias4 vss vco_bank_unit
xb4u11 tp tn band4 bias4 vss vco_bank_unit
xb4u12 tp tn band4 bias4 vss vco_bank_unit
xb4u13 tp tn band4 bias4 vss vco_bank_unit
xb4u14 tp tn band4 bias4 vss vco_bank_unit
xb4u15 tp tn band4 bias4 vss vco_bank_unit

* bit 3, 8 units
xb3u0 tp tn band3 bias3 vss vco_bank_unit
xb3u1 tp tn band3 bias3 vss vco_bank_unit
xb3u2 tp tn band3 bias3 vss vco_bank_unit
xb3u3 tp tn band3 bias3 vss vco_bank_unit
xb3u4 tp tn band3 bias3 vss vco_bank_unit
xb3u5 tp tn band3 bias3 vss vco_bank_unit
xb3u6 tp tn band3 bias3 vss vco_bank_unit
xb3u7 tp tn band3 bias3 vss vco_bank_unit

* bit 2, 4 units
xb2u0 tp tn band2 bias2 vss vco_bank_unit
xb2u1 tp tn band2 bias2 vss vco_bank_unit
xb2u2 tp tn band2 bias2 vss vco_bank_unit
xb2u3 tp tn band2 bias2 vss vco_bank_unit

* bit 1, 2 units
xb1u0 tp tn band1 bias1 vss vco_bank_unit
xb1u1 tp tn band1 bias1 vss vco_bank_unit

* bit 0, 1 unit
xb0u0 tp tn band0 bias0 vss vco_bank_unit

.ends vco_bank
