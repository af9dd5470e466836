.subckt vco_buf tp tn op on ib_buf vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wdiode=5 wtail=190 nftail=38 wpair=20 nfpair=4

* input coupling, 100 ff a side, about three times the pair's gate, so three
* quarters of the tank swing reaches the pair and the pair can sit above the
* tank common mode
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* gate bias near 1.26 v, 26 ua divider
xrbt vdd vb vss sky130_fd_pr__res_high_po_0p35 l=20
xrbb vb vss vss sky130_fd_pr__res_high_po_0p35 l=48
* 0.5 pf keeps vb quiet at 2w0
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* 51 kohm feeds load the tank by under 1 %
xrgp vb gp vss sky130_fd_pr__res_high_po_0p35 l=50
xrgn vb gn vss sky130_fd_pr__res_high_po_0p35 l=50

* tail mirror, 50 ua in, 38 fingers of the diode's 5 um out (1.9 ma, within the 3.6 mw budget)
xmd ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w={wdiode} l=0.5 ad={ad_of(wdiode,1)} as={as_of(wdiode,1)} pd={pd_of(wdiode,1)} ps={ps_of(wdiode,1)}
xmt tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w={wtail} nf={nftail} l=0.5 ad={ad_of(wtail,nftail)} as={as_of(wtail,nftail)} pd={pd_of(wtail,nftail)} ps={ps_of(wtail,nftail)}

* input pair, wide enough to leave the tail 0.33 v at balance (0.26 v at ss), 5 um fingers
xm1 on gp tail vss sky130_fd_pr__nfet_01v8 w={wpair} nf={nfpair} l=0.15 ad={ad_of(wpair,nfpair)} as={as_of(wpair,nfpair)} pd={pd_of(wpair,nfpair)} ps={ps_of(wpair,nfpair)}
xm2 op gn tail vss sky130_fd_pr__nfet_01v8 w={wpair} nf={nfpair} l=0.15 ad={ad_of(wpair,nfpair)} as={as_of(wpair,nfpair)} pd={pd_of(wpair,nfpair)} ps={ps_of(wpair,nfpair)}

* 300 ohm loads, 0.57 v swing at 1.9 ma
xrlp vdd op vss sky130_fd_pr__res_high_po_2p85 l=1.4
xrln vdd on vss sky130_fd_pr__res_high_po_2p85 l=1.4

.ends vco_buf
