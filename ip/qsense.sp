.subckt qsense clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* Each latch is set through its nfet stack by the rising edge of its set clock and reset through its
* pfet by the rising edge of its reset clock, inverted once. The stack is opened by en, its set clock
* inverted, 50 to 75 ps after the set edge, so the reset at a quarter period later never fights it.
* off is high outside the interval and is the node averaged, because its mean of about 0.69 vdd keeps
* the nfet preamplifier in saturation. Latches c and d are dummies, so every clock drives exactly one
* set input and one reset input and sees the same load and the same switching.

* latch a, set by clk_i, reset by clk_q
* reset inverter, its nfet takes the clock edge and sets the reset time
Xrn_a rb_a clk_q vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* only restores rb after the interval, kept small to spare the clock load
Xrp_a rb_a clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* weak nfet against the stack gate sets the set window, 64 ps at tt and 74 ps at ss
Xen_a en_a clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.6 nf=1 l=0.15
+ ad={ad_of(0.6,1)} as={as_of(0.6,1)} pd={pd_of(0.6,1)} ps={ps_of(0.6,1)}
Xep_a en_a clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* Set stack. The clock device's threshold over the 25 mV/ps clock slope is the largest term of the
* offset, so it is as large as the clock load allows.
Xss_a off_a clk_i m_a vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xse_a m_a en_a vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* reset pull-up, wide for a fast rise of off, whose shape enters the mean
Xu_a off_a rb_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
* keeper, weak and long so the stack and pull-up win within a few ps
Xon_a on_a off_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xop_a on_a off_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xkn_a off_a on_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xkp_a off_a on_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* latch b, set by clk_q, reset by clk_ib, sized as latch a
Xrn_b rb_b clk_ib vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xrp_b rb_b clk_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xen_b en_b clk_q vss vss sky130_fd_pr__nfet_01v8 w=0.6 nf=1 l=0.15
+ ad={ad_of(0.6,1)} as={as_of(0.6,1)} pd={pd_of(0.6,1)} ps={ps_of(0.6,1)}
Xep_b en_b clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xss_b off_b clk_q m_b vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xse_b m_b en_b vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xu_b off_b rb_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xon_b on_b off_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xop_b on_b off_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xkn_b off_b on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xkp_b off_b on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* latch c, dummy, set by clk_ib, reset by clk_qb
Xrn_c rb_c clk_qb vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xrp_c rb_c clk_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xen_c en_c clk_ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 nf=1 l=0.15
+ ad={ad_of(0.6,1)} as={as_of(0.6,1)} pd={pd_of(0.6,1)} ps={ps_of(0.6,1)}
Xep_c en_c clk_ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xss_c off_c clk_ib m_c vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xse_c m_c en_c vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xu_c off_c rb_c vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xon_c on_c off_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xop_c on_c off_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xkn_c off_c on_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xkp_c off_c on_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* latch d, dummy, set by clk_qb, reset by clk_i
Xrn_d rb_d clk_i vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xrp_d rb_d clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xen_d en_d clk_qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 nf=1 l=0.15
+ ad={ad_of(0.6,1)} as={as_of(0.6,1)} pd={pd_of(0.6,1)} ps={ps_of(0.6,1)}
Xep_d en_d clk_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xss_d off_d clk_qb m_d vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xse_d m_d en_d vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xu_d off_d rb_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
Xon_d on_d off_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xop_d on_d off_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xkn_d off_d on_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}
Xkp_d off_d on_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=1
+ ad={ad_of(0.42,1)} as={as_of(0.42,1)} pd={pd_of(0.42,1)} ps={ps_of(0.42,1)}

* average of off_a, two rc sections as in dsense
Xra1_a off_a a1_a vss sky130_fd_pr__res_high_po_0p35 l=100
Xca1_a a1_a vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xra2_a a1_a avg_a vss sky130_fd_pr__res_high_po_0p35 l=100
Xca2_a avg_a vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* average of off_b
Xra1_b off_b a1_b vss sky130_fd_pr__res_high_po_0p35 l=100
Xca1_b a1_b vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
Xra2_b a1_b avg_b vss sky130_fd_pr__res_high_po_0p35 l=100
Xca2_b avg_b vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* preamplifier bias, about 5 uA into the diode and a 10 uA tail
Xrbias vdd nb vss sky130_fd_pr__res_high_po_0p35 l=200
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
Xnt pt nb vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}

* Preamplifier. 128 um by 4 um in 4 um fingers, four times dsense's pair, for about 0.2 mV sigma.
* avg_b drives the side that raises quad_hi, so quad_hi is 1 when off_a averages lower (clk_q late).
Xpa pm avg_b pt vss sky130_fd_pr__nfet_01v8 w=128 nf=32 l=4
+ ad={ad_of(128,32)} as={as_of(128,32)} pd={pd_of(128,32)} ps={ps_of(128,32)}
Xpb pp avg_a pt vss sky130_fd_pr__nfet_01v8 w=128 nf=32 l=4
+ ad={ad_of(128,32)} as={as_of(128,32)} pd={pd_of(128,32)} ps={ps_of(128,32)}
* 120 kohm loads as in dsense, 1.41 um wide so their ratio adds little offset
Xrla vdd pm vss sky130_fd_pr__res_high_po_1p41 l=480
Xrlb vdd pp vss sky130_fd_pr__res_high_po_1p41 l=480

* clocked latch, evaluates while clk is high
Xlt lt clk vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* 16 um by 1 um, four times dsense's area, its offset divided by the preamplifier gain
Xli1 x1 pp lt vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
Xli2 x2 pm lt vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=1
+ ad={ad_of(16,4)} as={as_of(16,4)} pd={pd_of(16,4)} ps={ps_of(16,4)}
* cross-coupled pairs, 4 um by 0.5 um for matching
Xln1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xln2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xlp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.5
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
Xlp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.5
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* precharge
Xlr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
Xlr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
Xlr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}
Xlr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 nf=1 l=0.15
+ ad={ad_of(0.5,1)} as={as_of(0.5,1)} pd={pd_of(0.5,1)} ps={ps_of(0.5,1)}

* equal inverters, so the held decision does not load one latch output only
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
Xbn quad_hi qb vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
Xbp quad_hi qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}

* wire load estimate
Cwoa off_a vss 1f
Cwob off_b vss 1f
Cwavga avg_a vss 2f
Cwavgb avg_b vss 2f
Cwpm pm vss 1f
Cwpp pp vss 1f
Cwo1 o1 vss 1f
Cwo2 o2 vss 1f
.ends qsense
