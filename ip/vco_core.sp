.subckt vco_core tp tn vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wp=160 nfp=32 wn=80 nfn=16

* supply feed, five 129 ohm legs (26 ohm)
* the feed and return also hold down the core current at tt and ff. their drop
* grows with the current, so they cost little headroom at ss_cold before start-up.
xrf1 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrf2 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrf3 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrf4 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrf5 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1

* supply return, the same as the feed
xrr1 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1
xrr2 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1
xrr3 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1
xrr4 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1
xrr5 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1

* local decoupling, 7.7 pf, pole near 0.4 ghz with 52 ohm in the loop
xcf1 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf2 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf3 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf4 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf5 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf6 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf7 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf8 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pfet pair, twice the nfet width, 5 um fingers
xmp1 dp1 tn vddl vddl sky130_fd_pr__pfet_01v8 w={wp} nf={nfp} l=0.15 ad={ad_of(wp,nfp)} as={as_of(wp,nfp)} pd={pd_of(wp,nfp)} ps={ps_of(wp,nfp)}
xmp2 dp2 tp vddl vddl sky130_fd_pr__pfet_01v8 w={wp} nf={nfp} l=0.15 ad={ad_of(wp,nfp)} as={as_of(wp,nfp)} pd={pd_of(wp,nfp)} ps={ps_of(wp,nfp)}

* nfet pair, 80 um in 5 um fingers
* low threshold, because the standard pair at ss_cold is left with too little
* overdrive to start band 31 at 0.45 v
xmn1 dn1 tn vssl vss sky130_fd_pr__nfet_01v8_lvt w={wn} nf={nfn} l=0.15 ad={ad_of(wn,nfn)} as={as_of(wn,nfn)} pd={pd_of(wn,nfn)} ps={ps_of(wn,nfn)}
xmn2 dn2 tp vssl vss sky130_fd_pr__nfet_01v8_lvt w={wn} nf={nfn} l=0.15 ad={ad_of(wn,nfn)} as={as_of(wn,nfn)} pd={pd_of(wn,nfn)} ps={ps_of(wn,nfn)}

* drain resistors, 51 ohm on the nfet side and 25 ohm on the pfet side, from the lowest 10 kHz
* noise of the drain-resistor sweep (make drain-sweep, drain-sweep notes); 0.5 um segments in parallel
xrp1a dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp1b dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp1c dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp1d dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2a dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2b dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2c dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2d dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn1a tp dn1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn1b tp dn1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn2a tn dn2 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn2b tn dn2 vss sky130_fd_pr__res_high_po_5p73 l=0.5

.ends vco_core
