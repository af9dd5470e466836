.subckt dsense out clk hi vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* average of the output, two rc sections
* 100 kohm unit, 30 ns with 300 fF
Xra1 out a1 vss sky130_fd_pr__res_high_po_0p35 l=100
* 300 fF
Xca1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* same unit, the second section takes the 2 GHz ripple below 0.1 mV
Xra2 a1 avg vss sky130_fd_pr__res_high_po_0p35 l=100
* 300 fF
Xca2 avg vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* mid-supply reference, two units a side so its source resistance equals the averager
* two units in series to vdd
Xrt1 vdd t1 vss sky130_fd_pr__res_high_po_0p35 l=100
* two units in series to vdd
Xrt2 t1 r1 vss sky130_fd_pr__res_high_po_0p35 l=100
* two units in series to vss
Xrb1 r1 t2 vss sky130_fd_pr__res_high_po_0p35 l=100
* two units in series to vss
Xrb2 t2 vss vss sky130_fd_pr__res_high_po_0p35 l=100
* 300 fF, matches the averager
Xcr1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* same unit as the averager
Xrr2 r1 ref vss sky130_fd_pr__res_high_po_0p35 l=100
* 300 fF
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
* 8 um by 2 um, 1.2 mV sigma for the pair
Xpa pm avg pt vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=2
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* matches the other input
Xpb pp ref pt vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=2
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* 60 kohm, 0.3 V drop at 5 uA and a gain near 8
Xrla vdd pm vss sky130_fd_pr__res_high_po_0p35 l=60
* matches the other load
Xrlb vdd pp vss sky130_fd_pr__res_high_po_0p35 l=60

* clocked latch, evaluates while clk is high
* tail switch
Xlt lt clk vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 4 um by 0.3 um, its 4 mV sigma is divided by the preamplifier gain
Xli1 x1 pp lt vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.3
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* matches the other input
Xli2 x2 pm lt vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.3
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* cross-coupled nfet
Xln1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* matches the other side
Xln2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* cross-coupled pfet
Xlp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* matches the other side
Xlp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* output precharge
Xlr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* output precharge
Xlr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* internal precharge, clears the last decision
Xlr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* internal precharge
Xlr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}

* nand set-reset latch holds the decision through the precharge
* minimum nand
Xs1n1 q o1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* minimum nand
Xs1n2 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* minimum nand
Xs1p1 q o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum nand
Xs1p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum nand
Xs2n1 qb o2 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* minimum nand
Xs2n2 s2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* minimum nand
Xs2p1 qb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum nand
Xs2p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* output buffer
* drives the synchroniser input and wire
Xbn hi qb vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2.4x the nfet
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
