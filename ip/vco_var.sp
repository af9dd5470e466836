.subckt vco_var tp tn vctrl vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wv=22 nfv=4
* n-well outline of one device, from the finger width with its tap and enclosure
* and from the gates and contacted diffusions
.param well_w={wv/nfv+1.4} well_l={nfv*0.5+(nfv+1)*0.58+0.36}

* accumulation varactor, gate on the tank and well on vctrl
* the p+ source and drain go to vss rather than vctrl. they stay reverse biased
* to the well, and no channel can form while the gate sits above vss, so the
* device never inverts over the control range.
* 0.5 um length keeps q above 20 in accumulation, 5.5 um fingers
xvp vss tp vss vctrl sky130_fd_pr__pfet_01v8 w={wv} nf={nfv} l=0.5 ad={ad_of(wv,nfv)} as={as_of(wv,nfv)} pd={pd_of(wv,nfv)} ps={ps_of(wv,nfv)}
xvn vss tn vss vctrl sky130_fd_pr__pfet_01v8 w={wv} nf={nfv} l=0.5 ad={ad_of(wv,nfv)} as={as_of(wv,nfv)} pd={pd_of(wv,nfv)} ps={ps_of(wv,nfv)}

* n-well to substrate junctions, which load vctrl only
xwp vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area={well_w*well_l} perim={2*(well_w+well_l)}
xwn vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area={well_w*well_l} perim={2*(well_w+well_l)}

.ends vco_var
