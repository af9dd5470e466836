.subckt dcc in inb trim4 trim3 trim2 trim1 trim0 out outb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* trim bit inverters
* minimum size, static
Xtn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* minimum size, static
Xtn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* minimum size, static
Xtp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}

* Each trim stage is starved by a footer bank and a header bank. In path a a set bit turns on
* its header and turns off its footer, so the high time of out grows with the code. Path b takes
* the opposite sense from the same bits, so outb moves as the complement of out.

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
Xanb4 af trimb4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
* header bit 4, 2.4x the footer
Xapb4 ah trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* footer bit 3, 8x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb3 af trimb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
* header bit 3, 2.4x the footer
Xapb3 ah trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* footer bit 2, 4x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb2 af trimb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
* header bit 2, 2.4x the footer
Xapb2 ah trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* footer bit 1, 2x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb1 af trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* header bit 1, 2.4x the footer
Xapb1 ah trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* footer bit 0, 1x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xanb0 af trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* header bit 0, 2.4x the footer
Xapb0 ah trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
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
Xbnb4 bf trim4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 nf=2 l=0.15
+ ad={ad_of(6.72,2)} as={as_of(6.72,2)} pd={pd_of(6.72,2)} ps={ps_of(6.72,2)}
* header bit 4, 2.4x the footer
Xbpb4 bh trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* footer bit 3, 8x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb3 bf trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
* header bit 3, 2.4x the footer
Xbpb3 bh trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* footer bit 2, 4x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb2 bf trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
* header bit 2, 2.4x the footer
Xbpb2 bh trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* footer bit 1, 2x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb1 bf trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
* header bit 1, 2.4x the footer
Xbpb1 bh trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* footer bit 0, 1x the 0.42 um unit, unit sets about 0.15 % a step at mid-code
Xbnb0 bf trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
* header bit 0, 2.4x the footer
Xbpb0 bh trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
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

* cross-coupled keepers
* a quarter of the third inverter, aligns the paths without a fight
Xkazn az bz vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* 2.4x the keeper nfet
Xkazp az bz vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 nf=1 l=0.15
+ ad={ad_of(1.2,1)} as={as_of(1.2,1)} pd={pd_of(1.2,1)} ps={ps_of(1.2,1)}
* a quarter of the third inverter, aligns the paths without a fight
Xkbzn bz az vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
* 2.4x the keeper nfet
Xkbzp bz az vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 nf=1 l=0.15
+ ad={ad_of(1.2,1)} as={as_of(1.2,1)} pd={pd_of(1.2,1)} ps={ps_of(1.2,1)}

* wire load estimate
Cway ay vss 2f
Cwby by vss 2f
Cwaz az vss 3f
Cwbz bz vss 3f
Cwout out vss 5f
Cwoutb outb vss 5f
.ends dcc
