.subckt qdelay in inb q4 q3 q2 q1 q0 out outb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* code inverters, sized so the capacitors' kickback leaves the code lines still
Xcn4 code_inv4 q4 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xcp4 code_inv4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xdn4 code_buf4 code_inv4 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xdp4 code_buf4 code_inv4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xcn3 code_inv3 q3 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xcp3 code_inv3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xdn3 code_buf3 code_inv3 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xdp3 code_buf3 code_inv3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xcn2 code_inv2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xcp2 code_inv2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xdn2 code_buf2 code_inv2 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xdp2 code_buf2 code_inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xcn1 code_inv1 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xcp1 code_inv1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xdn1 code_buf1 code_inv1 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xdp1 code_buf1 code_inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xcn0 code_inv0 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xcp0 code_inv0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
Xdn0 code_buf0 code_inv0 vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xdp0 code_buf0 code_inv0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}

* Path a. The two inverters are equal, so each edge of out sees one rising and one falling loaded
* node and both edges move alike. Their width sets the step, about 0.6 ps a unit at tt.
Xan1 ax in vss vss sky130_fd_pr__nfet_01v8 w=4.1 nf=2 l=0.15
+ ad={ad_of(4.1,2)} as={as_of(4.1,2)} pd={pd_of(4.1,2)} ps={ps_of(4.1,2)}
Xap1 ax in vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 nf=3 l=0.15
+ ad={ad_of(9.8,3)} as={as_of(9.8,3)} pd={pd_of(9.8,3)} ps={ps_of(9.8,3)}
Xan2 out ax vss vss sky130_fd_pr__nfet_01v8 w=4.1 nf=2 l=0.15
+ ad={ad_of(4.1,2)} as={as_of(4.1,2)} pd={pd_of(4.1,2)} ps={ps_of(4.1,2)}
Xap2 out ax vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 nf=3 l=0.15
+ ad={ad_of(9.8,3)} as={as_of(9.8,3)} pd={pd_of(9.8,3)} ps={ps_of(9.8,3)}
* Binary capacitor banks on ax and out, 0.42 by 0.15 um a unit. A set bit turns on an nfet gate
* capacitor (source and drain at code_inv) and a pfet one (at code_buf), whose sum varies little over the swing.
* msb at 15.5 units, the full 16 made the 15 to 16 step a third larger than the others
Xac4x code_inv4 ax code_inv4 vss sky130_fd_pr__nfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xad4x code_buf4 ax code_buf4 vdd sky130_fd_pr__pfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xac3x code_inv3 ax code_inv3 vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xad3x code_buf3 ax code_buf3 vdd sky130_fd_pr__pfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xac2x code_inv2 ax code_inv2 vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xad2x code_buf2 ax code_buf2 vdd sky130_fd_pr__pfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xac1x code_inv1 ax code_inv1 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xad1x code_buf1 ax code_buf1 vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xac0x code_inv0 ax code_inv0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xad0x code_buf0 ax code_buf0 vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xac4o code_inv4 out code_inv4 vss sky130_fd_pr__nfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xad4o code_buf4 out code_buf4 vdd sky130_fd_pr__pfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xac3o code_inv3 out code_inv3 vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xad3o code_buf3 out code_buf3 vdd sky130_fd_pr__pfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xac2o code_inv2 out code_inv2 vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xad2o code_buf2 out code_buf2 vdd sky130_fd_pr__pfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xac1o code_inv1 out code_inv1 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xad1o code_buf1 out code_buf1 vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xac0o code_inv0 out code_inv0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xad0o code_buf0 out code_buf0 vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* path b, sized as path a
Xbn1 bx inb vss vss sky130_fd_pr__nfet_01v8 w=4.1 nf=2 l=0.15
+ ad={ad_of(4.1,2)} as={as_of(4.1,2)} pd={pd_of(4.1,2)} ps={ps_of(4.1,2)}
Xbp1 bx inb vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 nf=3 l=0.15
+ ad={ad_of(9.8,3)} as={as_of(9.8,3)} pd={pd_of(9.8,3)} ps={ps_of(9.8,3)}
Xbn2 outb bx vss vss sky130_fd_pr__nfet_01v8 w=4.1 nf=2 l=0.15
+ ad={ad_of(4.1,2)} as={as_of(4.1,2)} pd={pd_of(4.1,2)} ps={ps_of(4.1,2)}
Xbp2 outb bx vdd vdd sky130_fd_pr__pfet_01v8 w=9.8 nf=3 l=0.15
+ ad={ad_of(9.8,3)} as={as_of(9.8,3)} pd={pd_of(9.8,3)} ps={ps_of(9.8,3)}
* banks as in path a
Xbc4x code_inv4 bx code_inv4 vss sky130_fd_pr__nfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xbd4x code_buf4 bx code_buf4 vdd sky130_fd_pr__pfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xbc3x code_inv3 bx code_inv3 vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xbd3x code_buf3 bx code_buf3 vdd sky130_fd_pr__pfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xbc2x code_inv2 bx code_inv2 vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xbd2x code_buf2 bx code_buf2 vdd sky130_fd_pr__pfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xbc1x code_inv1 bx code_inv1 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xbd1x code_buf1 bx code_buf1 vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xbc0x code_inv0 bx code_inv0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xbd0x code_buf0 bx code_buf0 vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xbc4o code_inv4 outb code_inv4 vss sky130_fd_pr__nfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xbd4o code_buf4 outb code_buf4 vdd sky130_fd_pr__pfet_01v8 w=6.5 nf=2 l=0.15
+ ad={ad_of(6.5,2)} as={as_of(6.5,2)} pd={pd_of(6.5,2)} ps={ps_of(6.5,2)}
Xbc3o code_inv3 outb code_inv3 vss sky130_fd_pr__nfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xbd3o code_buf3 outb code_buf3 vdd sky130_fd_pr__pfet_01v8 w=3.36 nf=1 l=0.15
+ ad={ad_of(3.36,1)} as={as_of(3.36,1)} pd={pd_of(3.36,1)} ps={ps_of(3.36,1)}
Xbc2o code_inv2 outb code_inv2 vss sky130_fd_pr__nfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xbd2o code_buf2 outb code_buf2 vdd sky130_fd_pr__pfet_01v8 w=1.68 nf=1 l=0.15
+ ad={ad_of(1.68,1)} as={as_of(1.68,1)} pd={pd_of(1.68,1)} ps={ps_of(1.68,1)}
Xbc1o code_inv1 outb code_inv1 vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xbd1o code_buf1 outb code_buf1 vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15
+ ad={ad_of(0.84,1)} as={as_of(0.84,1)} pd={pd_of(0.84,1)} ps={ps_of(0.84,1)}
Xbc0o code_inv0 outb code_inv0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xbd0o code_buf0 outb code_buf0 vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* wire load estimate
Cwax ax vss 2f
Cwbx bx vss 2f
.ends qdelay
