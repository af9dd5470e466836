.subckt vco_core tp tn vdd vss

* supply feed, twelve 129 ohm legs (10.8 ohm) keep the drop under 30 mv
xrfp1 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp2 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp3 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp4 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp5 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp6 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp7 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp8 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp9 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp10 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp11 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1
xrfp12 vdd vddl vss sky130_fd_pr__res_high_po_5p73 l=1

* supply return, one 129 ohm leg
* the return is made ten times the feed on purpose. it lifts vssl to about
* 0.18 v and the tank common mode to about 0.95 v, which keeps the upper end
* of the control range clear of the inversion side of the varactor c-v at ss.
xrfn1 vssl vss vss sky130_fd_pr__res_high_po_5p73 l=1

* local decoupling, 3.9 pf with 140 ohm of feed and return puts the pole near
* 0.3 ghz, well below 2w0
xcf1 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf2 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf3 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf4 vddl vssl sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pfet pair, twice the nfet width
xmp1 dp1 tn vddl vddl sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmp2 dp2 tp vddl vddl sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* nfet pair, 80 um so that band 31 at ss settles at 0.5 v differential peak
* from a small kick, where 48 um barely started
xmn1 dn1 tn vssl vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn2 dn2 tp vssl vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* drain resistors, 100 ohm on the nfet side and two of them in parallel on the
* pfet side
* first value, to be replaced from the close-in noise sweep: the largest round
* value that keeps band 31 above 0.5 v differential peak at ss. saturation at
* balance does not bind, since vds exceeds vdsat by 0.57 v at ss with only
* 70 mv across the resistor.
xrp1a dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp1b dp1 tp vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2a dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrp2b dp2 tn vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn1 tp dn1 vss sky130_fd_pr__res_high_po_5p73 l=0.5
xrn2 tn dn2 vss sky130_fd_pr__res_high_po_5p73 l=0.5

.ends vco_core
