.subckt vco_bank_unit tp tn gate bias vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wsw=14 nfsw=4

* 3.9 um square a side, 13 ff differential from off to on at tt, which keeps the
* band 0 to band 31 frequency ratio, and with it the spread of kvco, small
xca tp a sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb tn b sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
* 14 um keeps the on unit near q 40 at tt and the off unit near 3 ff, 3.5 um fingers
xsw a gate b vss sky130_fd_pr__nfet_01v8 w={wsw} nf={nfsw} l=0.15 ad={ad_of(wsw,nfsw)} as={as_of(wsw,nfsw)} pd={pd_of(wsw,nfsw)} ps={ps_of(wsw,nfsw)}
* 81 kohm bias feeds, large against the off unit's 4 ghz impedance
xra a bias vss sky130_fd_pr__res_high_po_0p35 l=80
xrb b bias vss sky130_fd_pr__res_high_po_0p35 l=80
.ends vco_bank_unit

.subckt vco_bank tp tn band4 band3 band2 band1 band0 vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wbn=0.42 wbp=0.84

* fixed part of the tank, places band 0 above 4.1 ghz at ss and band 31 below
* 3.9 ghz at ff_hot with kvco centred in the pump's range
xfix tp tn sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6

* bias inverters, minimum size since they drive only the bias feeds
* a set bit turns its units on and pulls their switch nodes to vss. a clear bit
* lifts them to vdd so the off junctions stay reverse biased over the swing.
xinvn4 bias4 band4 vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={ad_of(wbn,1)} as={as_of(wbn,1)} pd={pd_of(wbn,1)} ps={ps_of(wbn,1)}
xinvp4 bias4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={ad_of(wbp,1)} as={as_of(wbp,1)} pd={pd_of(wbp,1)} ps={ps_of(wbp,1)}
xinvn3 bias3 band3 vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={ad_of(wbn,1)} as={as_of(wbn,1)} pd={pd_of(wbn,1)} ps={ps_of(wbn,1)}
xinvp3 bias3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={ad_of(wbp,1)} as={as_of(wbp,1)} pd={pd_of(wbp,1)} ps={ps_of(wbp,1)}
xinvn2 bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={ad_of(wbn,1)} as={as_of(wbn,1)} pd={pd_of(wbn,1)} ps={ps_of(wbn,1)}
xinvp2 bias2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={ad_of(wbp,1)} as={as_of(wbp,1)} pd={pd_of(wbp,1)} ps={ps_of(wbp,1)}
xinvn1 bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={ad_of(wbn,1)} as={as_of(wbn,1)} pd={pd_of(wbn,1)} ps={ps_of(wbn,1)}
xinvp1 bias1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={ad_of(wbp,1)} as={as_of(wbp,1)} pd={pd_of(wbp,1)} ps={ps_of(wbp,1)}
xinvn0 bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={ad_of(wbn,1)} as={as_of(wbn,1)} pd={pd_of(wbn,1)} ps={ps_of(wbn,1)}
xinvp0 bias0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={ad_of(wbp,1)} as={as_of(wbp,1)} pd={pd_of(wbp,1)} ps={ps_of(wbp,1)}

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
