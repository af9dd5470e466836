.subckt dcc in inb trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 out outb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* trim bit inverters, path a, minimum size
Xtan4 trim_inv4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtap4 trim_inv4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtan3 trim_inv3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtap3 trim_inv3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtan2 trim_inv2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtap2 trim_inv2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtan1 trim_inv1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtap1 trim_inv1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtan0 trim_inv0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtap0 trim_inv0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* trim bit inverters, path b, minimum size
Xtbn4 trimb_inv4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtbp4 trimb_inv4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtbn3 trimb_inv3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtbp3 trimb_inv3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtbn2 trimb_inv2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtbp2 trimb_inv2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtbn1 trimb_inv1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtbp1 trimb_inv1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xtbn0 trimb_inv0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xtbp0 trimb_inv0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* Each trim stage is starved by a footer bank and a header bank. A set bit turns on its header
* and turns off its footer, so the high time of each output grows with its own code (trim for
* out, trimb for outb).

* path a, in to out, pfets at 2.4 times their nfets
Xan1 ax in vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xap1 ax in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xans ay ax af vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xaps ay ax ah vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* fixed footer, the only pull-down left at the end of the range
Xanf af vdd vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xapf ah vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
* binary footer and header bits, 0.42 um a unit for about 0.15 % a step at mid-code
Xanb4 af trim_inv4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
Xapb4 ah trim_inv4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xanb3 af trim_inv3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xapb3 ah trim_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xanb2 af trim_inv2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xapb2 ah trim_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xanb1 af trim_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xapb1 ah trim_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xanb0 af trim_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xapb0 ah trim_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xan3 az ay vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xap3 az ay vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* drives one serializer clock input with 25 fF of wire and the quadrature sensor's gates, strong
* enough that the output's mean lies 0.2 to 0.55 % below its duty cycle over the corners
Xan4 out az vss vss sky130_fd_pr__nfet_01v8 w=7.5 nf=2 l=0.15
+ ad={ad_of(7.5,2)} as={as_of(7.5,2)} pd={pd_of(7.5,2)} ps={ps_of(7.5,2)}
* 2.3x the nfet, as in the 5 um stage whose out and outb duty summed to 100 % at tt
Xap4 out az vdd vdd sky130_fd_pr__pfet_01v8 w=17.25 nf=4 l=0.15
+ ad={ad_of(17.25,4)} as={as_of(17.25,4)} pd={pd_of(17.25,4)} ps={ps_of(17.25,4)}

* path b, inb to outb, sized as path a
Xbn1 bx inb vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xbp1 bx inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xbns by bx bf vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xbps by bx bh vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
Xbnf bf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xbpf bh vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xbnb4 bf trimb_inv4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
Xbpb4 bh trimb_inv4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xbnb3 bf trimb_inv3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xbpb3 bh trimb_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xbnb2 bf trimb_inv2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xbpb2 bh trimb_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xbnb1 bf trimb_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xbpb1 bh trimb_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xbnb0 bf trimb_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xbpb0 bh trimb_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xbn3 bz by vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xbp3 bz by vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
Xbn4 outb bz vss vss sky130_fd_pr__nfet_01v8 w=7.5 nf=2 l=0.15
+ ad={ad_of(7.5,2)} as={as_of(7.5,2)} pd={pd_of(7.5,2)} ps={ps_of(7.5,2)}
Xbp4 outb bz vdd vdd sky130_fd_pr__pfet_01v8 w=17.25 nf=4 l=0.15
+ ad={ad_of(17.25,4)} as={as_of(17.25,4)} pd={pd_of(17.25,4)} ps={ps_of(17.25,4)}

* No keepers tie az and bz into antiphase, because each path now has its own code. Keepers of a
* quarter of the third inverter took 17 % of one path's trim onto the other output and cut the
* range by a fifth in dcc.sp at tt, so the two codes no longer set their outputs independently.

* wire load estimate
Cway ay vss 2f
Cwby by vss 2f
Cwaz az vss 3f
Cwbz bz vss 3f
Cwout out vss 5f
Cwoutb outb vss 5f
.ends dcc
