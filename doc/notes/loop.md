# Closed loop

The whole transistor loop costs 41 to 45 CPU minutes for 1.5 µs a corner, so the locked rows of the loop take the specification's two-run form (the specification, Verification). benches/txpll_bench.py serves both runs, in one bench that calibrates once a corner, and the long run kept as a make target:

| command | bench | what runs | rows |
|---|---|---|---|
| `txpll_bench.py lock` | lock | the open-loop calibration, then the settling run (a phase integrator for the oscillator and dividers, everything else on transistors), then ten reference cycles of the whole transistor deck, started in lock 25 ps late and 25 ps early, on the same band, code, preset, divider delay and reference buffer delay | lock_typical, lock_corners, lock_settled, lock_count, lock_correction, model_agreement, power |
| `txpll_bench.py full` | `make lock-full` | the whole transistor deck over 1.5 µs from a 150 ps start | none, results recorded here |

Until the locked limits named the ten-cycle figures lock.count_errors, lock.wrong_corrections, lock.model_error_pct and lock.power_mw, the ten-cycle runs were a bench of their own (cycles) with its own open-loop calibration; the runs named cycles bench below are of that bench, whose runs the lock bench now makes after its settling run.

Under signoff each bench reads the corner from the environment. With `--corner` (`make loop`, `make lock-full`) it writes the corner's header and runs with the kit's spinit in build/run/. The measurement code is model/measure.py and the shared deck code is benches/loop_setup.py.

## Open-loop runs

The lock bench and the whole transistor loop begin with their own open-loop runs at the corner. The deck holds the transistor oscillator with its coil, the quadrature divider, both converters and correctors with their sensors and output loads, both TSPC dividers, the static divider, the detector as the feedback load, the bias and the filter. The pump, reference buffer and the rest of the top level are left out, which makes the deck about 2.7 times cheaper per nanosecond than the whole deck. The runs use trap with a 5 ps largest step, like the closed loop, because the step moves the tank frequency (finding 7 of the design review).

vctrl is forced through 500 Ω with the filter in place. The force settles in under a nanosecond, and C2 still takes 96 % of the tank's 2f0 current, as it does in lock. The oscillator is started by the oscillator bench's kick (20 fC into tp), and every latch and filter node has an initial condition. A run whose operating point needed ngspice's transient fallback fails.

The band and the pump code are chosen by model/calibration.py, as the controller would choose them:

1. `choose_band` asks for 1024-cycle counts at the bias block's mid force voltage. Each count is one 10 ns run of that band on the small deck, and the count is the measured frequency over 16.384 µs of feedback edges, rounded down.
2. One run on the whole open-loop deck at the chosen band steps vctrl through the mid force voltage, the force voltage on the lock point's side, and a guess of the lock point with 25 mV either side. The 4096-cycle count difference between the first two segments goes to `pump_code`, which fails where no code keeps Icp·Kvco within the loop-gain window.
3. The first 10 ns of that run are the chosen band's own run on the whole deck. The search is replayed on the small deck's frequencies shifted by their offset from it, and where the replay keeps another band, step 2 is repeated at that band (at most twice).
4. The guess becomes the preset when its measured frequency lies within 2 MHz of 4.0 GHz. Otherwise the quadratic through the three points gives a new guess, and a run at it and 25 mV either side follows (at most three). These runs take the operating point of the run in step 2 as .nodeset.

The small deck of the band search ends at the converters: the oscillator with its coil, the filter, the quadrature divider, both converters with wire loads on their outputs, and the bias. At tt it gave the frequency of the whole open-loop deck to within 0.07 MHz in bands 8, 12, 13, 14 and 16, which leaves every count unchanged, and a band's run takes 7 to 8 CPU seconds against 43 to 52 (small-deck runs against the band runs of the former cycles bench, both at tt on the design files of 79365a8). Stepping the band code within one run does not give a fresh run's frequency: after a step from band 16 or 24, bands 8 to 15 read up to 17 MHz away from their own runs within a 7 ns segment (small deck, tt), so every band keeps its own run.

Each segment is read over its last 4 ns, after 3 ns of settling. From the three points around the preset the bench takes the local f(vctrl) as a quadratic, the voltage at which it gives 4.0 GHz, and the oscillator's own load on vctrl. That load is measured by a 0 V probe in series with the oscillator's vctrl pin: the charge it takes at each force step over the voltage step gives its capacitance, and the charge slope over the last window its DC current. The divider delay is taken from tank zero crossing to feedback edge, stage by stage, with each output edge traced to the latest crossing of its input. That holds while every stage is faster than half its input period.

## Settling run

benches/behavioural/txpll_analog_settle.sp replaces the oscillator and dividers by a phase integrator and keeps the reference buffer, detector, pump, filter and bias on transistors. The integrator charges 1 nF with the fitted f(vctrl) less 4.0 GHz over 32, so its node holds the phase beyond the nominal 125 MHz in reference cycles. A first-order lag of the divider delay stands in for the delay. The feedback edge is a slow tanh of that phase sharpened by two inverters sized like the static divider's output stage, so it gives only the feedback edge and the time step can grow to 20 ps between edges. A capacitor and a current source load vctrl with the oscillator's measured capacitance and DC current.

The run starts with C1, vctrl and the lag at the fitted 4.0 GHz voltage and the detector cleared. The reference reaches the detector 150 ps after the first feedback edge, with the reference buffer's and the integrator's output delays taken from two short runs of their own. The first detector pulse (down width less up width) must lie within 50 ps of the intended 150 ps, and the edge pairing reports a cycle slip as one. The run lasts 1 µs, and runs on in the same ngspice session to 2 µs when the windows have not yet agreed.

| figure | meaning |
|---|---|
| phase_error_ps | largest reference-to-feedback error over the last 20 reference cycles (rows lock_typical and lock_corners) |
| drift_ps | larger of the last two absolute changes of the mean over three windows of 20 cycles (row lock_settled) |
| settle_ns | from the first reference edge to the first edge after which the error stays within 5 ps of the last window's mean |
| final_error_ps | mean error of the last window |
| first_pulse_ps, start_error_ps | first detector pulse and first edge error |
| band, icp_code, preset_vctrl_v | as calibration chose them, and the measured preset |
| open_loop_cpu_s, settle_cpu_s, cycles_cpu_s, cpu_s | CPU seconds of the open-loop runs with the reference buffer's, of the settling run with the integrator's, of the ten-cycle runs with their filter, pump and start-up runs, and of every run of the bench |

## Ten-cycle runs

After the settling run, the lock bench runs the whole transistor deck (ip/txpll.sp with every leaf, the coil and the loaded outputs) at the band, code and preset of the same open-loop runs, with the same reference buffer delay. Every run starts from the kick with C1 at the preset. Two start-up runs with the pump off and the reference still come before the two runs that count:

1. A 4 ns run reads the step that the tank's rising common mode couples onto vctrl through the varactors (about 37 mV at tt, decaying over about 25 ns through R1).
2. The held run starts vctrl that much below the preset, so vctrl sits near the preset once the tank has started, and runs 12 ns and one reference period. Its feedback edges give the lead-in, and its first feedback edge after 12 ns is the anchor.
3. The late and early runs are the same deck with the pump enabled from the operating point and the reference at the detector on each lead-in feedback edge. At the anchor the reference steps to 25 ps after (late) or before (early) the feedback edge and runs on at 125 MHz.

The pump is awake from the operating point because its bank gates charge from ib_cp through the enable switches for about 20 ns after cp_en rises. Enabled on the aligned edge, it gave no correction for three cycles and pulled vctrl down by 65 mV in both runs (cycles bench, tt, first run). The lead-in edges keep the detector's pulses near zero until the anchor, and the late and early runs differ only from the anchor's reference edge on.

Found from scratch, the operating point of the whole deck takes ngspice's true gmin stepping, about 2100 iterations. The held run therefore takes the start run's operating point, and the early run the late run's, as .nodeset, read from the table that ngspice prints before each transient. The operating point is still solved in each run. On 0.1 ns cuts of the decks at tt the held and early runs converged in a few iterations, and the held run to within 0.13 mV of its own gmin-stepped solution (at the pump's dn_src). The analysis of a cut took 1.3 to 1.6 s with the .nodeset against 37 to 39 s without.

The oscillator cycles are counted over the ten feedback periods of both runs. Each count window starts half a tank period before the tank crossing that clocked its feedback edge, which lies the open-loop runs' divider delay before that edge, and only crossings of that sign are counted. A drift of the divider's delay by less than a quarter of a tank period moves no crossing across a window boundary, while a swallowed or added tank cycle still changes the count. The late run's errors less the early run's cancel a frequency error and a standing charge that both share (finding 23). The correction is right when the ten-cycle mean of vctrl is lower in the late run and the last error difference is smaller than the first. The model (model.loop.simulate) runs both starts from the measured first pulses at the preset, with this corner's Icp and charge at zero error from `pulsed_current` in benches/pump.py, the band's measured points, the divider delay, and R1, C1 and C2 from a small-signal run of the filter with the pump at its code (C2 then includes the pump's output) plus the oscillator's measured load. The parameters are written to loop_params.json in the run folder.

| figure | meaning |
|---|---|
| count_errors | feedback periods of either run that do not hold exactly 32 tank cycles (row lock_count) |
| wrong_corrections | 1 unless the vctrl difference has the correcting sign and the error difference shrinks (row lock_correction) |
| model_error_pct | largest difference between the transistors' and the model's error difference over the ten cycles, over the starting difference (row model_agreement) |
| power_mw | supply power of the whole deck over the ten cycles, mean of both runs, without the load inverters' own supply (row power) |

## Whole transistor loop

`make lock-full CORNER=...` runs the same start-up runs and one closed run from a 150 ps start for 1.5 µs, and `make plots RUN=full CORNER=...` draws its error and cycle-mean vctrl into doc/plots/loop_full_CORNER.png (`RUN=lock` draws the last settling run). It reports the same window figures as the settling run.

## Results

Every run below is on the schematic with estimated wire loads, from the tree at the commit named. The runs at commits bf0b4db, b4ca357, f951194, 20fc23a and 32afd5e were made on the earlier oscillator core with 101 Ω and 51 Ω drain resistors and the converters' first 1/2.5 µm inverters (bf0b4db also on the first quadrature divider sizing). The present design's figures are those of the sign-off run in the README. The first table is from a run under signoff, and every other run ran outside signoff with the kit's spinit.

Ten-cycle runs at every corner (cycles bench under signoff, in the clean-clone run of .ci/run at commit bf0b4db). The bench's own calibration chose band 14 and code 5 at tt in this run, where the earlier run below had band 15 and code 7.

| figure | tt | ss | ff | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong_corrections | 0 | 0 | 0 | 0 | 0 | 0 |
| model_error_pct | 6.30 | 7.93 | 7.17 | 6.67 | 6.47 | 20 |
| power_mw | 21.80 | 18.06 | 26.70 | 17.45 | 21.54 | 36 at tt |
| band, pump code | 14, 5 | 9, 11 | 22, 5 | 9, 5 | 23, 7 | |
| preset_vctrl_v | 0.7961 | 0.8259 | 0.8804 | 0.8374 | 0.7914 | |
| cpu_s | 513 | 503 | 583 | 557 | 455 | 1200 (plan) |

Ten-cycle runs (cycles bench, tt, commit b4ca357). The bench stopped on a fault in its own figure code after both runs had finished, and the figures below were computed from the two runs' waveforms with the corrected code (commit d7fbdcd).

| figure | tt | limit |
|---|---|---|
| count_errors | 0 | 0 |
| wrong_corrections | 0 (vctrl difference -6.44 mV, error difference 50.0 to 19.7 ps) | 0 |
| model_error_pct | 7.7 % | 20 % |
| power_mw | 21.85 mW | 36 mW |
| band, pump code, Icp | 15, 7, 122.6 µA pulsed | |
| preset, local Kvco | 0.8914 V at 4.00033 GHz, 266 MHz/V | |
| vctrl before the step, less the preset | +3.6 mV | |
| CPU | 723 s | 1200 s (plan) |

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| late run, ps | 23.7 | 23.2 | 22.7 | 22.3 | 21.6 | 20.5 | 19.0 | 17.5 | 16.0 | 14.6 |
| early run, ps | -26.3 | -25.5 | -23.8 | -21.1 | -18.2 | -15.3 | -12.6 | -9.9 | -7.5 | -5.1 |
| difference, ps | 50.0 | 48.8 | 46.5 | 43.4 | 39.8 | 35.8 | 31.6 | 27.4 | 23.5 | 19.7 |
| model, ps | 53.4 | 50.8 | 46.6 | 41.8 | 36.9 | 32.1 | 27.5 | 23.4 | 19.7 | 16.4 |

The model starts from the first pulses (8.8 and -44.6 ps), which differ by 3.4 ps more than the edges at the detector's inputs. That offset at cycle 0 is the largest difference from the model.

Settling runs (lock bench, `make loop`, kit's spinit, commit f951194). The error of the run at tt is in doc/plots/loop_lock_tt.png. At ff_hot the first 1 µs left the windows drifting by more than 2 ps, so the bench reran for 2 µs. The settled error at ff_hot (+23 ps here, +20 ps in the whole transistor loop) is the largest of the corners and leaves less than half of the 50 ps limit as margin.

| figure | tt | ss | ff | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| phase_error_ps | 1.06 | 10.03 | 3.36 | 1.64 | 23.06 | 50 |
| drift_ps | 0.60 | 0.92 | 0.70 | 1.29 | 0.47 | 2 |
| final_error_ps | -0.85 | +9.72 | +3.03 | -1.05 | +22.95 | |
| settle_ns | 240 | 312 | 224 | 320 | 1032 | |
| first_pulse_ps | 138.5 | 134.2 | 142.4 | 130.5 | 139.3 | |
| band, icp_code | 14, 5 | 9, 11 | 22, 5 | 9, 5 | 23, 7 | |
| preset_vctrl_v, preset_error_mhz | 0.7961, -1.54 | 0.8259, -0.61 | 0.8804, -0.22 | 0.8374, +0.54 | 0.7914, +0.44 | |
| kvco_mhz_per_v, osc_vctrl_ff | 287, 740 | 228, 654 | 270, 737 | 327, 731 | 228, 628 | |
| cpu_s | 205 | 211 | 238 | 261 | 336 (2 µs run) | 600 |

Whole transistor loop (`make lock-full`, kit's spinit, commit b4ca357), from a 150 ps start with C1 at the preset. At tt the error falls to -12 ps at about 200 ns and then settles to +2.4 ps without a ramp (doc/plots/loop_full_tt.png). At ff_hot it settles to +20 ps, also without a ramp (doc/plots/loop_full_ff_hot.png).

| figure | tt | ff_hot |
|---|---|---|
| phase error, last 20 cycles | 2.58 ps | 20.21 ps |
| drift over three windows of 20 cycles | 1.67 ps | 0.74 ps |
| mean error, last window | +2.35 ps | +20.06 ps |
| settle within 5 ps of the final mean | 664 ns | 616 ns |
| first pulse | 136.9 ps | 139.0 ps |
| band, pump code, preset | 15, 7, 0.8914 V | 23, 7, 0.7893 V |
| power, last 20 cycles | 21.85 mW | 21.54 mW |
| CPU of the closed run, of the bench | 3341 s, 3563 s | 3145 s, 3444 s |

The same run at tt on commit 6566b45 (`make lock-full CORNER=tt`, kit's spinit, schematic), with the Q delay trims, the quadrature sensor and the PTAT-blended bias, falls to about -20 ps at 200 ns and settles without a ramp (doc/plots/loop_full_tt.png, now of this run): 1.77 ps over the last 20 cycles, 0.94 ps of drift between windows, +1.47 ps in the last window, within 5 ps of the final mean after 784 ns, first pulse 138.0 ps, band 14, pump code 9, preset 0.8569 V, 28.29 mW, and 4117 CPU s for the closed run and 4323 s for the bench. ff_hot was not rerun.

### Earlier closed-loop runs

Before the two-run form the lock bench closed the whole loop for 1.5 µs from a 0.5 ns start, with stand-ins for some blocks (lock bench, tt, schematic, first-cut blocks with the 4-bit pump and 120 µA lowest code).

| stage | oscillator | dividers and output path | phase error, last 20 cycles | settle within 50 ps | closed-loop CPU |
|---|---|---|---|---|---|
| osc | behavioural, 150 MHz/V | behavioural divide-by-32 | 10.1 ps | 450 ns | 786 s |
| div | transistors | event-driven divide-by-32 | 11.1 ps | 211 ns | 1006 s |
| transistor | transistors | transistors | 46.1 ps (sign-off run of .ci/run) | 107 ns | 2616 s |

## CPU

Every run of the closed-loop benches prints ngspice's own timers after its transient: netlist loading and expansion, the operating point with its iterations, and the transient. On the loaded machine these timers ran up to half again ahead of the CPU seconds that the bench counts, so they give each run's shares, and cpu_s gives the totals. The runs below are `python3 benches/txpll_bench.py lock --corner C --tag NAME` and `... cycles ...` on the schematic, outside signoff with the kit's ngspice settings. The former benches are those of commit 79365a8, and the present ones are the bench files of the commit that added this table, run on the design files of 79365a8. Both ran side by side on a machine with a load average near 12 on 8 cores.

| run, present cycles bench at tt | netlist (s) | operating point (s, iterations) | transient (s) |
|---|---|---|---|
| band16, small deck | 1.8 | 0.0, 64 | 6.8 |
| kvco, whole open-loop deck | 12.5 | 8.2, 302 | 295.0 |
| start | 17.5 | 83.9, 1992 | 31.6 |
| held, .nodeset from start | 17.5 | 1.9, 7 | 163.3 |
| late | 15.1 | 91.0, 2235 | 760.1 |
| early, .nodeset from late | 8.4 | 1.2, 7 | 591.6 |

The whole open-loop deck spends about 10 s on its netlist and 8 s on its operating point, a third of each 10 ns band run. The band search therefore runs on the small deck (Open-loop runs).

| part of the bench, tt | runs | lock, former (s) | lock, present (s) | cycles, former (s) | cycles, present (s) |
|---|---|---|---|---|---|
| band search | 5 runs of 10 ns, whole open-loop deck before and small deck now | 244 | 36 | 240 | 30 |
| Kvco and preset | 1 whole open-loop run of 38 ns | 134 | 202 | 132 | 180 |
| block runs | force and reference buffer, with the integrator (lock) or the filter and pump (cycles) | 8 | 7 | 87 | 83 |
| settling run | 1 µs | 295 | 321 | | |
| start-up | start (4 ns) and held (21 ns) | | | 204 | 212 |
| ten-cycle runs | late and early (93 ns each) | | | 1280 | 1203 |
| total (cpu_s) | | 681 | 566 | 1942 | 1709 |

Only the band search changed. Every other run is the same deck, and its CPU moved by up to half with the machine's load.

| figure | lock tt, former | lock tt, present | lock ff_hot, former | lock ff_hot, present | limit |
|---|---|---|---|---|---|
| phase_error_ps | 5.030 | 5.030 | 19.99 | 20.05 | 50 |
| drift_ps | 0.659 | 0.659 | 0.572 | 0.586 | 2 |
| final_error_ps | +4.726 | +4.726 | +19.77 | +19.84 | |
| first_pulse_ps | 139.70 | 139.70 | 139.40 | 139.40 | |
| band, icp_code | 14, 8 | 14, 8 | 22, 8 | 22, 8 | |
| preset_vctrl_v | 0.85683 | 0.85686 | 0.80214 | 0.80221 | |
| run_ns | 1000 | 1000 | 2000 | 2000 | |
| band search (s) | 244 | 36 | 224 | 29 | |
| cpu_s | 681 | 566 | 870 | 671 | |

| figure | cycles tt, former | cycles tt, present | cycles ss, present | limit |
|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 |
| wrong_corrections | 0 | 0 | 0 | 0 |
| model_error_pct | 6.305 | 6.305 | 6.756 | 20 |
| power_mw | 23.22 | 23.22 | 18.97 | 36 at tt |
| band, icp_code | 14, 8 | 14, 8 | 8, 7 | |
| preset_vctrl_v | 0.85683 | 0.85686 | 0.74779 | |
| cpu_s | 1942 | 1709 | 1640 | |

The former cycles bench was not run at ss. The cpu_s of the lock bench at ff_hot leaves out its first settling run (267 s former, 256 s present), because the 2 µs rerun takes the same run name and the bench then kept one CPU figure a name. benches/site.py now sums the CPU of runs that share a name, so cpu_s counts both settling runs. At ss the whole deck's frequency at band 8 differed from the small deck's by 1 kHz, at ff_hot at band 22 by 17 kHz, and the replayed search kept the band both times. In the late run at tt (former bench) the tank crossing that clocks each feedback edge lay 3.3 to 3.6 ps from the feedback edge less the divider delay, so every count window now starts about 125 ps from a counted crossing, against 27 ps with the windows on the feedback edges.

The two ten-cycle runs remain the largest part of the cycles bench. Each covers the lead-in to the anchor (12.5 ns at tt) and 80 ns of measured cycles at the 5 ps step that the oscillator's frequency needs, and the rows fix both. The late and early runs could share the lead-in only if the state of the whole deck were handed from one run to the next, and .ic cannot do that because the coil's inductor current would be lost. An initial condition on the inductor of the coil's pi model does not help, because ngspice applies an inductor's initial condition only in a transient with uic, which skips the operating point, so every node of the deck, the devices' internal nodes among them, would have to be handed over as well. Such a hand-over was not tried. The late run still finds its operating point from scratch (2235 iterations, about 90 s by ngspice's timers at tt), although its deck differs from the start run's only by the pump enable, the reference and vctrl's start. Giving it the start run's operating point as .nodeset was tried at all five corners (the runs below) and left out: Newton still took 1942 to 2543 iterations at tt, ss, ff and ss_cold, about 26 s by ngspice's timers, as from scratch, and 661 at ff_hot. The pump's enable moves too many nodes for the start run's solution to serve as a guess. The figures at tt and ss were the same as without it to the printed digit.

The present benches then ran at every corner on the design files of 4bc5a0a, which are those of 79365a8 but for comments, with the eight runs side by side and two crossing runs beside them (load average near 10 on 8 cores). The machine was lighter and faster than at the runs above, so the CPU seconds are lower throughout.

| corner | lock: band, code | lock: band search replayed on the whole deck | lock phase_error_ps, drift_ps | lock cpu_s | cycles: count_errors, wrong_corrections, model_error_pct, power_mw | cycles cpu_s |
|---|---|---|---|---|---|---|
| tt | 14, 8 | | | | 0, 0, 6.3054, 23.222 | 589 |
| ss | 8, 7 | 1 kHz from the small deck, band kept | 7.723, 1.111 | 201 | 0, 0, 6.7562, 18.971 | 579 |
| ff | 21, 7 | 45 kHz, band kept | 5.557, 1.126 | 225 | 0, 0, 7.1262, 28.759 | 573 |
| ss_cold | 9, 6 | 25 kHz, band kept | 3.812, 1.168 | 215 | 0, 0, 8.6010, 18.880 | 576 |
| ff_hot | 22, 8 | | | | 0, 0, 6.3069, 22.513 | 543 |

The cycles runs of this table carried that .nodeset, which the bench as committed leaves out, so its late run at ff_hot solves its operating point from scratch as at the other corners; the clean-clone sign-off run gives the committed bench's figures. The cycles bench chose the same band and code as the lock bench at each corner, and at tt and ss its figures equal those of the runs above. Of a cycles run's CPU at tt, the five band runs took 15 s, the Kvco and preset run 66 s, the block runs 43 s, start-up 97 s and the late and early runs 367 s; of a lock run at ss, the band runs 16 s, the Kvco run 59 s and the settling run 124 s.

Fewer lead steps in the pulsed-current runs were tried and not taken. The loop bench sweeps three codes and the cycles bench one, each over 1 settling cycle, 8 lead steps and 5 measured errors (-40 to 40 ps), so the lead is 8 of 14 cycles, and the fault cp_up_mirror reruns the loop bench at every corner. A scratch script that calls benches/pump.py's sweep with the lead changed (not committed) gave at tt and ss_cold, outside signoff on the schematic design files of 52eaf3a:

| corner, code | Icp, lead 8 (µA) | lead 4 | lead 2 | charge at zero, lead 8 / 2 (fC) | sweep CPU, lead 8 / 2 (s) |
|---|---|---|---|---|---|
| tt, 0 | 58.366 | 57.742 (-1.1 %) | 56.898 (-2.5 %) | -0.772 / -0.744 | 30 / 20 |
| tt, 7 | 121.566 | 120.812 (-0.6 %) | 120.040 (-1.3 %) | -0.015 / 0.015 | 30 / 17 |
| tt, 31 | 323.732 | 324.690 (+0.3 %) | 324.122 (+0.1 %) | 2.086 / 2.264 | 27 / 17 |
| ss_cold, 0 | 51.542 | | 51.191 (-0.7 %) | -1.267 / -1.186 | 28 / 17 |
| ss_cold, 6 | 102.264 | | 100.595 (-1.6 %) | -0.367 / -0.337 | 29 / 17 |
| ss_cold, 31 | 298.590 | | 303.995 (+1.8 %) | 5.496 / 5.083 | 28 / 18 |

A shorter lead would save about 10 s a sweep, some 400 CPU s over the loop bench, its fault and the cycles bench at five corners, but it moves the pulsed current by up to 2.5 %, and so the bandwidth and the model's agreement, because the ramp's shift has not settled after two or four steps.

Where a ten-cycle run's CPU goes was read from ngspice's timers in the late run at tt of the clean-clone run at commit 52eaf3a pinned to two cores (signoff's deck: the quadrature divider extracted, the rest schematic): 18909 accepted time points, all at the 5 ps largest step with none rejected, 73666 Newton iterations (3.9 a point), and of 246 s of analysis 179 s in loading the matrix (the device models), 33 s in factoring and 16 s in solving it, on 4762 equations. The step is set by the tank's frequency and the device evaluations by the deck, so fewer time points are not open, and only the factoring and solving (a fifth of the analysis) could be made cheaper. ngspice's device bypass (`.option bypass=1`, off by default here) was tried on a copy of that deck cut to 20 ns, run by hand with ngspice on cores that the CI run did not use: it took 21 % less transient time (21.0 s against 26.5 s, 15342 iterations against 17756), but vctrl moved by up to 198 mV and the tank's zero crossings by up to 96 ps against the default run, so it was not taken.

### One calibration a corner

The lock bench now calibrates once and makes both the settling run and the ten-cycle runs, which removes the second open-loop calibration (band search, Kvco and preset, force and reference buffer runs) at every corner. `signoff sim signoff/txpll.toml lock --corner tt` on commit 6639dde (the quadrature divider extracted, the rest schematic), on an idle machine, printed every closed-loop figure of the clean-clone run at commit 8abdf53 to the printed digit: phase_error_ps 4.38893, drift_ps 0.547008, count_errors 0, wrong_corrections 0, model_error_pct 6.30434, power_mw 22.923, band 14 and code 7. It took 528 CPU s: 68 s of open-loop runs, 98 s of settling run and 361 s of ten-cycle runs with their filter, pump and start-up runs. The machine was much faster than during the runs of the ledger (the Kvco run took 49 s against 59 to 66 s above), so the figure to compare with the ledger is the run that is saved, 68 s a corner here, about 90 s at the ledger's speed.

In the clean-clone run of .ci/run at commit 97f7eff pinned to two cores (README, CPU ledger), the lock bench chose band and code 14, 7 at tt, 8, 7 at ss, 21, 7 at ff, 9, 6 at ss_cold and 22, 8 at ff_hot, those of the run at commit 8abdf53. The ten-cycle figures were the same to the printed digit at every corner, and the settling figures moved in the sixth digit at most (drift_ps at tt 0.547008 to 0.547091, phase_error_ps 4.38893 to 4.38894).

| part, CPU s | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| open-loop calibration and reference buffer (open_loop_cpu_s) | 83 | 75 | 79 | 73 | 108 |
| settling run and integrator (settle_cpu_s) | 112 | 109 | 109 | 103 | 256 (2 µs) |
| ten-cycle runs with filter, pump and start-up (cycles_cpu_s) | 461 | 497 | 542 | 444 | 474 |
| whole bench (cpu_s) | 656 | 681 | 730 | 619 | 837 |

The settling deck at tt of that run and of the `signoff sim` run above differ only in the run folder's path and in the twelfth digit of the fitted curvature (osc_curve -123571819.021 against -123571819.024); the Kvco run before it printed the same frequencies. The settling run carries that difference into the sixth digit of its figures, as the kit and tool notes (section ngspice) say of the whole transistor loop's numerical sensitivity. Which step of the fit gave the twelfth digit was not looked into.

## Design notes

### Feedback edge shape moved the settled error by 25 ps

The first phase integrator drove the feedback node from a sharp tanh edge through 200 Ω. Its settled error depended on the time step (-26.5, -13.2 and -15.5 ps at 50, 20 and 10 ps, lock bench at tt on the first-cut oscillator and pump), and an edge sharpened by two inverters settled at +23.1, +10.8 and +9.9 ps instead. The detector's flip-flops see the edge's slope, not the 50 % crossing at which the bench measures, so the stand-in now drives the detector through inverters sized like the static divider's output stage, which is what the transistor loop does, and the settling run uses a 20 ps largest step, within 1 ps of the 10 ps run.

### Settling run started with the reference early

The first settling run on the reworked oscillator gave a first pulse of -33 ps against the intended 150 ps (lock bench, tt), because the integrator's output inverters delay the feedback edge by about 167 ps. The start is now placed from the measured delays of the reference buffer and of the integrator's output stage, and the first pulse of that run came to 139 ps.

### Start-up tail read as a leakage current

The oscillator's DC current on vctrl was first read from a line through the first window's charge and came out near -300 nA at tt, which would have held the settling run about 14 ps off. The tank's common mode was still settling there. The current is now read from the two halves of the last window, after two force steps, and comes out near -10 nA.

### Cycle count read 31 without a divider fault

The count windows first ran from one feedback edge to the next. Where the divider's delay put a feedback edge within a few ps of a tank crossing, a drift of that delay by a few ps moved one crossing across the boundary, and a period read 31 with no divider fault (cycles bench at ss, started 1 ns late: 32, 31, 32, 32). The windows now start half a tank period before the clocking crossing, as described under Ten-cycle runs.

### Settling level without the quadrature trim's ports

When the Q delay trim and the quadrature sensor joined the analog level, ip/txpll_analog.sp and ip/txpll.sp gained the ports qtrim4 to qtrim0 and quad_hi, but the settling run's behavioural level, benches/behavioural/txpll_analog_settle.sp, kept the old port list. ngspice stopped the settling deck with "Too many parameters for subcircuit type txpll_analog", and the lock bench ended without figures at every corner (the clean-clone run of commit 7e5da20 on eight cores). The behavioural level now has the same ports, with quad_hi held by a resistor like the duty sensors' outputs, and tests/test_bench_setup.py compares its port list with that of ip/txpll_analog.sp.

### Initial conditions on port names were ignored

The first ten-cycle runs with the pump awake from the operating point started with the detector's down output high, and the pump drained vctrl until the first reference edge (cycles bench, tt). The initial condition had been given to the flip-flop's output as named inside its subcircuit (xpfd.xflop_dn.q). A port takes its parent's node name (xpfd.qdn), and ngspice ignores an initial condition on the other name without a warning. Every latch output is now named from the level above, the static divider starts with its output low, and every closed run fails when up or down is high at the start.

### Start error lost on the way from the open loop

The first transistor run started with 60 ps of error instead of 500 ps (lock bench, tt, first transistor run). The open-loop runs held vctrl through the bench while the closed loop let it float, and at start-up the varactors coupled the tank's 40 mV common-mode rise onto vctrl. Both closed-loop benches now start from a held stretch of their own deck.

### Divider power-up state differed between the held and the closed run

At ff the closed loop started with the reference 4 ns early instead of 0.5 ns late and slipped a cycle (lock bench, ff, first run with the held deck), because the held and the closed decks differed before the alignment and the static divider's latches powered up the other way. The held and closed decks are now the same until the first reference edge that differs, and every latch has an initial condition.

### Pump enable during the run

A tri-state detector fed fixed edges can pair each feedback edge with the next reference edge (finding 20), and the pump takes about 20 ns to wake after cp_en. The first ten-cycle runs enabled the pump 2 ns before the aligned edge after a primer reference edge had cleared the detector. The first pulses were right, but the pump gave no correction for three cycles, vctrl fell by 65 mV in both runs, and the model disagreed by 28.8 % (cycles bench, tt, schematic at the pump's first 5-bit commit). The pump is now awake from the operating point, and the reference follows the feedback edges of the held run until the step. Every closed run still checks its first pulse against the intended error.

### Static phase offset of 54 ps

With every block on transistors the loop first held the reference 54 ps late (lock bench, tt, two runs with the first and the refitted detector drivers). The pump's replica amplifier could not hold the dummy node while only one switch pointed at vctrl, so the steering branches shared charge with vctrl at every switching edge. The amplifier was given an output stage that sources and sinks the full pump current (pump notes).

### Control voltage ripple at twice the oscillator frequency

The varactor wells sit on vctrl, so the tank's common-mode current at 2f0 flows into the filter, and vctrl carried about ±30 mV at 8 GHz in lock. The mean varactor capacitance then differs from that at a clean vctrl, and the loop settled 8 mV below a preset found with an ideal force (div stage, tt). The open-loop runs force vctrl through a resistor with the filter in place for this reason. The settling run's phase integrator has no 2f0 current, so it cannot show this effect. The ten-cycle runs and the whole transistor loop do.

### Operating point stalled at ff

Under the kit's ngspice settings one open-loop deck at ff failed iteration, gmin and source stepping, and ngspice's fallback (a 10 µs transient in 100 ns steps) ran for more than 15 CPU minutes (first sign-off run in CI). Every deck now bounds that fallback to 1 ns in 10 ps steps, and the held run that needed it at ff put the oscillator 77 MHz below the preset. Decks now give initial conditions to every latch and filter node, and a run that still needs the fallback fails.

Since then every transient deck of the benches is solved with KLU in place of Sparse 1.3 (`.option klu`, benches/site.py), and the .noise decks keep Sparse 1.3 because KLU breaks .noise in this ngspice. On the held deck of the same run, run by hand on one core each, KLU took the same 4217 time points and 16287 iterations and gave every saved node within 4 nV of Sparse 1.3, in 31.8 s of analysis against 34.2 s. Whole benches were then run in pairs side by side outside signoff on the schematic, with `python3 benches/BENCH.py ...` in a work tree of commit 6941087 (Sparse 1.3) beside the same files with KLU, six at a time on six cores:

| bench, corner | CPU s, Sparse 1.3 | CPU s, KLU | figures |
|---|---|---|---|
| cycles, tt | 601.5 | 454.2 | the same but icp_ua, 130.318 and 130.328 |
| lock, ss_cold | 200.3 | 180.1 | phase_error_ps 3.81249 and 3.81253, drift_ps 1.1679 and 1.16791, divider_delay_ps 1017.34 and 1017.35; the rest the same |
| dcc, ff_hot, seed 3 | 35.2 | 29.9 | the same |
| divider, ss | 172.1 | 137.2 | the same |
| loop, ff | 180.6 | 165.9 | the same |
| noise, tt | 207.9 | 197.5 | the same |

The share of the time spent in the machine's other jobs moved between the pairs, so the savings are read only as a range. The lock bench's settling run now pauses after 1 µs in a session of ngspice (benches/paused.py, the session of the spur bench), and where the windows have not agreed, as at ff_hot, the same session runs on to 2 µs instead of starting again. Both pause and end lie on corners of the reference, so the steps up to 1 µs are those of a run that ends there. At ff_hot, side by side on two cores, the bench with KLU and the carried-on run printed every figure of the bench with KLU and the rerun to the last digit (phase_error_ps 20.0519, drift_ps 0.585969, run_ns 2000), in 271 CPU s against 364 s.

