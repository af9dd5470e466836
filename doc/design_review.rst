Design review
=============

Before design work the plan was tested against concrete cases worked by reading and arithmetic, without simulation (rows 1 to 12, of which a second reading of the plan and the specification added rows 11 and 12). Rows 13 to 22 come from the review of the first closed loop and rows 23 to 27 from the review of the revised plan (the design review of the TXPLL plan, sections "Review of the first closed loop" and "Review of the revised plan"). Rows 28, 29 and 36 to 38 come from its section "Review of the built specification", and rows 39 to 41 from its section "Review of the sign-off cuts". Row 42 comes from a reading of the datasheet against the output path's runs, and row 43 from a mismatch run of the output path at ff_hot. Rows 30, 31, 33 and 34 also come from its section "Review of the built specification" and concern the output path's quadrature after trim and the loop gain over temperature. Its rows 32 and 35 (the oscillator's supply) are not built yet, and are not listed here. Each row gives the failing case, its severity, the fix taken into the plan or the design, and the test or run that covers it. A run named "under signoff" is `signoff sim` or `signoff run`. The others ran outside signoff with the kit's ngspice settings. Figures of rows 1 to 15 and 17 to 27 are from the schematic with estimated wire loads. The quadrature divider is drawn, and the figures of rows 9 and 16 that say so come from its extraction. "Not built yet" means the part that would carry the test does not exist, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4-bit bank steps 57 to 63 MHz, more than the 44 MHz that the control range reaches, so a third of cold starts at ss end outside 0.45 to 1.25 V.
     - blocks
     - 5-bit bank of about 28 MHz steps, a sixth search window that keeps the nearer of two neighbouring bands, and the row band_reach.
     - The oscillator bench (rows band_overlap and band_reach, met at every corner: reach 1.84 to 3.88 steps). The band search of model/calibration.py in the open-loop runs of the lock and cycles benches, and in tests/test_calibration.py. The logic bench's cases band_step_nearer_neighbour and cal_fail_no_band_in_reach.
   * - 2
     - Kvco from a chord over 1024 cycles, with 20 uA pump steps, leaves loop gain 0.58 of nominal and 1.7 MHz of bandwidth where the local slope is low.
     - risks
     - 4096-cycle counts on the lock point's side, a 4-bit pump code in 10 uA steps, and a model that uses each band's local slope.
     - model/calibration.py `pump_code` (tests/test_calibration.py). The logic bench's case kvco_sets_pump_code and the fault kvco_wrong_side, which it catches. Rows bandwidth and peaking from the loop bench at every corner (2.41 to 3.68 MHz, at most 1.10 dB, under signoff in the clean-clone run of .ci/run at commit bf0b4db).
   * - 3
     - At +30 % loop gain with 1 ns of loop delay and 1.5 pF on vctrl the bandwidth reaches 4.18 MHz.
     - margin
     - Loop-gain window of -25 % to +22 %, and C2 counted with both varactors.
     - Rows bandwidth and peaking from the loop bench at every corner, at the band and code that calibration chose. The fault cp_up_mirror, which row bandwidth catches.
   * - 4
     - A 256-cycle count window declares lock 3.4 MHz off and needs 31 MHz of error to lose it.
     - blocks
     - Lock judged by accumulated cycle slips, declared within +-1 over 16 windows and lost outside +-2.
     - The logic bench's cases offset_3p4mhz_no_lock and drift_loses_lock (row logic_bench).
   * - 5
     - A band 10 to 31 MHz short, or a dead pump, hangs the controller in acquisition.
     - blocks
     - Acquisition time-out of 32 windows, one try of the neighbouring band, then cal_fail. The controller also raises cal_fail after three recalibrations in a row.
     - The logic bench's cases band_out_of_reach_15mhz, pump_disabled, cal_fail_no_feedback and recalibration_limit (row logic_bench).
   * - 6
     - When the reference stops, locked and ready stay high while vctrl runs to its end.
     - risks
     - A watchdog in the feedback-clock domain clears locked and ready after 32 feedback cycles without the control clock.
     - The logic bench's case reference_stop_watchdog (row logic_bench): locked and ready fall 35 feedback edges after the last rising clk.
   * - 7
     - Trap at a 5 ps step runs the tank 0.13 % slow, so a preset from another bench leaves 60 ps of error after 1.2 us at ss.
     - risks
     - The preset comes from open-loop runs of the same assembled netlist with the same integration settings, within 2 MHz, and the closed loop runs 1.5 us.
     - Both lock benches take their preset from open-loop runs of their own deck with their own settings. Rows lock_typical, lock_corners and lock_settled (lock bench) and row model_agreement (cycles bench), met at every corner under signoff in the clean-clone run of .ci/run at commit bf0b4db.
   * - 8
     - A sensor that compares out with outb cannot see a rise and fall imbalance that both share.
     - risks
     - Each output's average is compared with a matched mid-supply divider by a comparator with under 2 mV of offset.
     - dsense is built this way. `python3 benches/dcc.py --offset` (schematic, commit 6c175ac, seeds 1 to 8 at tt, ss_cold and ff_hot) gave a comparator offset of 0.58 to 0.66 mV σ and 0.61 to 0.70 mV σ with the reference divider, 0.37 to 0.75 of half a trim step at mid-code (output-path notes). Rows duty_i and duty_q from the corrector bench at the codes that the search chose: every output between 49.73 and 50.83 % in 17 runs outside signoff (tt seed 1, ss_cold and ff_hot seeds 1 to 8, schematic, commit becec49).
   * - 9
     - The controller's own search timing costs 5.4 us of transient per mismatch sample, past the CI time.
     - blocks
     - Each trial code is decided in one short run started from that code's steady state. The timed search is a make target.
     - The corrector bench benches/dcc.py decides each trial code of the controller's search in a settling run and a decision run with the averager started from that code's mean, about 50 to 60 CPU seconds a sample. `make dcc-search` runs the search with the controller's own timing, the logic of rtl/ in Icarus through d_cosim. Its one recorded run, at tt with seed 1 on the design with one sensor a channel (4506 CPU seconds, output-path notes), chose codes 26 and 23 where the short runs chose 25 and 23. At code 26 the short run's settled mean lay 0.18 mV above the reference.
   * - 10
     - The lock bench and the phase-noise kicks need more CPU than the first budget gave.
     - margin
     - CPU budgets restated, and one kicked transient per node against an unkicked run on the same grid.
     - The CPU ledger in the README's results, per bench and corner. The noise bench runs one unkicked transient and one kicked transient per node, 24 kicks each, on the same grid at 200 steps a cycle (noise notes): 263 to 321 CPU seconds a corner outside signoff.
   * - 11
     - The duty cycle of IB and QB is neither sensed, trimmed nor measured. A shared rise and fall imbalance trimmed out of one output moves the complementary output the other way (out at 50.0 %, outb at 51.6 %), outside 49 to 51 %.
     - risks
     - The corrector's two outputs have balanced final stages of their own, and the duty rows must report whichever of out and outb lies further from 50 %. Where that misses, each output gets its own sensor and trim code.
     - The corrector bench reports the worse of out and outb. With one sensor a channel it missed: outb lay between 49.16 and 53.00 % in the same 17 runs while out was trimmed (output-path notes, failures). Each output now has its own sensor and its own trim code (dcc, txpll_analog, four searches in pll_ctrl, logic bench case duty_trim with four distinct codes), and every output lies between 49.73 and 50.83 % in those runs. In the clean-clone sign-off run at commit 32afd5e, 38 of the 40 corrector runs meet 49 to 51 % (49.91 to 50.84 %). At ss_cold sample 7 the search ended at codes 30, 0, 23 and 1 with clk_ib at 47.76 %, and in ss_cold sample 2 clk_i and clk_q did not switch at code 16, so the rows stood open. The converter's first inverters were doubled (output-path notes), and in the clean-clone run at commit 3a2895c every one of the 40 corrector runs met 49 to 51 % (49.94 to 50.83 %). The rising-edge quadrature of the four trimmed outputs (stretch row quad_outputs) is 8.5 to 34.5 ps against 3 ps, because each code moves its own output's rising edge.
   * - 12
     - A band chosen at -40 C and 1.71 V cannot hold lock at 125 C and 1.89 V: the tank's common mode and the coil's loss cost about 35 MHz, more than the 31 MHz left in the weakest band.
     - risks
     - The varactor is widened so that every band reaches at least 55 MHz from the mid force voltage at tt, and a case keeps the band and pump code of one temperature and supply extreme and locks at the other.
     - `make band-hold` with tests/test_band_hold.py: the band holds at tt, ss and ff, but the kept pump code leaves loop gain outside the window at tt (-28.7 %, +31.8 %) and ss (-41.0 %, +35.0 %). Those four cases stay listed misses, and the case stands in signoff/pending.
   * - 13
     - Near lock the pump at its lowest code delivered about half its gain and a standing up current of about 0.21 uA, so the first transistor loop balanced 24 to 45 ps late and settled slowly (tt, 121.6 uA).
     - blocks
     - Found by changing one thing at a time (pump notes, runs 1 to 21): the tank's 2f0 current on vctrl was left on the steering nodes at each reset edge, so the pump's gain swung with a period of 125 ps of error. The pump now drives vctrl through 800 ohm and 0.5 pF, which leaves about 1/20 of the ripple on the steering nodes. Its output cascodes are 0.15 um, and the bank is 5-bit. A loss of 10 to 14 % from charge shared by the steering nodes at each switch-over remains.
     - The pump bench at every corner (own rows pump_gain and pump_offset). pump_gain is unmet at every corner (0.622 at ff to 0.843 at ss_cold, best 0.848 in an earlier amplifier) and stands in signoff/pending. Rows lock_correction and model_agreement (cycles bench, late less early run) met at every corner under signoff in the clean-clone run of .ci/run at commit bf0b4db. `make lock-full`: the error settles without a ramp at tt (2.58 ps) and ff_hot (20.2 ps). Plots loop_full_tt and loop_full_ff_hot.
   * - 14
     - Loop gain left the window, and calibration could not bring it back: the local Kvco ran from 117 to 443 MHz/V while the lowest pump code was 120 uA, and the code search clamped silently.
     - blocks
     - A 5-bit pump code of 60 uA plus 10 uA a step (60 to 370 uA), which covers a local Kvco of 81 to 500 MHz/V within the window. The oscillator bench measured 95 to 402 MHz/V between the force voltages over every band and corner. `pump_code` fails where no code fits, and the controller raises cal_fail with cause bit 2.
     - The oscillator bench's kvco_min and kvco_max at every corner. tests/test_calibration.py (a slope that no code serves fails without clamping). Rows bandwidth and peaking at every corner at the codes chosen (loop bench).
   * - 15
     - The oscillator did not start at ss, 1.71 V, -40 C: the 129 ohm supply return left too little headroom for an nFET and a pFET threshold.
     - blocks
     - Corner ss_cold in the locked limits. A low-threshold core nFET (80 um in 16 fingers), varactors that no longer need the tank's common mode lifted (row 17), and an RF-CF-RF of five 129 ohm legs in feed and return with 8 x 0.97 pF, equal on both rails.
     - The oscillator bench's amplitude_min_v at every corner (smallest 0.73 V at ss_cold). benches/blocks/vco_start.sp starts all 32 bands at ss_cold, ff_hot and four sf and fs crossings at 1.71 V. The crossing sweep (vco_start passes at every crossing).
   * - 16
     - The quadrature divider did not divide hot at low supply (ff and tt, 1.71 V, 125 C): the regeneration gain of its latches fell below 1.
     - blocks
     - Corner ff_hot in the locked limits. Hold pairs widened from 10 to 24 um, loads lengthened from 2.0 to 3.4 um, tails narrowed from 16 to 12 um, so each latch keeps a gain of 1.2 or more at the hot, low-resistance crossings.
     - Divider rows at every corner (divider bench). `make crossings` (doc/notes/crossings.md): qdiv divides at every crossing. At ss, 1.71 V, -40 C with low R and C the converter c2c stopped switching above 2 GHz, which failed the qdiv and dcc block benches there, until its first inverters were doubled (output path notes). The sweep on the present netlists passes all 420 runs, every block at every crossing. The drawn divider was checked on its extraction at commit 2aca15e, outside signoff, with `python3 benches/qdiv.py --sweep --netlist build/extracted/qdiv.spice`: it divides up to 6.06 GHz at ss, 7.81 GHz at ss_cold and 7.38 GHz at ff_hot, against the oscillator's highest settings of 4.375 GHz at ss and 4.42 GHz at ss_cold. benches/blocks/qdiv.sp on the extraction divides from 3.5 to 5.2 GHz at ff_hot and at ff, 1.89 V, 125 C (layout notes).
   * - 17
     - The varactor's source, drain and well all sat on vctrl, so it could invert near the top of the control range, where its C-V turned back.
     - risks
     - Source and drain on vss, well on vctrl. No channel can form while the gate stays above vss, so the device works between accumulation and depletion, and its C-V falls monotonically with vctrl at every corner.
     - benches/blocks/varactor.sp at every corner (c_rises = 0). The oscillator bench's kvco_min and kvco_max (95 to 402 MHz/V). Rows bandwidth and peaking.
   * - 18
     - Nothing checked that the loop had settled: settle_ns counted the first entry into 50 ps, and the error still drifted afterwards.
     - risks
     - The settling run lasts 1 us and reruns for 2 us when three windows of 20 cycles do not agree within 2 ps. settle_ns is measured against the last window's mean.
     - Row lock_settled (lock bench) at every corner: drift 0.47 to 1.29 ps outside signoff. Met at every corner under signoff in the clean-clone run of .ci/run at commit bf0b4db.
   * - 19
     - The core's 160 um and 80 um devices and the buffer's 200 um tail were single fingers, with about 17 kohm of distributed gate resistance that the models leave out.
     - risks
     - Every device wider than about 5 um is fingered (core 16 and 32 fingers, buffer tail 38). ad, as, pd and ps are expressions of w and nf with shared drains, so a resized device cannot keep stale areas.
     - benches/blocks/vco.sp before and after at tt (vco notes, Fingers): bands rise about 1 %, the smallest tank amplitude goes from 0.80 to 0.83 V.
   * - 20
     - A deck started from ngspice's transient fallback or from the other state of the tri-state detector: the oscillator stood 77 MHz below the preset at ff, and a start with the reference 1.2 ns early slipped a cycle, reported only as a missing edge.
     - risks
     - Every deck gives initial conditions to every latch and filter node, named from the level above. A run that needs the fallback fails. Every closed run checks its first up or down pulse against the intended start error. The edge pairing of model/measure.py names a cycle slip.
     - tests/test_measure.py (a cycle slip is named a slip, a missing edge is an error). Rows lock_count and lock_correction (cycles bench) and lock_typical and lock_corners (lock bench), met at every corner under signoff in the clean-clone run of .ci/run at commit bf0b4db.
   * - 21
     - The block benches ran without the kit's ngspice settings, so their Kvco and pump figures were not comparable with the loop's.
     - margin
     - Every bench runs with the kit's spinit: under `signoff sim`, or outside signoff through benches/corner.py and the same spinit (`make block`, `--corner`).
     - The README and the datasheet name for every figure whether it came under signoff or outside it with the kit's spinit.
   * - 22
     - The oscillator is pushed by its supply nearly as hard as it is tuned: about -270 MHz/V at tt, because the varactor gates sit on the tank's common mode, which follows the supply.
     - blocks
     - The oscillator bench prints static (+-50 mV) and fast (50 mV step, 1 ns edge, pump off, read 5 to 30 ns after) pushing at the lock point. The datasheet states the supply-noise limit they imply. The varactors are not decoupled (row 25).
     - The oscillator bench at every corner: static -139 to -276 MHz/V, fast -117 to -210 MHz/V. Still open: the pushing stands in the pending key supply-pushing.
   * - 23
     - The ten-cycle runs could not tell a working loop from a broken one, because a preset 2 MHz off drifts 40 ps over ten cycles.
     - risks
     - The late run's error less the early run's, from the same deck, preset and codes, against the model's response to the same difference of first pulses.
     - Rows lock_correction and model_agreement (cycles bench) on the difference: 0 and 7.7 % at tt outside signoff, and met at every corner under signoff in the clean-clone run of .ci/run at commit bf0b4db (model disagreement 6.3 to 7.9 %).
   * - 24
     - lock_settled on one drift could pass at the turning point of the undershoot, and a start off the lock voltage needed 1.5 to 2.45 us to settle.
     - risks
     - Three windows (two drifts) within 2 ps. C1 and vctrl start at the voltage at which the fitted oscillator gives 4.0 GHz. A 150 ps start. A phase integrator that gives only the feedback edge, so the step grows to 20 ps between edges.
     - Row lock_settled (lock bench). Settle 224 to 320 ns at four corners and 1032 ns at ff_hot, 205 to 336 CPU seconds a corner.
   * - 25
     - MIM coupling of the varactor gates through large resistors fixes static pushing only, and costs reach, Q and the low end of the Kvco range.
     - margin
     - Not built, after the weighing in the vco notes (Varactor gates coupled through MIM). No supply-independent gate reference exists on the chip. A regulated core supply is a mode beyond the specification.
     - Pushing figures of the oscillator bench and the supply-noise limit in the datasheet. Still open: the pending key supply-pushing. The gate network was not built, so its noise was not simulated. The noise bench estimates the oscillator as built, with the gates on the tank's common mode.
   * - 26
     - The whole transistor deck costs about 1.7 CPU seconds a simulated ns, so the planned lock runs would exceed the CI budget of 240 CPU minutes on two cores.
     - margin
     - The settling run on a phase integrator, ten-cycle runs of the whole deck started from .ic rather than a supply ramp, and the whole transistor loop kept as `make lock-full` outside CI.
     - The CPU ledger in the README.
   * - 27
     - The 4 fC charge budget gives 67 ps of static offset at a 60 uA code, and the standing charge with hot leakage already gives 48 to 56 ps at ff_hot's low codes.
     - margin
     - Own row pump_offset: standing charge at zero error over the pulsed Icp at the code, at the lowest, middle and highest codes, leakage at the corner's temperature included, at most 20 ps.
     - The pump bench at every corner: 5.2 to 15.4 ps at tt, ss and ff. Unmet at ss_cold (22.1 ps) and ff_hot (21.3 ps), in signoff/pending. Row ref_spur from the spur bench at every corner, with the parked leakage at the corner's temperature in the standing charge: -87.1 to -74.1 dBc (worst ff_hot, 20.3 ps offset at code 7) outside signoff at commit ea7f036 (spur notes), and the sign-off run's figures in the README.
   * - 28
     - A clean clone fails its tests on a machine without matplotlib, because a test imports a plot module whose package requirements.txt did not list, and the developer's machine had it installed by hand.
     - blocks
     - .ci/run builds its own Python environment under build/ without the system's site-packages, installs requirements.txt into it and puts it first on PATH, so the sign-off benches use it too. requirements.txt lists matplotlib.
     - The clean-clone runs of .ci/run at commits 69c4bed (eight cores), 52eaf3a, 8abdf53 and 97f7eff (pinned to two cores) with an empty HOME, in its own environment: 572 tests passed and 4 xfailed in the last three (README, Results).
   * - 29
     - The sign-off run no longer fits CI. A clean-clone run of commit 79365a8 pinned to two cores took 163 minutes against 100, because the closed-loop benches repeat one calibration, the faults rerun long benches and quad_spacing ran in both configurations.
     - blocks
     - quad_spacing is judged on the drawn divider's configuration alone. The corrector bench decides its trims on the sensors and shortens its settling runs, the spur bench continues its settled run, the oscillator bench runs odd bands on from the even band below, the loop bench shares its pump runs, the flow pads its cells, and the closed-loop band search runs on a small deck that ends at the converters, replayed against the whole deck's run at the chosen band. Every transient deck is solved with KLU, the lock bench carries an unsettled settling run on in the same session, and the flow repairs antennas after global routing so that no diode is inserted after detailed routing. One lock bench a corner calibrates once for the settling run and the ten-cycle runs (row 41). The divider, pump and noise benches spend their CPU in transient steps that the rows fix and stay as they were.
     - The README's ledger and plan of the cuts, from the clean-clone run at commit 52eaf3a pinned to two cores: 124.5 minutes against 100 (163 at 79365a8), with 11849 CPU s in the benches and 1838 in the faults. The later cuts measured in pairs outside signoff (loop and flow notes, README attempt 4) give about 108 minutes by estimate, and the run at commit 8abdf53 took 124.7 minutes on a machine whose speed moved by up to a factor of 1.9. The clean-clone run at commit 97f7eff pinned to two cores, with one calibration a corner, took 111.4 minutes (10387 CPU s in the benches, 1812 in the faults). With the Q delay search, the delay trims and the quadrature sensor (rows 30 and 33) the clean-clone run at commit 6566b45 pinned to two cores took 171.6 minutes, over CI's 120 (README, CPU ledger). Unmet, in signoff/pending under ci-cpu-budget.
   * - 30
     - The four outputs after trim were 6.7 to 36.9 ps from quadrature (stretch row quad_outputs at commit 3a2895c), because the corrector starves both edges of its trim stage and each output's own code moves its rising edge, by 34 to 66 ps over the code. The divider alone is within 2.5 ps, and a bit at 8 Gb/s is 125 ps.
     - blocks
     - A corrector that moves only the falling edge, and a quadrature sensor (row 33) with a delay trim of the Q channel (qdelay, 5 bits, both edges of both outputs, the I channel's instance held at code 16), searched by the controller after the duty trims, with its register, manual override and an out-of-range status.
     - Three corrector forms that move only the falling edge were built and simulated (output-path notes, Falling-edge corrector and Q delay trim). The best held its rising edge within 1.2 ps over the code but left duty_q at 51.00 to 51.18 % in three of four ss_cold samples, so the header and footer corrector stays. qdelay: `make block BLOCK=qdelay` at every corner, range at least ±7.1 ps, step 0.28 to 0.84 ps at mid-code, every edge monotonic. The logic bench's cases quad_trim_search, quad_trim_out_of_range and quad_trim_manual (row logic_bench). tests/test_dcc.py: the quadrature measure fails on swapped outputs and on a missing edge. Stretch row quad_outputs under signoff in the clean-clone run of .ci/run at commit 6566b45 pinned to two cores: 7.5 to 23.7 ps over the 40 samples, and 6.7 to 33.4 ps with the duty trims before the Q search; the search lowered the error in 6 samples and raised it in 34 (output-path notes, In the sign-off run). Rows duty_i and duty_q stay met in the same run (49.02 to 50.66 %). Not met: after the Q trim the largest error is the spacing within each complementary pair (I to IB and Q to QB 234 to 244 ps against 250 in the two runs read edge by edge), on which no trim acts. It stands in signoff/pending under stretch-quad-outputs with its best figure.
   * - 31
     - Kvco at the lock point falls 22 to 33 % from -40 to 125 °C at a fixed band while Icp at a fixed code moved under 5 %, so a band and code calibrated at one extreme left the loop gain at -28.7 % and +31.8 % at tt and -41.0 % and +35.0 % at ss at the other, outside the -25 % to +22 % window.
     - risks
     - The pump reference ib_cp blends two units of the V/R current with two of a PTAT current (ΔVbe of one and eight kit pnp devices across res_high_po), 18.38, 20.00 and 21.80 µA at -40, 27 and 125 °C at tt, and the band-hold bench moves only the temperature, one supply at a time.
     - `make band-hold` (schematic, outside signoff, working tree on commit 5ed22e1) and tests/test_band_hold.py: all 12 cases hold at tt, ss and ff, 1.71 and 1.89 V, with the loop gain at the other temperature between -22.7 % (ss, 1.89 V, calibrated hot) and +18.7 % (ff, 1.89 V, calibrated cold) (band-hold notes). Rows bandwidth, peaking and coldstart from the loop bench at every corner on the new bias, in the clean-clone run of .ci/run at commit 6566b45 pinned to two cores: 2.90 to 3.63 MHz, at most 1.00 dB, and a cold start that locks at every corner.
   * - 33
     - An XOR of I and Q as the quadrature sensor centres the middles of the pulses, so each percent of duty difference moves Q by 2.5 ps, and unequal edges put each output's mean 0.45 to 0.73 % from its duty cycle.
     - risks
     - qsense: two matched set-reset latches time clk_i to clk_q and clk_q to clk_ib on the rising edges, two dummy latches keep the four loads equal, and a comparator like dsense's decides which average is higher.
     - `make block BLOCK=qsense` at every corner: every decision right at ±1 and ±3 ps of skew, 6.1 to 8.0 mV a ps, 0.03 to 0.24 ps of crossing moved by 2 % duty differences (qsense notes). `python3 benches/qsense.py` at tt, ss_cold and ff_hot over 8 seeds: the comparator's offset is 0.037 to 0.052 ps σ of skew, under half the trim step, but the latches' is 0.33 to 0.56 ps σ of skew, 0.66 to 1.12 ps of interval difference (largest sample 1.12 ps of skew, 2.24 ps of interval difference), above half the trim step, which is 0.5 ps referred to the interval difference. tests/test_qsense.py: the decision flips with the sign of a known skew. The latches' offset is not met and is recorded in the qsense notes; it is smaller than the pair spacing that keeps quad_outputs open.
   * - 34
     - A pump current with a temperature coefficient passes through a code table that assumes 60 + 10 µA a code, so an exact Kvco count at 125 °C would set the loop gain about 20 % high.
     - risks
     - The span between the force voltages comes from the same blended current through a res_high_po resistor of about 9 kΩ (0.35 by 8.1 µm), 161.1, 180.1 and 207.4 mV at -40, 27 and 125 °C at tt, so the Kvco count reads Kvco times the pump's temperature factor. A first resistor of about 10 kΩ left one case at -29.2 % and was shortened.
     - `make block BLOCK=bias` at every corner and over temperature at tt (band-hold notes, Bias). `make band-hold` as in row 31: calibration at its own temperature lands between -24.6 % and +14.1 % of nominal in the 12 cases. Rows bandwidth and peaking as in row 31.
   * - 36
     - Taking the qdiv bench out of the TXPLL configuration while its locked limits still held quad_spacing would fail that configuration.
     - blocks
     - quad_spacing left the locked TXPLL limits, and the copy was taken again. The row stays in the divider's own configuration on its extraction, at five corners over 8 samples.
     - Row quad_spacing of signoff/qdiv.toml in the clean-clone runs at commits 69c4bed, 52eaf3a, 8abdf53 and 97f7eff (SIGNOFF PASS).
   * - 37
     - A CPU target read on eight busy cores is ambiguous against two idle ones, and the cuts first named would not reach it.
     - blocks
     - The target is the 2-core clean-clone run itself. The cuts were planned bench by bench in the README's ledger before they were built, with each bench's figures compared before and after at two corners.
     - The README's plan of the cuts, and the before and after runs in the corrector, divider, oscillator, model, pump, noise, spur and flow notes. The 2-core runs at commits 52eaf3a, 8abdf53 and 97f7eff measured every bench at every corner and the faults (README, CPU ledger); the target is missed, under ci-cpu-budget.
   * - 38
     - The count of lock_count can read 31 without a divider fault, because its window boundary is the feedback edge and a drift of the divider's delay can move a tank edge across it.
     - risks
     - model.measure.cycle_counts takes the divider delay and starts each window half a tank period before the crossing that clocked the feedback edge.
     - tests/test_measure.py (a feedback edge 1 ps from a crossing with 3 ps of delay drift counts 32 in every period, one tank cycle removed counts 31, a garbled record fails). The ten-cycle runs, in the cycles bench and now in the lock bench, pass the open-loop runs' divider delay, so row lock_count is counted in these windows: 0 count errors at all five corners outside signoff (loop notes, CPU) and in the clean-clone runs at commits 52eaf3a, 8abdf53 and 97f7eff (README, Results).
   * - 39
     - The duty trims ran once, at calibration, and then held their codes while the sensors kept deciding. At a fixed code the converter and corrector drift by 0.009 to 0.020 % of duty per °C at code 16, so a part trimmed cold leaves 49 to 51 % after 40 to 60 °C of warming while ready is high.
     - blocks
     - After its search every trim (the four duty trims and the Q delay trim) can follow its sensor in ready, one code at most a 64-cycle step and only on two agreeing majorities, saturating at 0 and 31 with an end bit for each trim in TRIM_STATUS. A code change while the clocks run must leave no runt pulse, so tracking is enabled by CONTROL bit 4 (TRACK), which is 0 after reset, until the codes reach the blocks through a register that loads them between output edges. A block-level study of that register still missed the edge rows (output-path notes), and it is not in the product.
     - `make duty-fit` (tests/cases/duty_temperature.json, the corrector and Q delay block decks at tt and ff, 1.71 V, low R and C, -40 and 125 °C, schematic; model notes, Trim table). The logic bench on the trim table with TRACK set (control logic notes, Results): a search at -40 °C and a ramp to 125 °C and back over 480 steps keeps every output within 49.64 to 50.25 % on the tt rows and 49.14 to 50.65 % on the ff rows with ready high; a sensor that flips near balance keeps every code within one of its balance; the cases tracking_off_at_reset and trim_end_status. The code-step bench (`python3 benches/code_step.py`, every corner, schematic; output-path notes, Code changes while the clocks run): with the present code drivers a change of 15 to 16 leaves pulses of 32.8 to 46.2 % and moves an edge by up to 133 steps, so rows code_step_pulse, code_step_edge and code_step_q_edge stand unmet in signoff/pending, and the default stays off.
   * - 40
     - With the manual-trim bit set before lock the sequence went from acquisition straight to ready and never ran a trim. Clearing the bit later switched the outputs to the trims' reset code 16, which no search had chosen, with ready high.
     - risks
     - A falling manual-trim bit in ready clears ready and runs the duty and quadrature searches, then ready rises again. The set registers stay on the trim outputs for one cycle after the bit falls, so ready is low before the searched codes take over.
     - The logic bench's cases manual_trim_handover (the bit set from reset, cleared, set in ready and cleared again: ready falls after each fall, the searches run, ready rises with the searched codes, and no trim is on code 16 with ready high at any rising clk) and quad_trim_manual (control logic notes).
   * - 41
     - The locked limits named the ten-cycle figures under bench cycles and the settling run's under bench lock, so each of the two benches made its own open-loop calibration at every corner, and the 2-core run stayed over its target after four recorded attempts at the other cuts.
     - margin
     - With the ten-cycle figures locked as lock.count_errors, lock.wrong_corrections, lock.model_error_pct and lock.power_mw, one lock bench a corner calibrates once, then makes the settling run and the ten-cycle runs on the same band, code, preset and delays, and prints all their figures. The cycles bench is gone.
     - `signoff sim signoff/txpll.toml lock --corner tt` at commit 6639dde gave every closed-loop figure of the run at commit 8abdf53 to the printed digit (loop notes, One calibration a corner). The clean-clone run at commit 97f7eff pinned to two cores: every closed-loop row met at each of its corners, the same bands and codes, the ten-cycle figures to the printed digit and the settling figures within the sixth digit of those at 8abdf53, and the calibration once a corner at 418 CPU s over five corners (README, Results and CPU ledger). The run took 111.4 minutes against the target of 100, which stays under ci-cpu-budget in signoff/pending.
   * - 42
     - The datasheet named no load on the clock outputs, and gave the block decks' drift at code 16 as the whole path's.
     - risks
     - Pins names the benches' load; Trims over temperature states the drift's conditions.
     - The datasheet, Pins and Trims over temperature.
   * - 43
     - At ff_hot duty_i's mean less three sigma was 48.67 %: dsense's fixed allowance missed a mean-to-duty gap of 0.3 to 1.3 % over corners.
     - margin
     - Output inverter 1.5 times wider; reference 0.25 % below mid-supply.
     - Rows duty_i_3sigma and duty_q_3sigma.
