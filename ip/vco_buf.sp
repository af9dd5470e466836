.subckt vco_buf tp tn op on ib_buf vdd vss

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

* tail mirror, 50 ua in, 40x out
xmd ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail ib_buf vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* input pair, wide enough to leave the tail 0.33 v at balance (0.26 v at ss)
xm1 on gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 op gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 300 ohm loads, 0.6 v swing at 2 ma
xrlp vdd op vss sky130_fd_pr__res_high_po_2p85 l=1.4
xrln vdd on vss sky130_fd_pr__res_high_po_2p85 l=1.4

.ends vco_buf
