.subckt dsense out clk hi vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* average of the output, two rc sections
* 100 kohm unit, 30 ns with 300 fF
Xra1 out a1 vss sky130_fd_pr__res_high_po_0p35 l=100
Xca1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* same unit, the second section takes the 2 GHz ripple below 0.1 mV
Xra2 a1 avg vss sky130_fd_pr__res_high_po_0p35 l=100
Xca2 avg vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* reference 0.25 % of vdd below mid-supply, two units a side so its source resistance equals the
* averager. An output's mean lies below its duty cycle at vdd/2 by 0.2 to 0.55 % over the corners
* (unequal edges into the serializer load and the quadrature sensor's gates), and the search ends up
* to one step below its balance; the upper units are 404 long against 400 so that the trimmed
* outputs centre on 50 % over the corners (output-path notes, Corrector bench)
* 100 kohm units 1.41 um wide, 16 times the area of the averager's, because their ratio sets
* the reference and the narrow units gave 1.6 mV sigma
Xrt1 vdd t1 vss sky130_fd_pr__res_high_po_1p41 l=404
Xrt2 t1 r1 vss sky130_fd_pr__res_high_po_1p41 l=404
Xrb1 r1 t2 vss sky130_fd_pr__res_high_po_1p41 l=400
Xrb2 t2 vss vss sky130_fd_pr__res_high_po_1p41 l=400
Xcr1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xrr2 r1 ref vss sky130_fd_pr__res_high_po_0p35 l=100
Xcr2 ref vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* preamplifier bias
* 200 kohm from vdd, about 5 uA into the diode
Xrbias vdd nb vss sky130_fd_pr__res_high_po_0p35 l=200
* long diode for the tail mirror
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2x the diode, 10 uA tail
Xnt pt nb vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}

* The preamplifier sets the offset and keeps the latch kickback off the averages.
* 32 um by 4 um in 4 um fingers, about 0.45 mV sigma for the pair
Xpa pm avg pt vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=4
+ ad={ad_of(32,8)} as={as_of(32,8)} pd={pd_of(32,8)} ps={ps_of(32,8)}
Xpb pp ref pt vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=4
+ ad={ad_of(32,8)} as={as_of(32,8)} pd={pd_of(32,8)} ps={ps_of(32,8)}
* 120 kohm, 0.6 V drop at 5 uA, gain near 10 so the latch offset is divided down
Xrla vdd pm vss sky130_fd_pr__res_high_po_0p35 l=120
Xrlb vdd pp vss sky130_fd_pr__res_high_po_0p35 l=120

* clocked latch, evaluates while clk is high
* tail switch
Xlt lt clk vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 8 um by 0.5 um, its sigma of about 2 mV is divided by the preamplifier gain
Xli1 x1 pp lt vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xli2 x2 pm lt vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* cross-coupled nfet, 0.3 um long for matching
Xln1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.3
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xln2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.3
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* cross-coupled pfet, 0.3 um long for matching
Xlp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.3
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xlp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.3
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* output precharge
Xlr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
Xlr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* internal precharge, clears the last decision
Xlr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
Xlr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}

* The latch outputs drive equal inverters, not the set-reset latch. A latch output tied straight to a
* gate of the set-reset latch saw a load that depended on the held decision, and the comparator
* kept its last decision against 3 mV of input.
* minimum, same state on both sides at every decision
Xi1n i1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xi1p i1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xi2n i2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xi2p i2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* nor set-reset latch holds the decision through the precharge
Xs1n1 qb i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xs1n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xs1p1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xs1p2 qb i1 s1 vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xs2n1 q i2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xs2n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xs2p1 s2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xs2p2 q i2 s2 vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}

* output buffer
* drives the synchroniser input and wire
Xbn hi qb vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xbp hi qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}

* wire load estimate
Cwavg avg vss 2f
Cwref ref vss 2f
Cwpm pm vss 1f
Cwpp pp vss 1f
Cwo1 o1 vss 1f
Cwo2 o2 vss 1f
.ends dsense
