.subckt dsense out clk hi vdd vss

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
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the diode, 10 uA tail
Xnt pt nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The preamplifier sets the offset and keeps the latch kickback off the averages.
* 8 um by 2 um, 1.2 mV sigma for the pair
Xpa pm avg pt vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the other input
Xpb pp ref pt vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 60 kohm, 0.3 V drop at 5 uA and a gain near 8
Xrla vdd pm vss sky130_fd_pr__res_high_po_0p35 l=60
* matches the other load
Xrlb vdd pp vss sky130_fd_pr__res_high_po_0p35 l=60

* clocked latch, evaluates while clk is high
* tail switch
Xlt lt clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um by 0.3 um, its 4 mV sigma is divided by the preamplifier gain
Xli1 x1 pp lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches the other input
Xli2 x2 pm lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nfet
Xln1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the other side
Xln2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pfet
Xlp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the other side
Xlp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output precharge
Xlr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output precharge
Xlr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* internal precharge, clears the last decision
Xlr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* internal precharge
Xlr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nand set-reset latch holds the decision through the precharge
* minimum nand
Xs1n1 q o1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nand
Xs1n2 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nand
Xs1p1 q o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum nand
Xs1p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum nand
Xs2n1 qb o2 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nand
Xs2n2 s2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum nand
Xs2p1 qb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum nand
Xs2p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* drives the synchroniser input and wire
Xbn hi qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.4x the nfet
Xbp hi qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* wire load estimate
Cwavg avg vss 2f
Cwref ref vss 2f
Cwpm pm vss 1f
Cwpp pp vss 1f
Cwo1 o1 vss 1f
Cwo2 o2 vss 1f
.ends
