# TXPLL datasheet

The TXPLL multiplies a 125 MHz reference by 32 to 4.0 GHz and delivers four 2 GHz CMOS clock phases for a quarter-rate serializer. The oscillator is a tail-less complementary LC core with a res_high_po resistor in series with each drain, tuned by a 5-bit switched MIM bank and pfet_01v8 varactors whose wells sit on vctrl. A CML master-slave divider gives I and Q, and each channel has its own CML-to-CMOS converter, delay trim and duty-cycle corrector, with a duty sensor on each of the four outputs and one quadrature sensor on all four. The coil is a separate cell, connected at tp and tn. The control logic pll_ctrl calibrates the band, the pump code, the duty trims and the Q channel's delay trim after reset.

The quadrature divider is drawn (layout/qdiv.tcl) and every sign-off bench simulates its extraction (capacitance only). Every other block is simulated from its schematic with estimated wire loads. Tables that come from runs before the divider was drawn say so. Each table names the run that made its figures. "Under signoff" means `signoff sim signoff/txpll.toml BENCH --corner NAME` or the whole `signoff run`; the other runs used the same kit ngspice settings outside signoff. Only the quadrature and duty-cycle figures include mismatch (8 fixed-seed samples a corner).

## Summary

Every row of the specification, with its least, typical (tt) and greatest figure over the corners, from one sign-off run. Rows with mismatch give the spread of their 8 samples a corner. Stretch rows gate nothing.

<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->

Figures of the clean-clone run of .ci/run at commit 3bb77af pinned to two cores.

| row | min | typical (tt) | max | limit | unit | corners | conditions | run |
|---|---|---|---|---|---|---|---|---|
| quad_spacing | 0.104445 | 0.168101 to 2.19569 | 2.47437 | 3 max | ps | tt, ss, ff, ss_cold, ff_hot | largest error of the four I/Q crossing intervals from a quarter period, driven at 4.0 GHz through the oscillator buffer, before trim (extracted layout) | qdiv: qdiv, extracted layout |
| tuning_low | 3.38985 | 3.54913 | 3.74816 | 3.9 max | GHz | tt, ss, ff, ss_cold, ff_hot | lowest frequency of the lowest band within the control range (transistors) | txpll: vco, schematic |
| tuning_high | 4.35802 | 4.51187 | 4.65483 | 4.1 min | GHz | tt, ss, ff, ss_cold, ff_hot | highest frequency of the highest band within the control range (transistors) | txpll: vco, schematic |
| band_overlap | 4.3125 | 6.19394 | 7.55063 | 0.25 min | steps | tt, ss, ff, ss_cold, ff_hot | smallest overlap of two adjacent bands, as a share of the step between them (transistors) | txpll: vco, schematic |
| band_reach | 1.94165 | 3.14476 | 3.63129 | 1 min | steps | tt, ss, ff, ss_cold, ff_hot | smallest reach of any band from the mid force voltage to either end of the control range, as a share of the step to its neighbour (transistors) | txpll: vco, schematic |
| divider_3g90 | 31.9991 | 31.9995 | 31.9998 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio of the whole divider chain driven at 3.90 GHz through the oscillator buffer (transistors) | txpll: divider, schematic |
| divider_4g10 | 31.999 | 31.9995 | 31.9998 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio of the whole divider chain driven at 4.10 GHz through the oscillator buffer (transistors) | txpll: divider, schematic |
| divider_vco_lowest | 31.9974 | 31.9994 | 32.0001 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio with the oscillator at its lowest setting, so that bank search counts true in every band (transistors) | txpll: divider, schematic |
| divider_vco_highest | 31.9964 | 31.9996 | 31.9999 | 31.99 to 32.01 |  | tt, ss, ff, ss_cold, ff_hot | ratio with the oscillator at its highest setting, so that bank search counts true in every band (transistors) | txpll: divider, schematic |
| bandwidth | 2.84289 | 3.49059 | 3.64531 | 2 to 4 | MHz | tt, ss, ff, ss_cold, ff_hot | closed-loop -3 dB bandwidth at the band and pump code that calibration chose (model) | txpll: loop, schematic |
| peaking | 0.625916 | 0.761779 | 1.05276 | 1.5 max | dB | tt, ss, ff, ss_cold, ff_hot | closed-loop peaking at the band and pump code that calibration chose (model) | txpll: loop, schematic |
| coldstart | 1 | 1 | 1 | 1 min |  | tt, ss, ff, ss_cold, ff_hot | the control logic, run against the model with this corner's block figures, calibrates and locks from reset (model and logic) | txpll: loop, schematic |
| jitter | 0.338952 |  | 0.371649 | 1.5 max | ps rms | ss, ss_cold | integrated jitter at the I/Q outputs, 10 kHz to 100 MHz (model, from simulated oscillator, pump and divider noise) | txpll: noise, schematic |
| phase_noise | -122.458 | -120.984 | -118.787 | -108 max | dBc/Hz | tt, ss, ff, ss_cold, ff_hot | oscillator phase noise at 1 MHz offset, estimated from the impulse sensitivity function and .noise (transistors) | txpll: noise, schematic |
| pn_10k_vs_twin | -16.0805 | -11.8337 | -7.65453 | -6 max, stretch | dB | tt, ss, ff, ss_cold, ff_hot | phase noise at 10 kHz less that of the twin with shorted drain resistors (transistors, estimate) | txpll: noise, schematic |
| pn_1m_vs_twin | -2.18488 | -0.930769 | -0.076033 | -1 to 1, stretch | dB | tt, ss, ff, ss_cold, ff_hot | phase noise at 1 MHz less that of the twin with shorted drain resistors (transistors, estimate) | txpll: noise, schematic |
| ref_spur | -89.1935 | -76.8963 | -74.4422 | -45 max | dBc | tt, ss, ff, ss_cold, ff_hot | reference spur from the control-voltage ripple at the static phase offset and the measured Kvco (transistors) | txpll: spur, schematic |
| duty_i | 49.5955 | 49.8828 to 50.1053 | 50.3118 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | duty cycle of the I output at the code that the trim search chose (transistors) | txpll: dcc, schematic |
| duty_q | 49.6612 | 49.9416 to 50.1876 | 50.5853 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | duty cycle of the Q output at the code that the trim search chose (transistors) | txpll: dcc, schematic |
| quad_outputs | 10.6143 | 12.7897 to 15.7518 | 26.6946 | 3 max, stretch | ps | tt, ss, ff, ss_cold, ff_hot | largest error of the rising-edge intervals of the four CMOS outputs from a quarter period, after trim (transistors) | txpll: dcc, schematic |
| lock_typical | 5.71816 | 5.71816 | 5.71816 | 50 max | ps | tt | largest reference-to-feedback phase error over the last 20 reference cycles of the settling run, once settled: behavioural oscillator and dividers fitted to this corner's transistor runs, detector, pump, filter, bias and reference buffer as transistors | txpll: lock, schematic |
| lock_corners | 5.28614 | 5.71816 | 21.4111 | 50 max | ps | tt, ss, ff, ss_cold, ff_hot | largest reference-to-feedback phase error over the last 20 reference cycles of the settling run, once settled: behavioural oscillator and dividers fitted to this corner's transistor runs, detector, pump, filter, bias and reference buffer as transistors | txpll: lock, schematic |
| lock_settled | 0.334199 | 0.91151 | 1.64515 | 2 max | ps | tt, ss, ff, ss_cold, ff_hot | the larger of the last two absolute changes of the mean reference-to-feedback phase error between successive windows of 20 reference cycles (three windows) of the settling run: the run goes on until the error has settled, and a turning point of the error cannot pass for it | txpll: lock, schematic |
| lock_count | 0 | 0 | 0 | 0 max |  | tt, ss, ff, ss_cold, ff_hot | feedback periods that do not hold exactly 32 oscillator cycles, over ten reference cycles of the whole transistor deck started in lock, once with the reference 25 ps late and once 25 ps early | txpll: lock, schematic |
| lock_correction | 0 | 0 | 0 | 0 max |  | tt, ss, ff, ss_cold, ff_hot | 1 unless, between the ten-cycle run started 25 ps late and the one started 25 ps early (same deck, preset and codes), the difference of the mean control voltages has the correcting sign and the difference of the errors shrinks; the difference cancels a frequency error and a standing charge shared by both runs, and a dead zone or a weak pump counts here | txpll: lock, schematic |
| model_agreement | 6.24393 | 6.25991 | 7.18147 | 20 max | % | tt, ss, ff, ss_cold, ff_hot | largest difference between the transistors' late-less-early phase-error response over the ten cycles and the model's response to the same difference of first pulses, as a share of the starting difference; the model takes its parameters from this corner's block runs | txpll: lock, schematic |
| power | 28.3413 | 28.3413 | 28.3413 | 36 max | mW | tt | supply power of the whole transistor deck in lock with loaded outputs (transistors) | txpll: lock, schematic |
| logic_bench | 0 | 0 | 0 | 0 max |  | tt | failed cases of the self-checking bench that closes the logic's loops around the model | txpll: logic, no netlist |
| logic_reset | 0 | 0 | 0 | 0 max |  | tt | outputs that are unknown after reset in Icarus | txpll: logic, no netlist |
| setup_slack_slow | 0.674 | 0.674 | 0.674 | 0 min | ns | tt | worst setup slack at the slow corner with a 5 % derate, routed | txpll: flow, no netlist |
| hold_slack_slow | 0.3486 | 0.3486 | 0.3486 | 0 min | ns | tt | worst hold slack at the slow corner with a 5 % derate, routed | txpll: flow, no netlist |
| setup_slack_fast | 1.9832 | 1.9832 | 1.9832 | 0 min | ns | tt | worst setup slack at the fast corner with a 5 % derate, routed | txpll: flow, no netlist |
| hold_slack_fast | 0.0958 | 0.0958 | 0.0958 | 0 min | ns | tt | worst hold slack at the fast corner with a 5 % derate, routed | txpll: flow, no netlist |
| route_violations | 0 | 0 | 0 | 0 max |  | tt | violations left by the detailed router | txpll: flow, no netlist |
| pump_gain | 0.520353 | 0.805031 | 0.856859 | 0.85 min |  | tt, ss, ff, ss_cold, ff_hot | smallest incremental gain of the detector and pump over -100 to 100 ps of phase error in 10 ps steps, at the lowest, middle and highest pump codes, as a share of Icp at the code, with vctrl through the filter and the tank's 2f0 current on it (transistors) | txpll: pump, schematic |
| pump_offset | 4.76965 | 10.7529 | 25.3999 | 20 max | ps | tt, ss, ff, ss_cold, ff_hot | largest static phase offset at the lowest, middle and highest pump codes: standing charge per reference cycle at zero phase error over Icp at the code, leakage included (transistors) | txpll: pump, schematic |
| code_step_pulse | 32.7631 | 39.8545 | 42.0825 | 45 min | % | tt, ss, ff, ss_cold, ff_hot | narrowest high or low pulse of out and outb, as a share of the output period, while the duty codes (trim and trimb) and then the Q delay code step between 15 and 16 at phases over the whole period, with the five bits together and with bit 4 two output periods before or after the others (transistors) | txpll: code_step, schematic |
| code_step_edge | 67.2025 | 93.5805 | 132.583 | 1 max | steps | tt, ss, ff, ss_cold, ff_hot | largest cycle-to-cycle move of the falling edge of out or outb from the converter's falling edge while the duty codes step between 15 and 16, over the steady move between the two codes, in the same sweep of phases and bit timing (transistors) | txpll: code_step, schematic |
| code_step_q_edge | 27.8085 | 37.3932 | 43.3458 | 1 max | steps | tt, ss, ff, ss_cold, ff_hot | largest cycle-to-cycle move of the falling edge of out or outb from the converter's falling edge while the Q delay code steps between 15 and 16, over the steady move between the two codes, in the same sweep of phases and bit timing (transistors) | txpll: code_step, schematic |
| duty_i_3sigma | 49.5033 | 49.7608 to 50.3014 | 50.5394 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | mean and three standard deviations of the I output's duty cycle at the code that the trim search chose, over the samples (transistors) | txpll: dcc, schematic |
| duty_q_3sigma | 49.4805 | 49.8685 to 50.3291 | 50.8365 | 49 to 51 | % | tt, ss, ff, ss_cold, ff_hot | mean and three standard deviations of the Q output's duty cycle at the code that the trim search chose, over the samples (transistors) | txpll: dcc, schematic |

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
| force_en, force_sel1, force_sel0 | in | connect vctrl to the low (1), mid (2) or high (3) force voltage. The mid voltage is a tap of a supply ladder (0.849 V at tt), and the low and high voltages lie a blended bias current times a res_high_po resistor below and above it (180 mV at tt, 161 mV at -40 °C and 207 mV at 125 °C, Bias). The pump is off while force_en is high |
| trim_i4 to trim_i0, trim_q4 to trim_q0, trim_ib4 to trim_ib0, trim_qb4 to trim_qb0 | in | duty trim of each output, offset binary with 16 neutral. A higher code raises the duty cycle of its own output (clk_i, clk_q, clk_ib or clk_qb) |
| qtrim4 to qtrim0 | in | delay trim of the Q channel (clk_q and clk_qb together), offset binary with 16 neutral, a higher code adding delay |
| dc_hi_i, dc_hi_q, dc_hi_ib, dc_hi_qb | out | duty sensor decisions, one for each output, 1 when that output's average is above the sensor's reference, updated on the rising edge of clk_ctl |
| quad_hi | out | quadrature sensor decision, 1 when the interval from clk_i to clk_q is longer than that from clk_q to clk_ib (Q late), updated on the rising edge of clk_ctl |
| clk_i, clk_ib, clk_q, clk_qb | out | 2 GHz output phases. Each output drives one serializer clock input (a kit inverter of 4 µm and 8 µm) with 25 fF of wire, and every duty and quadrature figure of this datasheet assumes that load. A heavier load, such as two such inputs with about 80 fF of wire, leaves the trimmed duty cycle above 51 % at ss_cold |
| vdd, vss | supply | 1.8 V and ground |

## Loop

| figure | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| static phase error, last 20 cycles (ps) | 50 max | 5.72 | 9.86 | 5.29 | 5.94 | 21.41 | lock bench (settling run) |
| drift over three windows (ps) | 2 max | 0.91 | 1.07 | 1.13 | 1.65 | 0.33 | lock bench (settling run) |
| settling to within 5 ps of the final mean (ns) |  | 248 | 328 | 272 | 320 | 880 | lock bench (settling run) |
| cycle count errors, ten cycles late and early | 0 | 0 | 0 | 0 | 0 | 0 | lock bench (ten-cycle runs) |
| wrong corrections | 0 | 0 | 0 | 0 | 0 | 0 | lock bench (ten-cycle runs) |
| model disagreement, late less early run (%) | 20 max | 6.26 | 6.24 | 7.18 | 6.94 | 6.37 | lock bench (ten-cycle runs) |
| supply power, whole deck in lock (mW) | 36 max at tt | 28.34 | 23.72 | 34.37 | 23.16 | 27.57 | lock bench (ten-cycle runs) |
| bandwidth (MHz) | 2.0 to 4.0 | 3.49 | 3.65 | 2.84 | 3.59 | 2.90 | loop bench (model fed by block runs) |
| peaking (dB) | 1.5 max | 0.76 | 0.63 | 1.05 | 0.66 | 0.98 | loop bench (model) |
| cold start of the control logic against the model | locks | yes | yes | yes | yes | yes | loop bench (model and logic) |
| band and pump code chosen | | 14, 9 | 8, 6 | 21, 10 | 9, 8 | 22, 7 | lock bench's own calibration, one for both runs |

The rows of this table come from the clean-clone run of .ci/run at commit 3bb77af pinned to two cores, under signoff, with the quadrature divider extracted and every other block schematic. The whole transistor loop (`make lock-full CORNER=tt`, outside signoff, schematic, on commit 6566b45 with the Q delay trims, the quadrature sensor and the PTAT-blended bias) from a 150 ps start settled without a ramp to 1.77 ps over the last 20 cycles at tt, with 0.94 ps of drift between windows, band 14, pump code 9 and 28.29 mW, in 4323 CPU s. At ff_hot the whole loop was last run on the design of commit b4ca357 (first drain resistors, the converter's first inverters, the V/R pump reference), where it settled to 20.2 ps; it has not been rerun on the present design. The settled error at ff_hot leaves less than half of the 50 ps limit as margin.

Power counts the whole deck's supply with the outputs loaded, without the load inverters' own supply. At tt it rose from 22.92 mW in the run at commit 97f7eff to 28.02 mW at commit 6566b45 with the two delay trims (about 1.2 mW each at tt in their block bench), the quadrature sensor (1.65 mW) and the PTAT share of the bias, and to 28.34 mW with the correctors' wider output inverters, which leaves 7.7 mW, 21 %, under the 36 mW limit.

![settling run at tt](plots/loop_lock_tt.png)

![whole transistor loop at tt](plots/loop_full_tt.png)

![whole transistor loop at ff_hot](plots/loop_full_ff_hot.png)

The plots show the phase error of the settling run at tt (lock bench outside signoff, commit f951194, first drain resistors), of the whole transistor loop at tt (`make lock-full`, commit 6566b45, the present design) and at ff_hot (`make lock-full`, commit b4ca357, first drain resistors), all on the schematic (loop notes).

### Loop gain over temperature

Calibration sets the band and the pump code once, at the temperature the die has when it starts. The pump reference ib_cp blends the V/R current with a PTAT current so that Icp rises as Kvco falls, and the span between the force voltages comes from the same current through res_high_po, so the Kvco count reads Kvco times the pump's temperature factor (Bias, and band-hold notes).

`make band-hold` (schematic, outside signoff, working tree on 5ed22e1 that became commit 14eb9bf; the oscillator, pump and bias netlists have not changed since) calibrates from the controller's counts at one temperature extreme and keeps the band and code at the other, one supply at a time. The share is Icp at the kept code times the local Kvco at the lock point, over the nominal 200 µA × 150 MHz/V; the window is -25 % to +22 %.

| process, supply | calibrated at -40 °C: at calibration, at 125 °C | calibrated at 125 °C: at calibration, at -40 °C |
|---|---|---|
| tt, 1.71 V | +4.7 %, -0.6 % | -14.2 %, -9.9 % |
| tt, 1.89 V | +7.9 %, +3.1 % | +3.1 %, +7.9 % |
| ss, 1.71 V | +0.5 %, -17.7 % | -6.5 %, +14.5 % |
| ss, 1.89 V | -3.2 %, -4.5 % | -24.6 %, -22.7 % |
| ff, 1.71 V | +14.1 %, +3.7 % | -9.3 %, -0.5 % |
| ff, 1.89 V | +8.3 %, +18.7 % | +12.2 %, +10.5 % |

Every case holds, with the lock voltage at least 0.27 V inside the control range. The smallest margins are 2.3 % (ss, 1.89 V, calibrated hot) and 3.3 % (ff, 1.89 V, calibrated cold). Before the PTAT blend the same bench, with the cold case at 1.71 V and the hot case at 1.89 V, gave -28.7 % and +31.8 % at tt and -41.0 % and +35.0 % at ss. The band-hold run was made before the Q delay trim and the quadrature sensor joined the netlist; neither is in the oscillator or pump decks that it runs.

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

Pump bench under signoff at every corner, in the clean-clone run of .ci/run at commit 6566b45 pinned to two cores (schematic), a sweep of -100 to +100 ps in 10 ps steps at codes 0, 16 and 31, with vctrl through the filter and the tank's 2f0 current on it, and ib_cp from the PTAT-blended bias at the corner.

| figure | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| smallest incremental gain, share of Icp (own row pump_gain) | 0.85 min | 0.805, unmet | 0.798, unmet | 0.520, unmet | 0.857 | 0.715, unmet |
| static phase offset, standing charge over Icp (own row pump_offset, ps) | 20 max | 10.8 | 16.7 | 4.8 | 25.4, unmet | 21.1, unmet |
| pulsed Icp at code 0, 16, 31 (µA) | | 57.3, 195.9, 318.2 | 55.4, 193.3, 311.3 | 56.0, 197.7, 320.6 | 48.2, 170.4, 273.0 | 63.0, 219.8, 346.0 |

On the V/R reference (clean-clone run at commit bf0b4db) the gain was 0.622 at ff and 0.843 at ss_cold and the offset 22.1 ps at ss_cold; the blend lowers the current cold and raises it hot, and both rows moved with it (pump notes, On the PTAT-blended reference). Both rows stand in signoff/pending with these figures.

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

### Trims and sensors

Each of the four outputs has a 5-bit duty trim in its corrector (dcc), and the Q channel has a 5-bit delay trim (qdelay) between its converter and its corrector that moves both edges of clk_q and clk_qb. The I channel has the same delay stage held at code 16, so the channels match there. All codes are offset binary with 16 neutral. The figures below are `make block BLOCK=<block> CORNER=<corner>` on the working tree on 5ed22e1 (schematic, one run a corner, output-path notes); ip/dcc.sp and ip/qdelay.sp have not changed since.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| duty trim: duty of out at code 0 / 16 / 31 (%) | 40.19 / 49.16 / 55.61 | 36.90 / 49.15 / 59.39 | 41.69 / 48.51 / 52.67 | 32.59 / 47.67 / 55.94 | 43.58 / 51.80 / 58.28 |
| duty trim: step 15 to 16 / 16 to 17 (%) | 0.16 / 0.10 | 0.25 / 0.15 | 0.11 / 0.07 | 0.25 / 0.14 | 0.15 / 0.11 |
| duty trim: largest step (%) | 2.67 | 3.74 | 1.98 | 4.71 | 2.58 |
| duty trim: movement of its own rising edge over the code (ps) | 43.3 | 55.4 | 34.3 | 66.2 | 39.9 |
| delay trim: range below / above code 16, rising edge of out (ps) | 9.9 / 9.1 | 12.8 / 11.9 | 7.9 / 7.2 | 10.5 / 9.6 | 10.2 / 9.5 |
| delay trim: rising step 15 to 16 / 16 to 17 (ps) | 0.55 / 0.62 | 0.56 / 0.84 | 0.49 / 0.50 | 0.62 / 0.67 | 0.43 / 0.67 |
| delay trim: smallest / largest rising step (ps) | 0.55 / 0.76 | 0.56 / 0.95 | 0.43 / 0.61 | 0.60 / 0.79 | 0.43 / 0.75 |
| delay trim: duty change of out over the code (%) | 0.05 | 0.05 | 0.06 | 0.06 | 0.24 |
| delay trim: power at code 16, both paths (mW) | 1.24 | 1.13 | 1.36 | 1.08 | 1.18 |

Every edge of the delay trim is monotonic in the code. Its range is at least ±7.1 ps against the quadrature error before the Q trim of up to 25.1 ps in the corrector bench's runs (next section), so the Q trim reaches an end of its range in some samples.

The quadrature sensor (qsense) times clk_i to clk_q and clk_q to clk_ib on the rising edges with two matched set-reset latches and compares their averages, 6.1 to 8.0 mV per ps of skew (`make block BLOCK=qsense`, every corner, every decision right at ±1 and ±3 ps). Its offset over 8 mismatch seeds (`python3 benches/qsense.py --corner tt,ss_cold,ff_hot --seeds 1-8`, commit ebaa3db's tree) is 0.33 to 0.56 ps σ of skew, largest 1.12 ps, almost all from the latches; the comparator's own share is 0.037 to 0.052 ps σ. Referred to the interval difference (twice the skew) the offset is above half the trim step, so the sensor's offset alone can leave Q a step or two from quadrature (qsense notes). It draws 1.4 to 1.8 mW.

The duty sensors' offset is given under Quadrature and duty cycle.

### Trims over temperature

At a fixed code the duty cycle of each output drifts with the die temperature. The trim table (`make duty-fit`, the corrector and Q delay block decks at 1.71 V with low R and C, schematic, model notes, Trim table) gives at code 16:

| figure | tt, -40 °C | tt, 125 °C | ff, -40 °C | ff, 125 °C |
|---|---|---|---|---|
| duty of out / outb (%) | 50.39 / 50.73 | 50.51 / 50.56 | 50.09 / 50.37 | 51.41 / 51.49 |
| duty step 15 to 16, out (%) | 0.184 | 0.200 | 0.142 | 0.153 |
| Q delay (ps) | 92.35 | 96.67 | 81.26 | 86.12 |

That is -0.001 to 0.001 % of duty per °C at tt and 0.007 to 0.008 % per °C at ff, and 0.026 to 0.029 ps per °C of Q delay, so in these block decks, at code 16 and with fixed bias currents, a code held from -40 to 125 °C moves an output by 0.1 to 1.3 % of duty. The whole output path, with the bias block and at the codes that the search chooses, moves further at ff, so a held code leaves 49 to 51 % after a smaller change of temperature than these figures give.

With TRACK set each trim follows its sensor in ready at one code at most every 64 clk cycles (0.98 codes a µs at 62.5 MHz), and only when two successive decisions agree. A trim in balance alternates between two neighbouring codes, two steps on each. In the control logic's bench on this table (`python3 tb/run.py`, model, control logic notes, Results), a search at -40 °C followed by a ramp to 125 °C and back over 480 steps of 64 cycles kept every output within 49.64 to 50.25 % on the tt rows and 49.14 to 50.65 % on the ff rows with ready high, against 49 to 51 %. The ff figure at 49.14 % is clk_qb, whose offset in the bench puts its balance on codes 3 to 6 of the ff rows, where one code is 0.4 to 1.0 % of duty.

TRACK is 0 after reset, and tracking should stay off. The trim codes reach the corrector and the Q delay trim straight from the logic's flops, and each bit's inverter settles its bank at its own pace, so a code that changes while the clocks run passes through codes far from both ends of the change. The code-step bench (`python3 benches/code_step.py --corner <corner>` at commit 085e1f8, schematic, every corner, output-path notes, Code changes while the clocks run) steps each code between 15 and 16 at phases over the whole period:

| figure | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| narrowest output pulse, bits together / bit 4 apart (% of the period) | 45 min | 44.43 / 39.85 | 41.96 / 35.75 | 46.16 / 42.08 | 38.43 / 32.76 | 44.79 / 41.72 |
| largest falling-edge move of a duty change (steps of 15 to 16) | 1.0 max | 93.6 | 67.2 | 132.6 | 83.9 | 88.8 |
| largest falling-edge move of a Q delay change (steps) | 1.0 max | 37.4 | 43.3 | 39.1 | 27.8 | 35.9 |

A balanced trim changes its code about once every two steps (142 to 153 changes in 300 steps in the logic bench's dither case), so with TRACK set the present blocks would put a runt pulse on the outputs every few microseconds. The three rows stand unmet in signoff/pending. A register at the blocks that loads all bits of a stable code on one edge of its own channel's clock, with drivers sized to the banks, was simulated at block level: it kept every pulse above 46 % at four corners but still moved an edge by up to 78.5 steps, because its fixed delay lands in the blocks' sensitive windows differently at each corner (output-path notes). It is not in the product.

### Quadrature and duty cycle

From the clean-clone run of .ci/run at commit 3bb77af pinned to two cores, under signoff, 8 mismatch samples at each corner (schematic), which gave every figure of `signoff sim signoff/txpll.toml dcc` at commit 085e1f8 to the printed digit. The I/Q spacing comes from signoff/qdiv.toml on the extracted divider in the same run. The duty-cycle figures are the worse of out and outb of each channel at the codes that the trim search chose. The quadrature figures are the largest error of the four rising-edge intervals from a quarter period, before the Q delay search (duty trims applied, Q trim at 16) and after it.

| figure | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| I/Q spacing error before trim, worst sample (ps) | 3 max | 2.20 | 2.47 | 1.86 | 2.42 | 2.31 | qdiv bench, extracted |
| duty_i after trim (%) | 49 to 51 | 49.88 to 50.11 | 49.60 to 49.90 | 49.84 to 50.20 | 49.81 to 50.31 | 49.73 to 49.93 | dcc bench, schematic |
| duty_q after trim (%) | 49 to 51 | 49.94 to 50.19 | 49.86 to 50.14 | 49.97 to 50.15 | 49.92 to 50.59 | 49.66 to 49.96 | dcc bench, schematic |
| duty_i, mean less and plus three standard deviations (%) | 49 to 51 | 49.76 to 50.30 | 49.50 to 50.01 | 49.77 to 50.38 | 49.55 to 50.54 | 49.63 to 50.05 | dcc bench, schematic |
| duty_q, mean less and plus three standard deviations (%) | 49 to 51 | 49.87 to 50.33 | 49.68 to 50.25 | 49.90 to 50.26 | 49.66 to 50.84 | 49.48 to 50.18 | dcc bench, schematic |
| quadrature of the four outputs with the duty trims, before the Q trim (ps) | | 8.1 to 15.5 | 9.9 to 18.1 | 6.4 to 11.6 | 14.7 to 38.5 | 7.6 to 13.4 | dcc bench, schematic |
| quadrature after the Q trim, row quad_outputs (ps) | 3 max, stretch | 12.8 to 15.8 | 15.2 to 18.5 | 10.6 to 12.9 | 11.3 to 26.7 | 11.6 to 14.6 | dcc bench, schematic |
| Q delay code chosen | | 4 to 17 | 6 to 16 | 4 to 16 | 0 to 31, three samples at an end | 5 to 14 | dcc bench, schematic |

The duty rows are met at every corner, from 49.60 % (ss) to 50.59 % (ss_cold). Over each corner's eight samples the mean less and plus three standard deviations (rows duty_i_3sigma and duty_q_3sigma) lies within 49.48 to 50.84 %, the upper end at ss_cold. dsense's reference sits 0.25 % of vdd below mid-supply, because an output's mean lies 0.2 to 0.55 % below its duty cycle over the corners and the search ends up to one step below its balance (output-path notes).

The quadrature row is missed at every corner. The Q delay search centres Q between I and IB. It lowered the error in 6 of the 40 samples, among them the two ss_cold samples whose error before it was largest (36.0 and 38.5 ps, down to 23.1 and 26.7 ps), and raised it by 0.05 to 5.5 ps in the other 34. The largest interval is set by the spacing within each complementary pair: I to IB and Q to QB were 234 to 244 ps apart against 250 in the runs read edge by edge (output-path notes), and no trim acts on that spacing. With both pairs short by s, centring Q between I and IB leaves an error of about 1.5·s, while Q a quarter period after I would leave s, so the search's aim is not the best for this row once the pairs are short. In three ss_cold samples the search ended at code 0 or 31, the ends of its range, which TRIM_STATUS reports. The stretch row stands in signoff/pending with these figures.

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

The bias block gives the V/R currents ib_buf, ib_div and ib_c2c (a res_high_po reference), the pump reference ib_cp as two 5 µA units of the V/R mirror and two of a PTAT mirror (ΔVbe of one and eight pnp_05v5_W3p40L3p40 across about 10.7 kΩ of res_high_po), and the three force voltages, each one about 9 kΩ res_high_po resistor from the mid tap of the ladder, carrying the same blended current. bias.sp block bench (`make block BLOCK=bias`, schematic, outside signoff): at tt on commit 7e5da20, at the other corners on the working tree on 5ed22e1 that became commit 14eb9bf (band-hold notes, Bias); the bias netlist and bench have not changed since.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ib_cp (µA) | 20.00 | 19.30 | 21.46 | 16.18 | 24.13 |
| force voltages lo, mid, hi (V) | 0.669, 0.849, 1.029 | 0.606, 0.807, 1.010 | 0.724, 0.891, 1.057 | 0.652, 0.807, 0.964 | 0.605, 0.807, 1.010 |
| span, hi less lo, halved (mV) | 180.1 | 201.8 | 166.4 | 155.8 | 202.4 |
| start-up after enable to 99 % of ib_cp (µs) | 0.52 | 1.00 | 0.08 | 0.66 | 0.43 |
| power (µW) | 585 | 476 | 727 | 479 | 596 |

At tt, 1.8 V, over temperature (operating points of the same bench on commit 7e5da20):

| temperature | ib_cp | ib_buf | span | power |
|---|---|---|---|---|
| -40 °C | 18.38 µA | 51.46 µA | 161.1 mV | 583 µW |
| 27 °C | 20.00 µA | 50.00 µA | 180.1 mV | 585 µW |
| 125 °C | 21.80 µA | 47.07 µA | 207.4 mV | 578 µW |

ib_div equals ib_buf and each ib_c2c is half of it (50.0 and 25.0 µA at tt with the outputs at 0.5 and 0.9 V). ib_cp rises 18.6 % from -40 to 125 °C and the span 28.8 %, because the span is that current times a resistor whose value rises with temperature.

## Control logic

pll_ctrl (rtl/) runs on clk_ctl (62.5 MHz). After reset it enables the bias and the pump, searches the band, counts Kvco and sets the pump code, waits for lock, trims the four duty cycles and then trims the delay of the Q channel to quadrature (control logic notes). With TRACK set in CONTROL it then keeps every trim following its sensor while ready is high (Trims over temperature). The analog pins of the same names connect to its outputs.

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
| 0x1 | CONTROL | read, write | 0 manual band, 1 manual pump code, 2 manual trims (the four duty trims and qtrim), 3 restart (write 1, reads 0), 4 TRACK (background tracking of every trim in ready) | 0x00 |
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
| 0x16 | TRIM_STATUS | read | 0 qtrim, 1 trim_i, 2 trim_q, 3 trim_ib, 4 trim_qb at an end of its range | 0x00 |

A restart clears cal_fail, the fail cause and the recalibration count and begins again at bias settling. A bit of TRIM_STATUS is set when that trim's search ends at code 0 or 31, or when, while tracking, two agreeing decisions ask for a code beyond the end. At code 0 the sensor still read high (duty above 50 %, or Q late) at code 1, and at 31 it still read low, so the balance may lie outside the trim's range. A bit does not stop the sequence, so ready still rises. It clears when the code moves off the end, and when a restart, a recalibration or the manual trim bit stops the trim. A manual trim bit that falls while ready is high clears ready and runs the duty and quadrature searches again before ready rises.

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

In the clean-clone sign-off run at commit 3a2895c, on the chosen drain resistors, ref_spur was −81.5 to −74.4 dBc at tt, ss, ff and ff_hot (worst ff_hot). At ss_cold that run stopped at the bench's settling check. The bench now carries its settled run on while the ripple has not repeated, and the clean-clone run at commit 69c4bed gave −89.07 dBc there, with the other corners unchanged (spur notes). On the PTAT-blended pump reference, in the clean-clone run at commit 6566b45 pinned to two cores, ref_spur was −76.9, −77.8, −81.5, −89.0 and −74.5 dBc at tt, ss, ff, ss_cold and ff_hot, at pump codes 9, 6, 10, 8 and 7.

## Control logic implementation

pll_ctrl goes through the kit's stock OpenROAD flow on sky130hd (flow/, `make flow`), timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, clk at 62.5 MHz and clk_fb at 150 MHz, above the 145.5 MHz that band 0 gives at ff_hot (row tuning_high of the summary, 4.654 GHz). The crossings are constrained as the control logic notes list them (flow notes).

| figure | value | run |
|---|---|---|
| worst setup slack, slow / fast (ns) | 0.743 / 2.067 | flow bench under signoff, routed and extracted, in the clean-clone run of .ci/run at commit 6566b45 pinned to two cores |
| worst hold slack, slow / fast (ns) | 0.336 / 0.099 | same run |
| detailed router violations | 0 | same run |

These figures are of pll_ctrl with the quadrature sensor's input, the Q delay search and its registers. Before them, the flow bench at commit 2c024e5 outside signoff gave 0.689 / 1.989 ns of setup slack and 0.345 / 0.099 ns of hold slack.
