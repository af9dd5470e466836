* txpll_analog for the settling run: the oscillator and dividers are a phase integrator fitted to the
* transistor open-loop runs, and the detector, pump, filter, bias and reference buffer are transistors

* feedback clock from the oscillator's phase; only the feedback edge is produced, so that the time
* step can grow between edges. the parameters come from the deck as global .param values.
.subckt phase_integrator vctrl fb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* the oscillator's own load on vctrl
cosc vctrl vss {osc_c}
iosc vctrl vss {osc_i}

* a first-order lag stands in for the divider chain's delay
blag lag_in vss v = v(vctrl, vss)
rlag lag_in lag 1k
clag lag vss {osc_delay / 1k}

* phase beyond the nominal 125 MHz in reference cycles, as volts on 1 nF
bphase vss phase i = 1n / {osc_ratio} * ({osc_f} - {osc_ratio} * {osc_f_ref}
+ + {osc_slope} * (v(lag, vss) - {osc_v}) + {osc_curve} * (v(lag, vss) - {osc_v}) * (v(lag, vss) - {osc_v}))
cphase phase vss 1n

* a slow edge where the total phase crosses a whole cycle, sharpened by two inverters like the
* static divider's output stage, so that a time step of tens of picoseconds still follows it
bslow slow vss v = v(vdd, vss) * 0.5 * (1 + tanh(8 * sin(6.283185307179586
+ * ({osc_f_ref} * time + v(phase, vss) + {osc_phase}))))
cslow slow vss 2f
* as the static divider's output inverters
xb1_n fbb slow vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15 ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
* 2x nfet width, balances rise and fall
xb1_p fbb slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15 ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* drives the detector input and its wire, as the divider's last stage
xb2_n fb fbb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15 ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
* 2x nfet width, balances rise and fall
xb2_p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15 ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
cw_fbb fbb vss 1f
.ends phase_integrator

.subckt txpll_analog ref_in clk_ctl clk_fb tp tn vctrl
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ bias_en cp_en force_en force_sel1 force_sel0
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi clk_i clk_ib clk_q clk_qb vdd vss

.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}

* reference and detector
xrefbuf ref_in ref clk_ctl vdd vss refbuf
xpfd ref clk_fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0
+ vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf

* oscillator and dividers
xosc vctrl clk_fb vdd vss phase_integrator

* bias, with its other outputs in diode loads
xbias bias_en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias
* the same diode as each consumer's bias input
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* the same diode as each consumer's bias input
xload_div ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* the same diode as each consumer's bias input
xload_c2c1 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
* the same diode as each consumer's bias input
xload_c2c0 ib_c2c0 ib_c2c0 vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}

* outputs left to the bench
rtank_p tp vss 10k
rtank_n tn vss 10k
rclk_i clk_i vss 10k
rclk_ib clk_ib vss 10k
rclk_q clk_q vss 10k
rclk_qb clk_qb vss 10k
rhi_i dc_hi_i vss 10k
rhi_q dc_hi_q vss 10k
rhi_ib dc_hi_ib vss 10k
rhi_qb dc_hi_qb vss 10k
rquad_hi quad_hi vss 10k

* wire loads
cw_ref ref vss 15f
cw_fb clk_fb vss 40f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 20f
cw_clk_ctl clk_ctl vss 30f
cw_ib_cp ib_cp vss 20f
.ends txpll_analog
