.subckt dcc in inb trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 out outb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* trim bit inverters, path a
* minimum size, static
Xtan4 trim_inv4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtap4 trim_inv4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtan3 trim_inv3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtap3 trim_inv3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtan2 trim_inv2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtap2 trim_inv2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtan1 trim_inv1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtap1 trim_inv1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtan0 trim_inv0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtap0 trim_inv0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* trim bit inverters, path b
* minimum size, static
Xtbn4 trimb_inv4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtbp4 trimb_inv4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtbn3 trimb_inv3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtbp3 trimb_inv3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtbn2 trimb_inv2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtbp2 trimb_inv2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtbn1 trimb_inv1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtbp1 trimb_inv1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtbn0 trimb_inv0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtbp0 trimb_inv0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* Each trim stage is starved by a footer bank and a header bank. A set bit turns on its header
* and turns off its footer, so the high time of each output grows with its own code (trim for
* out, trimb for outb).

* path a, in to out
* light load on the converter
Xan1 ax in vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2.4x the nfet, equal rise and fall
Xap1 ax in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
* trim stage, twice the input inverter
Xans ay ax af vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2.4x the nfet
Xaps ay ax ah vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* fixed footer, the only pull-down left at the end of the range
Xanf af vdd vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2.4x the fixed footer
Xapf ah vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
* footer bit 4, 16x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb4 af trim_inv4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
* header bit 4, 2.4x the footer
Xapb4 ah trim_inv4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* footer bit 3, 8x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb3 af trim_inv3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
* header bit 3, 2.4x the footer
Xapb3 ah trim_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* footer bit 2, 4x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb2 af trim_inv2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
* header bit 2, 2.4x the footer
Xapb2 ah trim_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* footer bit 1, 2x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb1 af trim_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* header bit 1, 2.4x the footer
Xapb1 ah trim_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* footer bit 0, 1x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb0 af trim_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* header bit 0, 2.4x the footer
Xapb0 ah trim_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* fanout of 2.5 into the output inverter
Xan3 az ay vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2.4x the nfet
Xap3 az ay vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* drives two serializer inputs with wire, about 100 fF
Xan4 out az vss vss sky130_fd_pr__nfet_01v8 w=5 nf=1 l=0.15
+ ad={ad_of(5,1)} as={as_of(5,1)} pd={pd_of(5,1)} ps={ps_of(5,1)}
* 2.3x the nfet, out and outb duty sum to 100 % at tt
Xap4 out az vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 nf=3 l=0.15
+ ad={ad_of(11.5,3)} as={as_of(11.5,3)} pd={pd_of(11.5,3)} ps={ps_of(11.5,3)}

* path b, inb to outb
* light load on the converter
Xbn1 bx inb vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2.4x the nfet, equal rise and fall
Xbp1 bx inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
* trim stage, twice the input inverter
Xbns by bx bf vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2.4x the nfet
Xbps by bx bh vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* fixed footer, the only pull-down left at the end of the range
Xbnf bf vdd vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2.4x the fixed footer
Xbpf bh vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
* footer bit 4, 16x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb4 bf trimb_inv4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
* header bit 4, 2.4x the footer
Xbpb4 bh trimb_inv4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* footer bit 3, 8x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb3 bf trimb_inv3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
* header bit 3, 2.4x the footer
Xbpb3 bh trimb_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* footer bit 2, 4x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb2 bf trimb_inv2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
* header bit 2, 2.4x the footer
Xbpb2 bh trimb_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* footer bit 1, 2x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb1 bf trimb_inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* header bit 1, 2.4x the footer
Xbpb1 bh trimb_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* footer bit 0, 1x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb0 bf trimb_inv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* header bit 0, 2.4x the footer
Xbpb0 bh trimb_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* fanout of 2.5 into the output inverter
Xbn3 bz by vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2.4x the nfet
Xbp3 bz by vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=1 l=0.15
+ ad={ad_of(4.8,1)} as={as_of(4.8,1)} pd={pd_of(4.8,1)} ps={ps_of(4.8,1)}
* drives two serializer inputs with wire, about 100 fF
Xbn4 outb bz vss vss sky130_fd_pr__nfet_01v8 w=5 nf=1 l=0.15
+ ad={ad_of(5,1)} as={as_of(5,1)} pd={pd_of(5,1)} ps={ps_of(5,1)}
* 2.3x the nfet, out and outb duty sum to 100 % at tt
Xbp4 outb bz vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 nf=3 l=0.15
+ ad={ad_of(11.5,3)} as={as_of(11.5,3)} pd={pd_of(11.5,3)} ps={ps_of(11.5,3)}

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
