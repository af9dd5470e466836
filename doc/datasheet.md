# TXPLL datasheet

The TXPLL multiplies a 125 MHz reference by 32 to 4.0 GHz and delivers four 2 GHz CMOS clock phases for a quarter-rate serializer. The oscillator is a tail-less complementary LC core with a res_high_po resistor in series with each drain, tuned by a 5-bit switched MIM bank and pfet_01v8 varactors whose wells sit on vctrl. A CML master-slave divider gives I and Q, and each channel has its own CML-to-CMOS converter, duty-cycle corrector and duty sensor. The coil is a separate cell, connected at tp and tn. The control logic pll_ctrl calibrates the band, the pump code and the duty trims after reset.

The quadrature divider is drawn (layout/qdiv.tcl) and every sign-off bench simulates its extraction (capacitance only). Every other block is simulated from its schematic with estimated wire loads. Tables that come from runs before the divider was drawn say so. Each table names the run that made its figures. "Under signoff" means `signoff sim signoff/txpll.toml BENCH --corner NAME` or the whole `signoff run`; the other runs used the same kit ngspice settings outside signoff. Only the quadrature and duty-cycle figures include mismatch (8 fixed-seed samples a corner).

## Summary

Every row of the specification, with its least, typical (tt) and greatest figure over the corners, from one sign-off run. Rows with mismatch give the spread of their 8 samples a corner. Stretch rows gate nothing.

<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->

Figures of the clean-clone run of .ci/run at commit 97f7eff pinned to two cores.

| row | min | typical (tt) | max | limit | unit | corners | conditions | run |
|---|---|---|---|---|---|---|---|---|
| quad_spacing | 0.0894038 | 0.154731 to 2.20179 | 2.48045 | 3 max | ps | tt, ss, ff, ss_cold, ff_hot | largest error of the four I/Q crossing intervals from a quarter period, driven at 4.0 GHz through the oscillator buffer, before trim (extracted layout) | qdiv: qdiv, extracted layout |
| tuning_low | 3.38969 | 3.54897 | 3.74801 | 3.9 max | GHz | tt, ss, ff, ss_cold, ff_hot | lowest frequency of the lowest band within the control range (transistors) | txpll: vco, schematic |
| tuning_high | 4.35759 | 4.51152 | 4.65441 | 4.1 min | GHz | tt, ss, ff, ss_cold, ff_hot | highest frequency of the highest band within the control range (transistors) | txpll: vco, schematic |
| band_overlap | 4.3142 | 6.19065 | 7.5608 | 0.25 min | steps | tt, ss, ff, ss_cold, ff_hot | smallest overlap of two adjacent bands, as a share of the step between them (transistors) | txpll: vco, schematic |
| band_reach | 1.9417 | 3.14713 | 3.63649 | 1 min | steps | tt, ss, ff, ss_cold, ff_hot | smallest reach of any band from the mid force voltage to either end of the control range, as a share of the step to its neighbour (transistors) | txpll: vco, schematic |
| divider_3g90 | 31.9991 | 31.9995 | 31.9998 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio of the whole divider chain driven at 3.90 GHz through the oscillator buffer (transistors) | txpll: divider, schematic |
| divider_4g10 | 31.999 | 31.9995 | 31.9998 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio of the whole divider chain driven at 4.10 GHz through the oscillator buffer (transistors) | txpll: divider, schematic |
| divider_vco_lowest | 31.9974 | 31.9994 | 32.0001 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio with the oscillator at its lowest setting, so that bank search counts true in every band (transistors) | txpll: divider, schematic |
| divider_vco_highest | 31.9964 | 31.9996 | 31.9999 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio with the oscillator at its highest setting, so that bank search counts true in every band (transistors) | txpll: divider, schematic |
| bandwidth | 2.62284 | 3.23441 | 3.36225 | 2 to 4 | MHz | tt, ss, ff, ss_cold, ff_hot | closed-loop -3 dB bandwidth at the band and pump code that calibration chose (model) | txpll: loop, schematic |
| peaking | 0.666371 | 0.798129 | 1.07212 | 1.5 max | dB | tt, ss, ff, ss_cold, ff_hot | closed-loop peaking at the band and pump code that calibration chose (model) | txpll: loop, schematic |
| coldstart | 1 | 1 | 1 | 1 min |  | tt, ss, ff, ss_cold, ff_hot | the control logic, run against the model with this corner's block figures, calibrates and locks from reset (model and logic) | txpll: loop, schematic |
| jitter | 0.385135 |  | 0.404879 | 1.5 max | ps rms | ss, ss_cold | integrated jitter at the I/Q outputs, 10 kHz to 100 MHz (model, from simulated oscillator, pump and divider noise) | txpll: noise, schematic |
| phase_noise | -122.423 | -121.017 | -118.794 | -108 max | dBc/Hz | tt, ss, ff, ss_cold, ff_hot | oscillator phase noise at 1 MHz offset, estimated from the impulse sensitivity function and .noise (transistors) | txpll: noise, schematic |
| pn_10k_vs_twin | -16.0913 | -11.8786 | -6.72284 | -6 max, stretch | dB | tt, ss, ff, ss_cold, ff_hot | phase noise at 10 kHz less that of the twin with shorted drain resistors (transistors, estimate) | txpll: noise, schematic |
| pn_1m_vs_twin | -2.19789 | -0.982179 | -0.054504 | -1 to 1, stretch | dB | tt, ss, ff, ss_cold, ff_hot | phase noise at 1 MHz less that of the twin with shorted drain resistors (transistors, estimate) | txpll: noise, schematic |
| ref_spur | -89.0746 | -76.7657 | -74.3636 | -45 max | dBc | tt, ss, ff, ss_cold, ff_hot | reference spur from the control-voltage ripple at the static phase offset and the measured Kvco (transistors) | txpll: spur, schematic |
| duty_i | 49.9427 | 50.3167 to 50.5193 | 50.8312 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | duty cycle of the I output at the code that the trim search chose (transistors) | txpll: dcc, schematic |
| duty_q | 49.9717 | 50.2925 to 50.5285 | 50.817 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | duty cycle of the Q output at the code that the trim search chose (transistors) | txpll: dcc, schematic |
| quad_outputs | 6.69322 | 8.64006 to 15.0971 | 36.9308 | 3 max, stretch | ps | tt, ss, ff, ss_cold, ff_hot | largest error of the rising-edge intervals of the four CMOS outputs from a quarter period, after trim (transistors) | txpll: dcc, schematic |
| lock_typical | 4.38894 | 4.38894 | 4.38894 | 50 max | ps | tt | largest reference-to-feedback phase error over the last 20 reference cycles of the settling run, once settled: behavioural oscillator and dividers fitted to this corner's transistor runs, detector, pump, filter, bias and reference buffer as transistors | txpll: lock, schematic |
| lock_corners | 3.20066 | 4.38894 | 21.1847 | 50 max | ps | tt, ss, ff, ss_cold, ff_hot | largest reference-to-feedback phase error over the last 20 reference cycles of the settling run, once settled: behavioural oscillator and dividers fitted to this corner's transistor runs, detector, pump, filter, bias and reference buffer as transistors | txpll: lock, schematic |
| lock_settled | 0.360211 | 0.547091 | 1.12221 | 2 max | ps | tt, ss, ff, ss_cold, ff_hot | the larger of the last two absolute changes of the mean reference-to-feedback phase error between successive windows of 20 reference cycles (three windows) of the settling run: the run goes on until the error has settled, and a turning point of the error cannot pass for it | txpll: lock, schematic |
| lock_count | 0 | 0 | 0 | 0 max |  | tt, ss, ff, ss_cold, ff_hot | feedback periods that do not hold exactly 32 oscillator cycles, over ten reference cycles of the whole transistor deck started in lock, once with the reference 25 ps late and once 25 ps early | txpll: lock, schematic |
| lock_correction | 0 | 0 | 0 | 0 max |  | tt, ss, ff, ss_cold, ff_hot | 1 unless, between the ten-cycle run started 25 ps late and the one started 25 ps early (same deck, preset and codes), the difference of the mean control voltages has the correcting sign and the difference of the errors shrinks; the difference cancels a frequency error and a standing charge shared by both runs, and a dead zone or a weak pump counts here | txpll: lock, schematic |
| model_agreement | 6.30434 | 6.30434 | 7.57628 | 20 max | % | tt, ss, ff, ss_cold, ff_hot | largest difference between the transistors' late-less-early phase-error response over the ten cycles and the model's response to the same difference of first pulses, as a share of the starting difference; the model takes its parameters from this corner's block runs | txpll: lock, schematic |
| power | 22.923 | 22.923 | 22.923 | 36 max | mW | tt | supply power of the whole transistor deck in lock with loaded outputs (transistors) | txpll: lock, schematic |
| logic_bench | 0 | 0 | 0 | 0 max |  | tt | failed cases of the self-checking bench that closes the logic's loops around the model | txpll: logic, no netlist |
| logic_reset | 0 | 0 | 0 | 0 max |  | tt | outputs that are unknown after reset in Icarus | txpll: logic, no netlist |
| setup_slack_slow | 0.6722 | 0.6722 | 0.6722 | 0 min | ns | tt | worst setup slack at the slow corner with a 5 % derate, routed | txpll: flow, no netlist |
| hold_slack_slow | 0.3508 | 0.3508 | 0.3508 | 0 min | ns | tt | worst hold slack at the slow corner with a 5 % derate, routed | txpll: flow, no netlist |
| setup_slack_fast | 1.9886 | 1.9886 | 1.9886 | 0 min | ns | tt | worst setup slack at the fast corner with a 5 % derate, routed | txpll: flow, no netlist |
| hold_slack_fast | 0.0965 | 0.0965 | 0.0965 | 0 min | ns | tt | worst hold slack at the fast corner with a 5 % derate, routed | txpll: flow, no netlist |
| route_violations | 0 | 0 | 0 | 0 max |  | tt | violations left by the detailed router | txpll: flow, no netlist |
| pump_gain | 0.622136 | 0.805055 | 0.842994 | 0.85 min |  | tt, ss, ff, ss_cold, ff_hot | smallest incremental gain of the detector and pump over -100 to 100 ps of phase error in 10 ps steps, at the lowest, middle and highest pump codes, as a share of Icp at the code, with vctrl through the filter and the tank's 2f0 current on it (transistors) | txpll: pump, schematic |
| pump_offset | 5.18585 | 10.7583 | 22.0512 | 20 max | ps | tt, ss, ff, ss_cold, ff_hot | largest static phase offset at the lowest, middle and highest pump codes: standing charge per reference cycle at zero phase error over Icp at the code, leakage included (transistors) | txpll: pump, schematic |

<!-- end summary -->

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| junction temperature | -40 to 125 °C |
| reference | 125 MHz CMOS, 0 to vdd |
| output frequency | 2.0 GHz (oscillator 4.0 GHz) |

The corners of the figures are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, -40 °C, low R and C), ss_cold (ss, 1.71 V, -40 °C, high R and C) and ff_hot (ff, 1.71 V, 125 °C, low R and C).

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 125 MHz reference |
| clk_ctl | out | reference divided by two (62.5 MHz), clock of the control logic and the duty sensors |
| clk_fb | out | oscillator divided by 32, to the control logic's counter |
| tp, tn | inout | coil terminals |
| vctrl | inout | control voltage, for test |
| band4 to band0 | in | oscillator band, a set bit adds bank capacitance, so code 0 is the highest frequency |
| icp4 to icp0 | in | pump current, 60 µA + 10 µA × code (60 to 370 µA) |
| bias_en | in | bias generator enable |
| cp_en | in | pump enable |
| force_en, force_sel1, force_sel0 | in | connect vctrl to the force voltage 0.65 V (1), 0.85 V (2) or 1.05 V (3), each scaled by vdd/1.8. The pump is off while force_en is high |
| trim_i4 to trim_i0, trim_q4 to trim_q0, trim_ib4 to trim_ib0, trim_qb4 to trim_qb0 | in | duty trim of each output, offset binary with 16 neutral. A higher code raises the duty cycle of its own output (clk_i, clk_q, clk_ib or clk_qb) |
| dc_hi_i, dc_hi_q, dc_hi_ib, dc_hi_qb | out | duty sensor decisions, one for each output, 1 when that output's duty cycle is above 50 %, updated on the rising edge of clk_ctl |
| clk_i, clk_ib, clk_q, clk_qb | out | 2 GHz output phases |
| vdd, vss | supply | 1.8 V and ground |

## Loop

| figure | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| static phase error, last 20 cycles (ps) | 50 max | 4.39 | 7.21 | 5.54 | 3.20 | 21.18 | lock bench (settling run) |
| drift over three windows (ps) | 2 max | 0.55 | 1.10 | 1.12 | 0.93 | 0.36 | lock bench (settling run) |
| settling to within 5 ps of the final mean (ns) | | 264 | 352 | 264 | 320 | 976 | lock bench (settling run, 2 µs at ff_hot) |
| cycle count errors, ten cycles late and early | 0 | 0 | 0 | 0 | 0 | 0 | lock bench (ten-cycle runs) |
| wrong corrections | 0 | 0 | 0 | 0 | 0 | 0 | lock bench (ten-cycle runs) |
| model disagreement, late less early run (%) | 20 max | 6.30 | 6.38 | 7.17 | 7.58 | 6.35 | lock bench (ten-cycle runs) |
| supply power, whole deck in lock (mW) | 36 max at tt | 22.92 | 18.73 | 28.50 | 18.52 | 22.40 | lock bench (ten-cycle runs) |
| bandwidth (MHz) | 2.0 to 4.0 | 3.23 | 3.24 | 2.77 | 3.36 | 2.62 | loop bench (model fed by block runs) |
| peaking (dB) | 1.5 max | 0.80 | 0.67 | 1.07 | 0.69 | 1.04 | loop bench (model) |
| cold start of the control logic against the model | locks | yes | yes | yes | yes | yes | loop bench (model and logic) |
| band and pump code chosen | | 14, 7 | 8, 7 | 21, 7 | 9, 6 | 22, 8 | lock bench's own calibration, one for both runs |

The rows of this table come from the clean-clone run of .ci/run at commit 97f7eff pinned to two cores, under signoff, with the quadrature divider extracted and every other block schematic. The whole transistor loop (`make lock-full`, outside signoff) from a 150 ps start settled without a ramp to 2.58 ps at tt and 20.2 ps at ff_hot over the last 20 cycles, on the design of commit b4ca357 (every block schematic, with the first drain resistors and the converter's first inverters, loop notes, Results); it has not been rerun on the present design. The settled error at ff_hot leaves less than half of the 50 ps limit as margin.

Power counts the whole deck's supply with the outputs loaded, without the load inverters' own supply.

![settling run at tt](plots/loop_lock_tt.png)

![whole transistor loop at tt](plots/loop_full_tt.png)

![whole transistor loop at ff_hot](plots/loop_full_ff_hot.png)

The plots show the phase error of the settling run at tt (lock bench outside signoff, commit f951194) and of the whole transistor loop at tt and ff_hot (`make lock-full`, commit b4ca357), all on the schematic with the first drain resistors (loop notes).

## Oscillator

Oscillator bench under signoff at every corner, in the clean-clone run of .ci/run at commit bf0b4db (schematic). Runs of `python3 benches/vco.py --corner NAME` outside signoff gave the same figures to the printed digits. These figures are of the first drain resistors, 101 Ω and 51 Ω. The chosen 51 Ω and 25 Ω raise power by 0.6 to 1.0 mW and static pushing by up to 40 MHz/V and keep every tuning row met (drain-resistor sweep notes). The summary table gives the sign-off run on the chosen values.

![tuning curves](plots/tuning_curves.png)

The tuning curves of every band at tt, ss and ff come from the oscillator bench's runs on the chosen drain resistors (`make tuning-curves`, schematic, commit e7d6b60).

| figure | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| lowest frequency, band 31 at 0.45 V (GHz) | 3.90 max | 3.547 | 3.392 | 3.720 | 3.372 | 3.759 |
| highest frequency, band 0 at 1.25 V (GHz) | 4.10 min | 4.542 | 4.372 | 4.698 | 4.420 | 4.695 |
| smallest band overlap (steps) | 0.25 min | 6.69 | 4.56 | 8.20 | 6.43 | 6.27 |
| smallest reach from the mid force voltage (steps) | 1.0 min | 3.19 | 1.84 | 3.88 | 3.13 | 2.76 |
| smallest tank amplitude at 0.45 and 1.25 V, differential peak (V) | | 1.08 | 0.83 | 1.31 | 0.73 | 1.10 |
| local Kvco between the force voltages, every band (MHz/V) | | 174 to 380 | 95 to 352 | 220 to 386 | 174 to 402 | 138 to 383 |
| band at 4.0 GHz, vctrl there (V) | | 15, 0.890 | 9, 0.829 | 22, 0.877 | 9, 0.832 | 23, 0.787 |
| supply pushing at the lock point, static (MHz/V) | | -191 | -163 | -174 | -276 | -139 |
| supply pushing at the lock point, fast (MHz/V) | | -150 | -136 | -134 | -210 | -117 |
| core and buffer power (mW) | | 9.32 | 8.12 | 11.02 | 6.91 | 9.98 |

The pump's code range covers Icp·Kvco = 200 µA × 150 MHz/V within the loop-gain window for a local Kvco from 81 to 500 MHz/V, which holds every band above at every corner.

### Supply noise

The varactor gates sit at the tank's common mode, which follows the supply, so the oscillator is pushed by vdd. A supply tone of amplitude A at an offset fm above the loop bandwidth gives a spur at 20·log10(Kpush·A / (2·fm)) relative to the carrier. With the worst fast pushing (210 MHz/V at ss_cold), a 1 mV tone at 10 MHz gives a spur near -40 dBc. For a spur below -60 dBc such a tone must stay under 0.095 mV (0.13 mV at tt), and for -45 dBc under 0.54 mV (0.75 mV at tt). The oscillator's supply must be kept within these levels by its decoupling and by the rest of the chip.

## Detector and pump

Pump bench under signoff at every corner, in the clean-clone run at commit bf0b4db (schematic), a sweep of -100 to +100 ps in 10 ps steps at codes 0, 16 and 31, with vctrl through the filter and the tank's 2f0 current on it.

| figure | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| smallest incremental gain, share of Icp (own row pump_gain) | 0.85 min | 0.805, unmet | 0.841, unmet | 0.622, unmet | 0.843, unmet | 0.704, unmet |
| static phase offset, standing charge over Icp (own row pump_offset, ps) | 20 max | 10.8 | 15.4 | 5.2 | 22.1, unmet | 21.3, unmet |
| pulsed Icp at code 0, 16, 31 (µA) | | 57.3, 195.9, 318.1 | 46.9, 163.7, 266.7 | 63.3, 222.4, 358.9 | 52.7, 186.9, 297.8 | 53.3, 189.4, 302.9 |

Both rows stand in signoff/pending with these figures.

## Dividers and output path

Divider bench under signoff at every corner, in the clean-clone run at commit bf0b4db (schematic, on the earlier design: the divider's first sizing with estimated wire loads, the converter's first inverters and the first drain resistors), and the block benches of benches/blocks (`make block`, outside signoff, on the netlists named in the output-path notes). The block benches feed ib_div with 50 µA and ib_c2c with 25 µA at every corner. The converter and corrector rows come from the converter with its first inverters doubled to 2 µm and 5 µm (commit c3d6fb4), which keeps the duty rows met at ss_cold with mismatch (output-path notes). The corrector row was not rerun at ss and ff. The qdiv and duty sensor rows are of the earlier blocks, the first qdiv sizing and the sensor before its preamplifier, latch and reference divider were enlarged for a smaller offset. The present sensor gives -8.60 / 9.27 mV at tt and -8.21 / 8.73 mV at ss_cold (`make block BLOCK=dsense`, commit 6c175ac, output-path notes), and the present qdiv schematic 0.55 ps of I to Q error at tt (qdiv block bench by hand, commit d9b4a6d, layout notes).

| figure | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| ratio, oscillator buffer driven at 3.90 and 4.10 GHz | 31.99 to 32.01 | 31.9998 | 31.9997 | 31.9999 | 31.9998 | 31.9998 | divider bench |
| ratio, oscillator at its lowest and highest settings, worst | 31.99 to 32.01 | 32.0023 | 32.0023 | 32.0012 | 32.0043 | 32.0021 | divider bench |
| delay, buffer input to clk_fb at 4.0 GHz (ps) | | 1002 | 1284 | 786 | 1311 | 953 | divider bench |
| quadrature divider power behind the buffer (mW) | | 4.40 | 3.26 | 5.70 | 4.15 | 3.70 | divider bench |
| quadrature divider I to Q error at 4.0 GHz, no mismatch (ps) | | 0.52 | 0.58 | 0.43 | 0.58 | 0.46 | qdiv block bench |
| converter duty of out and outb at 2.0 GHz (%) | | 49.34, 49.72 | 49.93, 50.66 | 49.17, 49.29 | 48.27, 48.72 | 51.18, 51.23 | c2c block bench, commit c3d6fb4 |
| corrector duty of out, code 0 / 16 / 31 (%) | | 39.89 / 48.77 / 55.17 | | | 33.02 / 47.63 / 55.81 | 43.13 / 51.25 / 57.68 | dcc block bench, commit c3d6fb4 |
| duty sensor, average less reference at 49.5 / 50.5 % (mV) | | -8.26 / 9.74 | -8.04 / 9.06 | -8.43 / 10.46 | -7.98 / 9.11 | -7.69 / 9.41 | dsense block bench |

### Quadrature and duty cycle

From the clean-clone run of .ci/run at commit 3a2895c, under signoff, 8 mismatch samples at each corner, with the converter's first inverters doubled. The I/Q spacing comes from signoff/qdiv.toml on the extracted divider. The duty-cycle figures are the worse of out and outb of each channel at the codes that the trim search chose.

| figure | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| I/Q spacing error before trim, worst sample (ps) | 3 max | 2.20 | 2.48 | 1.86 | 2.43 | 2.31 | qdiv bench, extracted |
| duty_i after trim (%) | 49 to 51 | 50.32 to 50.52 | 49.94 to 50.44 | 50.25 to 50.49 | 50.62 to 50.83 | 50.13 to 50.21 | dcc bench, schematic |
| duty_q after trim (%) | 49 to 51 | 50.29 to 50.53 | 50.11 to 50.44 | 50.25 to 50.50 | 50.52 to 50.82 | 49.97 to 50.24 | dcc bench, schematic |
| rising-edge quadrature of the four outputs after trim (ps) | 3 max, stretch | 8.6 to 15.1 | 9.6 to 17.9 | 6.7 to 11.8 | 14.6 to 36.9 | 7.8 to 14.3 | dcc bench, schematic |

The duty rows are met at every corner. In the run at commit 32afd5e, before the converter's first inverters were doubled, two ss_cold samples missed them (output-path notes). Each output has its own trim code, so the trim moves the rising edges of the four outputs apart, and the quadrature after trim misses its stretch limit.

The duty sensor's input-referred offset (`python3 benches/dcc.py --offset`, schematic, commit 6c175ac, seeds 1 to 8) is -0.15 ± 0.63 mV at tt, -0.16 ± 0.61 mV at ss_cold and -0.14 ± 0.70 mV at ff_hot (mean ± σ), 0.035 to 0.041 % of duty cycle σ, against half a trim step of 0.055 to 0.095 % at mid-code. It is 0.37 to 0.75 of half a step, so not yet small against it.

### Drawn divider, schematic and extraction

![qdiv layout](plots/qdiv_layout.png)

| figure | schematic | extracted | run |
|---|---|---|---|
| area (µm²) | | 1888.5 | signoff/qdiv.toml, commit 32afd5e |
| wiring capacitance (fF) | | 185.7 | signoff/qdiv.toml, commit d9b4a6d |
| I/Q error without mismatch, tt (ps) | 0.079 | 0.210 | `signoff sim ... qdiv --samples 0`, commit d9b4a6d |
| swing a side at 4.0 GHz, tt (V) | 0.63 | 0.56 | benches/blocks/qdiv.sp by hand, commit d9b4a6d |
| highest input that divides, ss (GHz) | 8.31 (first sizing) | 6.06 | `benches/qdiv.py --sweep`, commits c2bcaab and d9b4a6d |
| highest input that divides, ss_cold / ff_hot (GHz) | 10.63 (first sizing) / | 7.81 / 7.38 | `benches/qdiv.py --sweep`, commit 2aca15e (extracted) |
| static phase error, last 20 cycles, tt / ff_hot (ps) | 1.06 / 23.06 | 6.06 / 23.39 | lock bench, clean-clone runs at bf0b4db (schematic, first sizing) and 32afd5e |
| model disagreement, tt / ff_hot (%) | 6.30 / 6.47 | 6.32 / 6.52 | cycles bench, same two runs |
| supply power in lock, tt (mW) | 21.80 | 21.89 | cycles bench, same two runs |

On the present drain resistors the oscillator's highest setting is 4.358 GHz at ss and 4.406 GHz at ss_cold (row tuning_high of the summary), so the extracted divider keeps at least 1.70 GHz of margin. The schematic column of the loop figures is of the divider's first sizing with estimated wire loads, before its tails and loads were enlarged for matching (quadrature notes).

## Bias

bias.sp block bench (`make block BLOCK=bias`, outside signoff).

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ib_cp, ib_buf, ib_div, ib_c2c (µA) | 20.0, 50.0, 50.0, 25.0 | 16.2, 40.6, 40.6, 20.3 | 24.5, 61.2, 61.2, 30.6 | 17.8, 44.4, 44.4, 22.2 | 20.2, 50.5, 50.5, 25.3 |
| start-up after enable to 99 % of ib_cp (µs) | 0.66 | 1.09 | 0.05 | 0.98 | 0.55 |
| force voltages lo, mid, hi (V) | 0.648, 0.848, 1.048 | 0.616, 0.806, 0.995 | 0.681, 0.890, 1.100 | 0.616, 0.806, 0.995 | 0.616, 0.805, 0.995 |

## Control logic

pll_ctrl (rtl/) runs on clk_ctl (62.5 MHz). After reset it enables the bias and the pump, searches the band, counts Kvco and sets the pump code, waits for lock, trims the four duty cycles and then trims the delay of the Q channel to quadrature (control logic notes). The analog pins of the same names connect to its outputs.

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | control clock, 62.5 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| clk_fb | in | 1 | divided oscillator |
| dc_hi_i, dc_hi_q, dc_hi_ib, dc_hi_qb | in | 1 | duty sensor decisions of out and outb of each channel, high when that output's duty cycle is above 50 % |
| quad_hi | in | 1 | quadrature sensor decision, high when Q lies nearer IB than I (Q late) |
| reg_addr, reg_wdata, reg_we | in | 5, 8, 1 | register write port, synchronous to clk |
| reg_rdata | out | 8 | read data, one cycle after reg_addr |
| bias_en, cp_en, force_en | out | 1 | bias, pump and vctrl force enables |
| force_sel | out | 2 | 1 low, 2 mid, 3 high force voltage |
| band | out | 5 | oscillator band, a higher code being a lower frequency |
| icp | out | 5 | pump code, Icp = 60 µA + 10 µA × code |
| trim_i, trim_q, trim_ib, trim_qb | out | 5 | duty trims of out and outb of each channel, offset binary with 16 neutral, a higher code raising the duty cycle of that output |
| qtrim | out | 5 | Q channel delay trim, offset binary with 16 neutral, a higher code adding delay to Q |
| locked, cal_fail, ready | out | 1 | status |

### Registers

The address is 5 bits wide. Writes to addresses not listed, and to read-only registers, are ignored. Reads of addresses not listed return 0. A register override acts on the output at once. A manual band or pump code also skips its search at the next calibration, and a manual band disables the neighbouring-band retry.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | ID | read | identification byte 0x32 | 0x32 |
| 0x1 | CONTROL | read, write | 0 manual band, 1 manual pump code, 2 manual trims (the four duty trims and qtrim), 3 restart (write 1, reads 0) | 0x00 |
| 0x2 | BAND_SET | read, write | 4:0 manual band | 16 |
| 0x3 | ICP_SET | read, write | 4:0 manual pump code | 14 |
| 0x4 | TRIM_I_SET | read, write | 4:0 manual I trim | 16 |
| 0x5 | TRIM_Q_SET | read, write | 4:0 manual Q trim | 16 |
| 0x6 | STATUS | read | 0 locked, 1 cal_fail, 2 ready, 3 watchdog flag, 7:4 state code | 0x00 |
| 0x7 | FAIL_CAUSE | read | 0 no feedback edge, 1 no band within reach, 2 Kvco outside the pump range, 3 acquisition timeout, 4 repeated loss of lock | 0x00 |
| 0x8 | BAND | read | 4:0 applied band | 16 |
| 0x9 | ICP | read | 4:0 applied pump code | 14 |
| 0xA | TRIM_I | read | 4:0 applied I trim | 16 |
| 0xB | TRIM_Q | read | 4:0 applied Q trim | 16 |
| 0xC | COUNT_LOW | read | last window count, bits 7:0 | 0 |
| 0xD | COUNT_HIGH | read | last window count, bits 15:8 | 0 |
| 0xE | KVCO_DIFFERENCE | read | Kvco count difference d, clipped to 0 to 255 | 0 |
| 0x10 | TRIM_IB_SET | read, write | 4:0 manual IB trim | 16 |
| 0x11 | TRIM_QB_SET | read, write | 4:0 manual QB trim | 16 |
| 0x12 | TRIM_IB | read | 4:0 applied IB trim | 16 |
| 0x13 | TRIM_QB | read | 4:0 applied QB trim | 16 |
| 0x14 | QTRIM_SET | read, write | 4:0 manual Q delay trim | 16 |
| 0x15 | QTRIM | read | 4:0 applied Q delay trim | 16 |
| 0x16 | TRIM_STATUS | read | 0 Q delay search ended at code 0 or 31 | 0x00 |

A restart clears cal_fail, the fail cause and the recalibration count and begins again at bias settling. TRIM_STATUS bit 0 is set when the last Q delay search ended at code 0 (Q still late at code 1) or at code 31 (Q still early at code 31). It does not stop the sequence, so ready still rises, and it clears when a new calibration begins.

## Phase noise and jitter

The figures are estimates. ngspice's devices are silent in transient, so the oscillator's phase noise comes from its impulse sensitivity function, measured with 24 small charge kicks at each noise node in one transient against an unkicked run on the same grid, and from the noise densities that .noise gives at the bias points of the cycle. The integrated jitter comes from the sampled loop model, which shapes the oscillator, pump, R1, divider and output-path noise at the band and pump code that calibration chose (noise notes). The summary table gives the sign-off run's figures at every corner.

| figure | ss | run |
|---|---|---|
| oscillator L(1 MHz) at 4 GHz (dBc/Hz) | −119.1 | noise bench, schematic, commit e7d6b60, outside signoff |
| oscillator less its twin with shorted drain resistors, 10 kHz / 1 MHz (dB) | −6.72 / −0.05 | same run |
| jitter at the I/Q outputs, 10 kHz to 100 MHz (ps rms) | 0.403 | same run |
| share of the jitter variance: pump, R1, oscillator, output path (%) | 77.2, 17.6, 2.6, 1.9 | same run |

![phase noise by source at ss](plots/phase_noise_ss.png)

The drain resistors (51 Ω on the nFET side, 25 Ω on the pFET side) come from the sweep of close-in noise against R in the drain-resistor sweep notes, which gave the lowest L(10 kHz) there at tt.

## Reference spur

The spur bench runs the reference buffer, detector, pump, filter and varactors as transistors at the loop's static phase offset and pump code, and turns each harmonic n of the control-voltage ripple into a spur of 20·log10(Kvco·Vn/(2·n·fref)) with the oscillator's measured Kvco. The parked leakage at the corner's temperature is part of every run.

| figure | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| reference spur (dBc) | −79.0 | −76.6 | −81.9 | −87.1 | −74.1 | spur bench, schematic, commit ea7f036 (first drain resistors), outside signoff |
| static offset (ps) | 1.70 | −13.51 | −8.06 | 2.52 | −20.31 | same runs |

In the clean-clone sign-off run at commit 3a2895c, on the chosen drain resistors, ref_spur was −81.5 to −74.4 dBc at tt, ss, ff and ff_hot (worst ff_hot). At ss_cold that run stopped at the bench's settling check. The bench now carries its settled run on while the ripple has not repeated, and the clean-clone run at commit 69c4bed gave −89.07 dBc there, with the other corners unchanged (spur notes).

## Control logic implementation

pll_ctrl goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make flow`), timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, clk at 62.5 MHz and clk_fb at 150 MHz, above the 145.5 MHz that band 0 gives at ff_hot (row tuning_high of the summary, 4.654 GHz). The crossings are constrained as the control logic notes list them (flow notes).

| figure | value | run |
|---|---|---|
| worst setup slack, slow / fast (ns) | 0.689 / 1.989 | flow bench, routed and extracted, commit 2c024e5, outside signoff |
| worst hold slack, slow / fast (ns) | 0.345 / 0.099 | same run |
| detailed router violations | 0 | same run |
