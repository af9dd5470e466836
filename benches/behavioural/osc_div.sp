* behavioural oscillator with its divide-by-32, a stand-in while the loop is closed

* phase of the divided clock in radians: the integral of 2 pi f(vctrl) / 32
.subckt osc_div vctrl fb clk_i clk_ib clk_q clk_qb vdd vss
+ params: f0=4.0e9 v0=0.85 kvco=150e6 cvar=0.5p
brate rate vss v = 2*3.14159265358979*({f0} + {kvco}*(v(vctrl,vss) - {v0}))/32
aphase rate ph phase_integral
.model phase_integral int(in_offset=0 gain=1 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)
cvar vctrl vss {cvar}

* clocks with 40 ps edges, driven through an output resistance
bfb fb_int vss v = v(vdd,vss)*0.5*(1 + tanh(30*sin(v(ph,vss) - 1.5707963)))
bi i_int vss v = v(vdd,vss)*0.5*(1 + tanh(2*sin(16*v(ph,vss))))
bib ib_int vss v = v(vdd,vss)*0.5*(1 - tanh(2*sin(16*v(ph,vss))))
bq q_int vss v = v(vdd,vss)*0.5*(1 + tanh(2*cos(16*v(ph,vss))))
bqb qb_int vss v = v(vdd,vss)*0.5*(1 - tanh(2*cos(16*v(ph,vss))))
rfb fb_int fb 200
ri i_int clk_i 200
rib ib_int clk_ib 200
rq q_int clk_q 200
rqb qb_int clk_qb 200
.ends osc_div

* divide-by-32 of a differential oscillator signal, in event-driven logic
.subckt div32_logic inp inn fb vdd vss
bdiff diff vss v = v(inp,inn)
aslice [diff] [clk0] slicer
.model slicer adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
ahigh one logic_high
.model logic_high d_pullup
at1 one clk0 null null q1 q1b toggle
at2 one q1b null null q2 q2b toggle
at3 one q2b null null q3 q3b toggle
at4 one q3b null null q4 q4b toggle
at5 one q4b null null q5 q5b toggle
.model toggle d_tff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
aout [q5] [fb_int] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40e-12 t_fall=40e-12)
bfb fb_drive vss v = v(vdd,vss)*v(fb_int,vss)
rfb fb_drive fb 200
.ends div32_logic
