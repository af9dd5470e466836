# Oscillator

The oscillator is a tail-less complementary cross-coupled LC core with a res_high_po resistor in series with every drain. The nFET pair is 80 µm of nfet_01v8_lvt and the pFET pair 160 µm of pfet_01v8, both at 0.15 µm in 5 µm fingers, with 51 Ω on each nFET drain (two 0.5 µm res_high_po_5p73 segments) and 25 Ω on each pFET drain (four segments), chosen from the drain-resistor sweep. The first design had 100 Ω and 50 Ω, and the older runs below that say so were made on it. The core draws its supply through a symmetric RF-CF-RF filter of 26 Ω in the feed, 26 Ω in the return and 7.7 pF of MIM between them. The tank is the external 1.5 nH coil (Q 10), a fixed MIM capacitor, a 5-bit binary bank of 31 switched MIM units and five pfet_01v8 varactor units a side. A CML buffer, AC-coupled to the tank and biased at 1.26 V, drives the quadrature divider. Band code 0 is the highest frequency, since a set bit switches its units in.

Each varactor has its gate on the tank, its n-well on vctrl, and its p+ source and drain on vss. The source and drain junctions stay reverse biased to the well over the whole control range, and no channel can form while the gate stays above vss, so the device works between accumulation and depletion only. Its C-V falls monotonically with vctrl at every corner.

| port | function |
|---|---|
| tp, tn | tank, to the coil |
| vctrl | control voltage, the varactor wells |
| band4 to band0 | bank code, a set bit adds its units |
| op, on | buffer output to the divider's clock input |
| ib_buf | 50 µA bias current of the buffer tail mirror |
| vdd, vss | supply |

| device | size | reason |
|---|---|---|
| core nFETs | nfet_01v8_lvt, 80 µm / 0.15 µm, 16 fingers | start-up in band 31 at ss_cold |
| core pFETs | pfet_01v8, 160 µm / 0.15 µm, 32 fingers | twice the nFET width |
| supply filter | 5 × 129 Ω feed, 5 × 129 Ω return, 8 × 0.97 pF | pole near 0.4 GHz, limits the core current at tt and ff |
| varactor | 22 µm / 0.5 µm in 4 fingers, five units a side | reach and Kvco range over corners |
| bank unit | 3.9 µm MIM a side, 14 µm switch in 4 fingers | 13 fF differential step at tt |
| fixed capacitor | 13.6 µm MIM | centres Kvco in the pump's range |
| buffer tail | 190 µm / 0.5 µm, 38 fingers, mirror ratio 38 | 1.9 mA within the buffer's 3.6 mW |

## Sign-off bench

benches/vco.py measures the 32 bands in 16 transients, one for each even band and the odd band above it. vctrl is driven through 100 Ω by a staircase over 0.45 V, the low force voltage, the point halfway to mid, the mid force voltage, the point halfway to high, the high force voltage and 1.25 V. The force voltages are 0.65, 0.85 and 1.05 V scaled by vdd/1.8. The even band's first level lasts 20 ns and includes the start-up from a 20 fC kick into tp, and its window is the last 4 ns. Each later level has a 0.5 ns ramp, 1 ns of settling and a 4 ns window. After the even band's last window, bit 0 of the band code rises and vctrl ramps back to 0.45 V over the same 0.5 ns, so the odd band carries on from the even band's oscillation with one more unit switched on. Its first window follows 4 ns of settling, and its later levels repeat the staircase. A band without its partner in the list, such as the loop bench's bands 0, 8, 16, 24 and 31, runs alone with its own start-up. Only the even bands start from the kick in this bench, so the start-up of every band is shown by the start-up bench below and not by this one. Frequency comes from a least-squares fit of the rising zero crossings of v(tp) − v(tn) in each window, and the amplitude is half the peak-to-peak differential swing there. The buffer drives the quadrature divider of ip/qdiv.sp, connected as the analog level connects it (vco_p and vco_n into cp and cn, outputs i_p, i_n, q_p and q_n), with the analog level's wire loads of 15 fF on each buffer output, 10 fF on each divider output and 20 fF on ib_div. ib_div takes an ideal 50 µA, as ib_buf does. The bias block makes both currents in one V/R mirror, and the bench holds ib_buf at its tt value at every corner, so the divider is held there too. The divider bench runs the same divider on the bias block itself. Each divider output also carries 7 fF for the converter's input pair, which an ac run of ip/c2c.sp at tt gives as 6.9 fF differential at 2 GHz. The converters themselves are left out, because their load reaches the buffer only through the latches' swing (Load on the divider outputs below). The divider has its own supply source with the same waveform as vdd, so a supply step reaches it while the power figure stays that of core and buffer. Its latch loop is symmetric and a noiseless run could stay at the balance point, so its latch pairs start apart (i_p and q_p at vdd, i_n and q_n 0.5 V lower), as in the divider bench. In every window of every run both divider outputs must toggle at half the tank frequency within 1 %, or the bench fails. Under signoff the divider is not one of the bench's cells, so the bench includes ip/qdiv.sp there. The phase-noise bench (benches/vco_noise.py) still builds its oscillator on the copy of the first divider's clock input (150 fF coupling capacitors, two 16 × 0.15 µm tails a side), because its kicked runs start from a state saved over one tank period, which a divider toggling at half the tank frequency would not repeat. Every run uses trap with a 5 ps maximum step.

The lock point is the band whose frequency at the mid force voltage lies nearest 4.0 GHz, and the vctrl that gives 4.0 GHz in it. Static pushing holds vctrl there through 100 Ω and steps the supply by −50 mV and +50 mV. Fast pushing puts vctrl on the loop filter (ip/lpf.sp) with the pump off, modelled as 1 GΩ to the lock voltage, steps the supply by +50 mV with a 1 ns edge and compares the frequency from 5 to 30 ns after the step with an unstepped run of the same deck. Power is the supply power of core and buffer at the lock point.

`tuning_curves(site, bands, vctrls)` returns `{band: [(vctrl_v, freq_hz, amplitude_v), ...]}` in the order of vctrls, so other benches can reuse the measurement.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest frequency of any band within 0.45 to 1.25 V |
| overlap_steps | smallest overlap of adjacent bands over the control range, as a share of their step at the mid force voltage |
| reach_steps | smallest reach of any band from the mid force voltage to either end, as a share of the step to the neighbour on that side (an end band uses its only neighbour) |
| amplitude_min_v | smallest differential peak amplitude at 0.45 V and 1.25 V over every band |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | smallest and largest slope between neighbouring staircase points from the low to the high force voltage, over every band |
| lock_band, lock_vctrl_v, lock_freq_ghz | lock point near 4.0 GHz, and the frequency measured there |
| pushing_static_mhz_per_v, pushing_fast_mhz_per_v | supply pushing at the lock point |
| power_mw | core and buffer supply power at the lock point |
| undivided_windows | windows in which the quadrature divider load did not run at half the tank frequency, each logged; division itself is judged by the divider bench |
| cpu_s | CPU seconds of every ngspice run of the bench |

### Run cost

Nearly all of the bench's CPU time is the tuning transients, which step at the 5 ps limit throughout (10 653 time points for one band's 53 ns). In one band's run at tt (commit 79365a8, with ngspice's rusage) the transient took 13.5 s, 9.5 s of it in loading the devices at 3.4 Newton iterations a time point, against 0.8 s of parsing and subcircuit expansion and a few tenths of a second for the operating point. Sessions and operating points therefore cost little, and the saving has to come from simulated time. One transient a band spends 16 ns of its 53 ns on the start-up. An odd band that carries on from the even band below it spends 10.5 ns on its band step and first window instead of 20 ns, so the 32 bands take 1544 ns of simulated time in 16 sessions instead of 1696 ns in one session with 32 resets.

The runs below are `python3 benches/vco.py --corner <corner>` (schematic, kit spinit) on worktrees of commit 79365a8 and commit ab7a6cb, on the shared eight-core machine at a load average of 11 to 15. Their CPU seconds scatter by a quarter or more from run to run at the same work, and the time points of the tuning runs are the measure of work that does not. Run side by side at tt at a load average of about 5, the two commits gave the same figures as in the table, in 320 CPU s (tuning 291 s) at 79365a8 and 270 CPU s (tuning 246 s) at ab7a6cb.

| figure | tt, 79365a8 | tt, ab7a6cb | ss, 79365a8 | ss, ab7a6cb |
|---|---|---|---|---|
| f_low_ghz | 3.54896 | 3.54897 | 3.39818 | 3.39827 |
| f_high_ghz | 4.51152 | 4.51152 | 4.35759 | 4.35759 |
| overlap_steps | 6.19345 | 6.19065 | 4.31675 | 4.3142 |
| reach_steps | 3.14728 | 3.14713 | 1.94149 | 1.9417 |
| amplitude_min_v | 1.28161 | 1.28145 | 1.03682 | 1.036 |
| kvco_min_mhz_per_v | 165.534 | 165.497 | 100.848 | 100.822 |
| kvco_max_mhz_per_v | 335.444 | 335.444 | 312.675 | 312.675 |
| lock_band | 14 | 14 | 9 | 9 |
| lock_vctrl_v | 0.850395 | 0.850395 | 0.873301 | 0.873353 |
| lock_freq_ghz | 4.00006 | 4.00006 | 4.00042 | 4.00042 |
| pushing_static_mhz_per_v | −216.297 | −216.297 | −179.926 | −179.908 |
| pushing_fast_mhz_per_v | −168.757 | −168.757 | −156.464 | −156.559 |
| power_mw | 10.1399 | 10.1399 | 8.75667 | 8.75666 |
| tuning time points | 340 896 | 310 320 | 340 896 | 310 320 |
| tuning CPU s | 316 | 299 | 388 | 286 |
| cpu_s | 341 | 323 | 418 | 318 |

The even bands' waveforms, and every figure of them, are the same to the last digit. Each point of an odd band lies within 63 kHz of the earlier bench at tt and within 93 kHz at ss, the largest at 0.45 V just after the band step. Apart from that settling, a point measured after another history differs by up to 40 kHz even 40 ns after the band step, so the bench's frequencies depend on their history at that level in any case. The tolerance of the odd bands' points is therefore 0.1 MHz, about 0.4 % of a band step. In these runs it moved overlap_steps by up to 0.003 steps, reach_steps by 0.0002 steps, the smallest Kvco by 0.04 MHz/V and, at ss where the lock band 9 is odd, the lock vctrl by 0.05 mV, which is all that moves the pushing and power figures there. tuning_low, tuning_high, band_overlap and band_reach stay met at both corners, and none of their margins changes by more than 0.1 %.

## Results

The figures below come from `python3 benches/vco.py --corner NAME` (outside signoff, kit spinit, schematic with the analog level's wire loads) on the working tree on commit 9cd7859 with the divider load above, one corner at a time on each of two cores.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lowest frequency, f_low_ghz (GHz) | 3.54903 | 3.39834 | 3.71064 | 3.38974 | 3.74808 |
| highest frequency, f_high_ghz (GHz) | 4.51166 | 4.35772 | 4.64607 | 4.40598 | 4.65465 |
| smallest band overlap, overlap_steps | 6.19118 | 4.31408 | 7.55972 | 5.86402 | 5.97037 |
| smallest reach from mid, reach_steps | 3.14813 | 1.94151 | 3.63598 | 3.29924 | 2.81579 |
| smallest tank amplitude at 0.45 and 1.25 V (V) | 1.28138 | 1.0358 | 1.50767 | 0.98664 | 1.28931 |
| smallest local Kvco, low to high force voltage (MHz/V) | 165.541 | 100.852 | 197.196 | 176.353 | 139.425 |
| largest local Kvco, low to high force voltage (MHz/V) | 335.511 | 312.91 | 344.323 | 348.812 | 344.238 |
| band at 4.0 GHz | 14 | 9 | 21 | 9 | 22 |
| vctrl at 4.0 GHz (V) | 0.849994 | 0.872746 | 0.889375 | 0.846405 | 0.79561 |
| frequency there (GHz) | 4.00005 | 4.00042 | 4.00006 | 4.00035 | 4.00011 |
| static pushing (MHz/V) | −216.421 | −180.215 | −213.479 | −267.868 | −170.758 |
| fast pushing (MHz/V) | −167.772 | −156.784 | −174.273 | −212.357 | −146.226 |
| core and buffer power (mW) | 10.1408 | 8.75753 | 12.0358 | 7.68792 | 10.6699 |
| CPU time of the bench (s) | 240 | 237 | 231 | 229 | 223 |

The specification's rows tuning_low (3.90 GHz at most), tuning_high (4.10 GHz at least), band_overlap (0.25 steps) and band_reach (1.0 step) hold at every corner, with margins as before.

Against the clean-clone sign-off run at commit 6566b45, whose bench drove the copy of the first divider's clock input, every measured point of every band moved by 0 to +0.3 MHz (at the 0.1 MHz that the bench's band lines print), and the lock band is the same at every corner. The largest changes are +0.24 MHz in f_high_ghz (ff_hot), −0.0013 steps in reach_steps (ff_hot), −0.0012 steps in overlap_steps (ff_hot), −0.27 and +0.30 MHz/V in the smallest Kvco (ff, ff_hot), −0.61 mV in the lock vctrl (ss), −0.31 MHz/V in static and +0.99 MHz/V in fast pushing (ss, tt), and +1.4 µW in power (ff_hot). The bench's CPU time rose from 213, 203, 185, 179 and 178 s to the figures in the table, 13 % to 28 % more, nearly all of it in the tuning transients (223 s against 194 s at tt).

At every corner Kvco is highest in band 0 just above the low force voltage and lowest in band 31 just below the high force voltage. The extremes are 348.8 MHz/V at ss_cold and 100.9 MHz/V at ss. The pump's code range from 60 to 370 µA covers Icp·Kvco = 200 µA × 150 MHz/V for a local Kvco from 81 to 500 MHz/V.

### Load on the divider outputs

Bands 14 and 15 at tt were run twice in one tuning transient, once with the 7 fF capacitors on the divider outputs and once with the two converters of ip/c2c.sp in their place (ideal 25 µA into each ib_c2c, the analog level's wire on their outputs), on the same tree as the table above. The converters moved every point by +15 to +61 kHz, within the bench's 0.1 MHz tolerance, and the slopes by under 0.3 MHz/V, while the run took 20.6 CPU s against 11.9 s. The capacitors are therefore kept.

## Start-up

benches/blocks/vco_start.sp kicks each of the 32 bands with 20 fC at vctrl 0.45 V, where the varactors are in accumulation and have their lowest Q. A band passes when the tank holds 0.3 V differential peak and the buffer output 0.4 V peak to peak from 15 ns on.

| run | smallest tank amplitude (V) | smallest buffer swing (V peak to peak) | latest time to 0.3 V (ns) | bands that failed |
|---|---|---|---|---|
| ss_cold, `make block` | 0.73 | 0.65 | 11.2 | none |
| ff_hot, `make block` | 1.10 | 0.55 | 1.1 | none |
| sf, 1.71 V, −40 °C | 0.92 | 0.59 | 2.7 | none |
| sf, 1.71 V, 125 °C | 0.97 | 0.62 | 1.5 | none |
| fs, 1.71 V, −40 °C | 1.00 | 0.64 | 2.4 | none |
| fs, 1.71 V, 125 °C | 0.97 | 0.63 | 1.5 | none |

The four crossings used headers from `benches/corner.py PROCESS 1.71 TEMP` with nominal resistors and capacitors, and the kit's spinit. Start-up is slowest at ss_cold, where band 31 needs about 11 ns to reach 0.3 V, and the sign-off bench's first window therefore begins at 16 ns.

## Block benches

benches/blocks/varactor.sp gives the small-signal C and Q of one varactor unit at 4 GHz with its gates at 0.87 V, the tank common mode of band 16 at tt, and the capacitance that the unit puts on vctrl. benches/blocks/vco_unit.sp gives the differential C and Q of one bank unit at 4 GHz, on and off. Both were run with `make block` at each corner.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| varactor C at 0.45, 0.85 and 1.25 V (fF, differential) | 39.3, 18.0, 12.0 | 31.3, 15.0, 11.0 | 41.1, 21.4, 13.0 | 41.5, 22.9, 12.9 | 28.7, 14.8, 11.1 |
| varactor Q, lowest (at 0.45 V) | 21.9 | 27.9 | 20.9 | 20.6 | 31.0 |
| capacitance on vctrl of the five units at 0.45, 0.85 and 1.25 V (pF) | 1.04, 0.59, 0.45 | 0.92, 0.56, 0.45 | 1.04, 0.62, 0.43 | 1.11, 0.70, 0.48 | 0.81, 0.50, 0.40 |
| bank unit C on and off (fF, differential) | 16.4, 3.2 | 19.1, 3.5 | 13.9, 2.9 | 19.1, 3.5 | 13.9, 2.9 |
| bank unit step (fF) | 13.2 | 15.6 | 11.1 | 15.6 | 11.0 |
| bank unit Q on and off | 40, 20 | 28, 24 | 80, 15 | 44, 22 | 49, 17 |

The capacitance on vctrl is that of the gates on both sides, the source and drain junctions and the n-well's junction to the substrate. The device model leaves out the well junction, so each varactor device carries a kit diode (parasitic pd2nw model) whose area and perimeter are estimated from the device outline. The loop filter's C2 sees up to 1.1 pF from the oscillator at 0.45 V, against about 0.4 pF for both varactors in the TXPLL architecture (Loop). The varactor's C-V falls over the whole control range at every corner. Its transition lies about 0.1 V lower at 125 °C, which is why Kvco above mid is lowest at ss and ff_hot.

benches/blocks/vco.sp runs bands 0, 15, 16, 17 and 31 at 0.45, 0.85 and 1.25 V and reports the core and buffer currents, the tank amplitude and common mode, and the Kvco, steps, reach and overlap of band 16.

| figure, band 16 at 0.85 V | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core current (mA) | 3.36 | 2.98 | 3.96 | 2.23 | 3.93 |
| buffer current with its bias divider (mA) | 1.85 | 1.81 | 1.87 | 1.81 | 1.83 |
| oscillator power (mW) | 9.39 | 8.20 | 11.03 | 6.92 | 9.85 |
| tank amplitude, differential peak (V) | 1.19 | 0.97 | 1.40 | 0.93 | 1.20 |
| tank common mode (V) | 0.87 | 0.85 | 0.90 | 0.76 | 0.87 |
| buffer output, smallest of the 15 cases (V peak to peak a side) | 0.64 | 0.67 | 0.57 | 0.65 | 0.55 |
| Kvco below and above 0.85 V (MHz/V) | 282, 210 | 256, 111 | 286, 266 | 298, 199 | 290, 152 |
| step to band 15 and to band 17 (MHz) | 24.8, 24.3 | 26.1, 25.5 | 23.4, 23.0 | 26.0, 25.4 | 24.0, 23.6 |

At tt the core takes 6.05 mW and the buffer 3.34 mW, against budgets of 6.3 and 3.6 mW.

## Supply pushing

The varactor gates sit at the tank common mode, which follows the supply, so a supply change acts like a change of vctrl in the opposite direction. Pushing is therefore negative and about two thirds of the local Kvco. The loop removes slow supply changes. A supply tone of amplitude A at an offset fm above the loop bandwidth gives a frequency deviation Kpush·A and a spur at 20·log10(Kpush·A / (2·fm)) relative to the carrier. With the worst fast pushing of 210 MHz/V (ss_cold), a tone at 10 MHz must stay below 0.095 mV for a −60 dBc spur and below 0.54 mV for −45 dBc. At tt (150 MHz/V) the same limits are 0.13 mV and 0.75 mV. The supply of the oscillator must be kept within these levels by its decoupling and by the rest of the chip.

## Design notes

### Fingers

The core's 80 µm and 160 µm devices were single fingers. With 5 µm fingers and shared-drain areas, the block bench at tt (as it stood before this rework, kit spinit) gave these figures, with everything else unchanged.

| figure at tt | single finger | 5 µm fingers |
|---|---|---|
| band 16 at 0.85 V (GHz) | 4.004 | 4.041 |
| band 31 at 0.45 V, band 0 at 1.25 V (GHz) | 3.536, 4.718 | 3.565, 4.769 |
| core current, band 16 at 0.85 V (mA) | 2.27 | 2.24 |
| tank amplitude, band 16 (V) | 0.95 | 0.99 |
| smallest tank amplitude of the 15 cases (V) | 0.80 | 0.83 |
| Kvco of band 16, below and above 0.85 V (MHz/V) | 286, 256 | 287, 259 |

The smaller drain junctions raise every band by about 1 %. The buffer's tail and pair, the bank switches and the varactors are fingered as well.

### Start-up at ss_cold

The first core lifted its local ground with a 129 Ω return against a 10.8 Ω feed, to keep the old varactor out of inversion. With the varactor no longer depending on the tank common mode, the return was made equal to the feed (eight 129 Ω legs each side). With the standard nFET this still failed. At ss_cold the start-up bench left 30 of 32 bands below 0.3 V, band 31 at 32 µV, and only bands 0 and 1 started. At ss_cold the nFET and pFET thresholds add up to nearly the whole supply, so the pair sits in weak inversion at balance and its transconductance falls short of the tank loss in the low bands. The filter was not the cause, since the current before start-up is well under a milliamp and drops only a few millivolts across it.

Widening both devices by half with the standard nFET still left band 31 dead at ss_cold. The low-threshold nFET at the same width started it with margin, but with eight legs each side it took more than the 6.3 mW budget at tt. The feed and return resistors now set that current, since their drop grows with it. At tt and ff they hold back a core that would otherwise draw more, while at ss_cold, where the current is several times smaller, they cost little headroom. Five legs each side (26 Ω) were chosen between eight (over budget at tt) and four (less start-up margin at ss_cold). The core now takes 3.36 mA (6.05 mW) at tt.

### Varactor inversion

The old varactor had source, drain and well on vctrl. Its gate, on the tank, fell below the well by more than a threshold near the top of the control range, an inversion layer formed from the source and drain, and the capacitance rose again. Moving the source and drain to vss removes the source of holes for that layer. The C-V then falls over the whole range at every corner (varactor bench, c_rises = 0), and no band flattens or turns back near 1.25 V.

### Kvco spread

Kvco grows with the cube of frequency, so band 0 has more than twice the Kvco of band 31, and at hot corners the C-V flattens above mid. The first version of this design (15 fF bank steps, 20 µm varactor units, 12.4 µm fixed capacitor) gave 83 to 409 MHz/V over corners, with 83 MHz/V in band 31 at ss (sign-off bench outside signoff, kit spinit). A 10 % larger varactor, a 13 fF bank step and a larger fixed capacitor lowered the frequency of the top bands and narrowed the bank's frequency ratio, which moved the range to the figures above.

### Varactor gates coupled through MIM

Coupling the varactor gates to the tank through MIM capacitors, with the gates fed from a reference through large resistors, was weighed and not built. The gates would follow the tank's common mode above the feed's corner frequency (about 0.13 MHz for 1 MΩ and 1 pF), so the fast pushing that sets spurs above the loop bandwidth would stay as it is. Static pushing is corrected by the loop. A 1 pF coupling capacitor keeps about two thirds of the varactor's span, which would cost reach and the low end of the Kvco range, and a feed small enough to hold the gate at 10 MHz loads the tank. The bias block gives only fractions of the supply, so the reference would have to be built here as well. A regulated core supply is outside the specification.

### Drain resistors

The drain resistors are 51 Ω on the nFET side and 25 Ω on the pFET side, chosen from the sweep of close-in noise against R (drain-resistor sweep notes, `make drain-sweep CORNER=tt`, schematic estimates). The sweep put the lowest L(10 kHz) at 51 Ω, 2.4 dB below the first values of 101 Ω and 51 Ω, with L(1 MHz) 0.4 dB lower and 0.19 V more amplitude. The oscillator checks of the sweep script at the five corners, outside signoff, kept every tuning row met, and the lowest band at ss_cold starts with 0.99 V instead of 0.73 V. Power rises by 0.6 to 1.0 mW and static pushing by up to 40 MHz/V. The figures of this note's other sections are of the first values unless they name a later run.

### Band steps within one run

The bench first ran every band in one transient, in code order, with 2 ns of settling after each code step. At tt this moved the first point of some bands by far more than the rest of the curve (367 MHz in band 16, 67 MHz in band 8, 57 MHz in band 24) and gave an overlap of −8.98 steps and a reach of −11.17 steps against 6.19 and 3.15 from one transient a band (`python3 benches/vco.py --corner tt`, schematic, commit 79365a8 with that change, not kept). The bank's switch nodes are biased through 81 kΩ feeds. A unit that switches off has to charge its nodes up to vdd through them, and a unit that switches on has to discharge them before its switch conducts fully, so every step of the code has a tail of some nanoseconds that grows with the number of units that change.

Ten runs that only switched units on, one bit a step with 4 ns of settling, measured that tail at tt against one transient a band (the same command and commit, with that change, not kept). Where bit 4 rose (16 units) the first point was 205 to 225 MHz high and the last point, 40 ns later, still 17 to 40 kHz. Bit 3 left 2.0 to 3.0 MHz at the first point and bit 2 0.11 to 0.18 MHz, while bits 0 and 1 left about 60 kHz. The bench therefore carries on only from an even band to the odd band above it, which switches one unit on, and starts every even band afresh. At ss the same pairs with 4 ns of settling left the odd bands' first point 0.20 to 0.33 MHz high (`python3 benches/vco.py --corner ss`, schematic, commit 5b6f97d). Their error over 2 ns windows fell from 1.6 to 3.4 MHz at 3 to 5 ns after the ramp to 0.11 to 0.14 MHz at 6 to 8 ns, and the settling is now 6 ns.

### Measures that fail

A failed measure in this ngspice leaves no vector in the new plot, and an expression that names it then aborts. The block benches set every measured vector to an impossible value before the measure and test it afterwards, and a failed case prints an error line and exits with status 1. In the sign-off bench a window without three rising crossings, or a supply that delivers no power, ends the bench with a non-zero exit and no figures.

### Fault run

The fault bank_unit_size (tests/faults/bank_unit_size.patch) draws each bank unit's capacitors 7.8 µm a side instead of 3.9 µm, a slip of the unit's size that a designer could make. `python3 benches/vco.py --corner ss` on a patched copy of commit 6fc0764 (schematic, first drain resistors, 163 CPU s) gave a reach of 0.306 steps against the row's 1.0, so band_reach catches it, with an overlap of 0.261 steps, a lowest frequency of 2.298 GHz and a smallest amplitude of 0.0002 V, because some band did not start. Under signoff the fault reruns the oscillator bench at every corner.

The same command on patched worktrees of commit 79365a8 (one transient a band) and commit ab7a6cb (pairs of bands), with the present drain resistors, gave these figures (schematic).

| corner | commit | reach_steps | overlap_steps | f_low_ghz | amplitude_min_v | cpu_s |
|---|---|---|---|---|---|---|
| tt | 79365a8 | 0.487841 | 0.619578 | 2.43348 | 0.66032 | 358 |
| tt | ab7a6cb | 0.487058 | 0.355821 | 2.44078 | 0.647085 | 311 |
| ss | 79365a8 | 0.307067 | 0.229966 | 2.30398 | 0.00827733 | 333 |
| ss | ab7a6cb | −0.0532645 | −0.743053 | 2.32768 | 0.0161845 | 272 |
| tt | 9cd7859, divider load | 0.487043 | 0.355696 | 2.44081 | 0.647011 | 217 |
| ss | 4a207c7, divider load, division counted | −0.0530874 | −0.743079 | 2.32772 | 0.0161468 | 200 |
| ss_cold | e6a9b9a, divider load, signed steps | −2537.93 | −2453.69 | 2.79832 | 3.0e-06 | 200 |

The last two rows are the same command on patched copies made outside the tree without build/ (schematic), of the working tree on commit 9cd7859 with the divider load and of commit 4a207c7 with the division counted. At tt the divider divided in every window. In the clean-clone run at commit 4a207c7 the fault went uncaught at ss and ff, because the faulted tank ran at 2.38 GHz, far below the divider's range, the divider did not divide, and the bench stopped with no figures, so band_reach had no value to fail. Division over the oscillator's range is judged by the divider bench's rows divider_vco_lowest and divider_vco_highest, so the oscillator bench now counts a window where its divider load does not divide (figure undivided_windows, logged with the window) instead of stopping. The other benches that call tuning_curves still stop on such a window. On the patched copy at ss seven windows went undivided and band_reach read −0.053. The unpatched bench at ss on the same tree gave the figures of the table above and undivided_windows = 0. In the clean-clone run at commit 57e46fc the fault still went uncaught at ss_cold: the faulted bank does not start there (3 µV), the zero crossings of each window came from the divider's own oscillation coupled back through the buffer, and the bench stopped on a band that read above its lower neighbour. A band above its lower neighbour now gives a negative step, and so a negative overlap and reach, which fail their rows; only bands that meet exactly stop the bench (tests/test_vco.py). On a patched copy of the working tree on commit 57e46fc with that change, the bench at ss_cold read band_reach −2538 with 62 windows undivided (last row). Its frequencies are not those of a tank and mean only that the bank failed. For a working bank every step is positive and the figures are unchanged.

band_reach fails at both corners with either bench. At ss the faulted bank's bands 26 to 31 are still starting up through their windows when each starts on its own (8 mV at band 31's first point). In the later bench the odd bands among them carry on from the even band's oscillation, so band 31 reads 0.19 V there. The faulted unit is four times the capacitance on the same 81 kΩ feeds, so an odd band has not settled after its 6 ns. At tt band 31 reads 7 MHz high at 0.45 V, and at ss band 1 reads 4.0909 GHz at 0.45 V, above its 4.0832 GHz at the low force voltage, with a slope of −28 MHz/V between the next two points. A unit that switches on lowers the frequency as it settles, so this part of the error raises f_low and lowers overlap and reach, which errs toward failing those rows rather than passing them.
