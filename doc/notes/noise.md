# Phase noise and jitter

Every noise figure of the TXPLL is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so no simulation here shows random jitter or phase noise directly. The oscillator's phase noise comes from its impulse sensitivity function (ISF), measured with small charge kicks in noiseless transients, and from the noise densities that .noise gives at the bias points of the cycle. The loop's jitter comes from those and from the .noise of the pump, the filter, the dividers and the output path, shaped by the sampled loop model. The figures in this note come from the schematic, with the kit's ngspice settings and junction areas and the wire loads of the decks, and none from an extracted layout.

## Oscillator

benches/vco_noise.py estimates the free-running oscillator at one band and control voltage. `oscillator_noise(site, band, vctrl, shorted=False, ...)` returns the carrier frequency, the tank amplitude, L(f) from 1 kHz to 1 GHz and the share of each source, with `at(offset)` and `source_at(name, offset)`.

### Impulse sensitivity

The oscillator starts from a current kick and runs 30 ns with trap at 5 ps. The run must have settled (amplitude within 0.5 % between the halves of its last 5 ns), and its last state becomes the initial condition of every later run, with the coil's current set through its own `ic`. Each later run uses trap at a fixed step of 1/200 of the period and is linearized onto that grid, so the unkicked and kicked records share their time points exactly. The step is shorter than in the start-up run, so the period on the fine grid is corrected for trap's frequency error, (ωh)²/12.

One unkicked run and one kicked run for each node give the ISF at that node. A run carries 24 kicks, 8 1/24 cycles apart after 8 lead cycles, so that their phases cover the cycle once. Each kick is a trapezoid of current lasting four steps. Its phase shift is the mean phase difference of the zero crossings (kicked less unkicked) over the two cycles before the next kick, less the same over the two cycles before the kick. A kick must have settled at the end of its window: its shift may move by at most 5 % of the second largest shift of the run between the halves of the window, and the amplitude must be back within 1 % of the unkicked one. Γ = Δφ · qmax / Δq, where qmax = A / (ω0² L) is the charge swing of the tank capacitance that resonates with the 1.5 nH coil at the measured frequency and A is the differential amplitude. The samples are fitted with a Fourier series of seven harmonics.

| node | kick charge | reason |
|---|---|---|
| tp | 10 fC | about 1 % of qmax, which keeps the shift linear and well above the numerical noise |
| dn1, dp1 (drains behind the resistors) | 2 fC | these nodes are held only through the drain resistors, so the kick is kept small to stay linear |
| vddl, vssl (local supply) | 50 fC | 7.7 pF of decoupling holds these nodes |

tn is not kicked. Its ISF is that of tp delayed by half a cycle, and a source between tp and tn sees Γtp − Γtn.

### Sources

The sources are the tp-side nFET and pFET of the cross-coupled pairs, their drain resistors, the supply feed and return resistors, and the passive tank. The devices on the tn side give the same noise, uncorrelated, so each device's part is counted twice. For each FET a copy of the device, with every terminal held by an ideal source at its voltage, gives the drain current noise at 16 evenly spaced phases of the cycle (cyclostationary noise). The resistors are held at the cycle's mean voltages and carry white noise only. The tank's part is the differential noise current across tp and tn of the oscillator with the core replaced by noiseless resistors to the tank's common mode, read at f0. It holds the coil, the bank's switches, the varactors, the buffer's input and the wire loads.

Each FET density is split into a white part, read at f0, and a slow part, the excess over it at each offset. Following Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998, equations 21 and 24),

L(f) = Σ [ mean(Γ² · S_white) + mean(Γ · √S_slow(f))² ] / (2 · qmax² · (2πf)²)

where the means run over the phase of the cycle, so a device's flicker noise up-converts through the dc part of its ISF weighted by its own bias.

The cross-checks (`--gate`) act on the tp-side switch of each kind, one run of 60 cycles for each setting from the same settled state. A dc current of ±50 µA from the switch's source into its drain tests the ISF's dc term directly, since it must move the frequency by I · (Γdrain − Γsource)dc / (2π · qmax). A dc offset of ±20 mV in series with the switch's gate gives its gate sensitivity K, and with the gate-referred noise of the switch at its cycle-mean bias a second flicker estimate, 2 · K² · S_vg(f) / (2f²) for the two switches of a kind. That estimate ignores how the flicker density changes over the cycle, so it checks only the size and sign of the ISF's flicker term.

### Twin

The twin is the same core with its drain resistors removed (twelve segments on the present core) and each FET drain on its tank node. Everything else in the netlist, and the band and control voltage, stay as they are. The FET drains then load the tank directly, so the twin runs 30 to 130 MHz below the oscillator and with a larger amplitude. The rows pn_10k_vs_twin and pn_1m_vs_twin are the oscillator's L(f) less the twin's.

## Loop

benches/noise.py is the noise bench. At one corner it measures the filter, picks the band by the controller's bank search at the mid force voltage and the pump code from the count difference, as calibration does (model.calibration), and finds the lock voltage from the tuning curve around it. It then measures each source at the lock point.

| source | measurement | shaping at the outputs |
|---|---|---|
| oscillator | `oscillator_noise` and its twin at the band and lock voltage | high pass, 1/(1 + G) |
| R1 | 4kT·R1 of the fitted filter at the corner's temperature | through the filter to vctrl, Kvco/f, then 1/(1 + G) |
| pump | .noise of the output current at the lock voltage with both switches on, passed for the reset pulse plus the static offset of each period | low pass, G/(1 + G) |
| feedback divider | edge jitter of the TSPC and static dividers' output drivers | low pass |
| reference | edge jitter of the reference buffer's output driver | low pass |
| output path | oscillator buffer and quadrature divider from .noise at balance over their measured slew, level converter and corrector drivers from their edge jitter | none |

The edge jitter of a CMOS driver is the noise charge of its conducting device over the first half of the edge, divided by its current. The densities come from .noise of a 1 µm device with its gate fully on and its drain at mid-supply, scaled by the driver's width, and the slews from a transient of the divider chain, the output path and the reference buffer at 200 steps a cycle. G is the sampled loop gain of model/loop.py on the unit circle at the chosen band and code, with the detector's delay and the chain's delay. The jitter row is the rms jitter at 2 GHz, integrated from 10 kHz to 100 MHz. Above half the reference frequency G is taken as zero (model/noise.py gives the equations).

## Running

Under signoff the noise bench reads the corner and the leaf netlist from the SIGNOFF variables. Outside signoff both benches take a corner of the locked limits and write to build/run/.

| command | option | effect |
|---|---|---|
| `python3 benches/noise.py` | `--corner C` | run at corner C outside signoff |
| | `--tag T` | suffix of the run folder |
| `python3 benches/vco_noise.py` | `--corner C` | the oscillator and its twin at the oscillator bench's lock point of C |
| | `--band B --vctrl V` | another band and control voltage |
| | `--no-twin` | the oscillator alone |
| | `--segments N --length L` | nFET drain resistor of N res_high_po_5p73 segments of L µm in parallel, 2N on the pFET side |
| | `--drain-cap S` | MIM of S µm square on each nFET drain and twice the area on each pFET drain |
| | `--gate` | the cross-checks of the flicker term, on the core as drawn |
| | `--tag T` | suffix of the run folder |

The noise bench prints the rows' figures (jitter_ps, pn_1m_dbc, pn_10k_vs_twin_db, pn_1m_vs_twin_db), each source's jitter and share, the band, code, Icp, Kvco and bandwidth, and its CPU seconds. It writes noise_result.json in its run folder for the plot.

## Results

Every figure below is from `python3 benches/noise.py --corner C` on the schematic, outside signoff, with the kit's spinit and one thread. The figures are estimates from simulated sensitivities and .noise. These runs were made on the earlier core with 101 Ω and 51 Ω drain resistors (the present figures are in the README and the drain-resistor notes). The runs at ss, ss_cold and tt used the bench of commit 20fc23a, and those at ff and ff_hot the same bench with the logging of each oscillator source that commit 5b5d435 added. A rerun at ss with commit 6f755e0 gave the same figures, and so did runs at ss and ff with commit a3f9163, after the change of the kicks' settling threshold (see Failures and fixes). Their CPU times (297 and 315 s at ss, 321 s at ff) show how much the CPU time varies with the load of the machine.

| corner | band | code | Icp (µA) | Kvco (MHz/V) | bandwidth (MHz) | L(1 MHz) (dBc/Hz) | L(10 kHz), oscillator and twin (dBc/Hz) | 10 kHz vs twin (dB) | 1 MHz vs twin (dB) | jitter (ps rms) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 9 | 11 | 137.9 | 227.7 | 3.98 | −118.2 | −75.8, −70.3 | −5.48 | +0.84 | 0.355 | 316 |
| ss_cold | 9 | 4 | 88.8 | 329.3 | 3.40 | −121.3 | −78.2, −71.7 | −6.43 | +0.51 | 0.426 | 295 |
| tt | 15 | 6 | 120.5 | 268.5 | 3.49 | −120.7 | −77.2, −67.0 | −10.16 | −0.66 | 0.319 | 280 |
| ff | 22 | 5 | 136.3 | 270.1 | 3.35 | −122.5 | −77.8, −65.2 | −12.58 | −2.18 | 0.266 | 280 |
| ff_hot | 23 | 6 | 122.8 | 229.6 | 2.76 | −118.4 | −75.3, −66.5 | −8.78 | −0.46 | 0.321 | 263 |

The limits are the specification's: L(1 MHz) of −108 dBc/Hz or less at every corner, 1.5 ps rms or less at ss and ss_cold, and the two stretch rows, at least 6 dB below the twin at 10 kHz and within 1 dB of it at 1 MHz. L(1 MHz) and jitter are met at every corner with at least 10 dB and a factor of 3.5 to spare. The 10 kHz stretch row misses at ss and the 1 MHz stretch row at ff (see Unmet rows).

The CPU time of a corner is 263 to 321 s on one thread, of which the oscillator and its twin take 190 to 230 s (about 20 s for each kicked run).

### Budget at ss

The loop's jitter at ss, 0.355 ps rms, is mostly pump noise.

| source | jitter (ps rms) | share of the variance |
|---|---|---|
| pump | 0.314 | 78.1 % |
| R1 | 0.137 | 14.9 % |
| oscillator | 0.066 | 3.5 % |
| output path | 0.056 | 2.5 % |
| feedback divider | 0.032 | 0.8 % |
| reference buffer | 0.019 | 0.3 % |

The free-running oscillator at ss, by source (dBc/Hz at 4 GHz):

| source | oscillator, 10 kHz | oscillator, 1 MHz | twin, 10 kHz | twin, 1 MHz |
|---|---|---|---|---|
| nFETs | −77.9 | −122.5 | −70.8 | −122.4 |
| pFETs | −83.6 | −124.1 | −80.8 | −123.6 |
| nFET drain resistors | −88.8 | −128.8 | | |
| pFET drain resistors | −94.3 | −134.3 | | |
| supply feed | −100.3 | −140.3 | −95.1 | −135.1 |
| supply return | −110.1 | −150.1 | −100.7 | −140.7 |
| tank | −84.2 | −124.2 | −87.2 | −127.2 |
| total | −75.8 | −118.2 | −70.3 | −119.0 |

doc/plots/phase_noise_ss.png shows the closed-loop spectrum at the outputs by source with the free-running oscillator and the twin, from the run at ss on the chosen 51 Ω drain resistors (`python3 benches/noise.py --corner ss` at commit e7d6b60, then `python3 doc/plots/phase_noise.py build/run/noise-ss doc/plots/phase_noise_ss.png`; `make noise-plot CORNER=ss` does both). The oscillator curves are moved to the 2 GHz outputs (6 dB down).

### Cross-checks of the flicker term

`python3 benches/vco_noise.py --corner C --gate --tag gate` ran the oscillator and its twin at the oscillator bench's lock point of the corner with the cross-checks described under Sources (commit fb7eb16 at ss, 422 CPU s, and 6f755e0 at tt and ff, 406 and 381 CPU s).

| corner | switch | df/dI, run (kHz/µA) | df/dI from the ISF (kHz/µA) | K (MHz/V) | L(10 kHz) from K and the gate noise (dBc/Hz) | L(10 kHz) from the ISF (dBc/Hz) |
|---|---|---|---|---|---|---|
| ss | oscillator, pFETs | −4.53 | −4.88 | +98.0 | −76.8 | −83.6 |
| ss | oscillator, nFETs | −7.44 | −7.64 | +26.8 | −87.7 | −78.2 |
| ss | twin, pFETs | +1.98 | +1.61 | +116.1 | −75.2 | −80.9 |
| ss | twin, nFETs | −9.91 | −10.31 | −75.4 | −81.3 | −70.8 |
| tt | oscillator, pFETs | −3.87 | −4.10 | +104.3 | −76.7 | −84.8 |
| tt | oscillator, nFETs | −6.97 | −7.06 | +37.1 | −85.3 | −79.2 |
| tt | twin, pFETs | +3.09 | +2.71 | +134.5 | −74.3 | −79.6 |
| tt | twin, nFETs | −9.99 | −10.33 | −102.7 | −79.6 | −67.4 |
| ff | oscillator, pFETs | −3.04 | −2.93 | +99.6 | −77.3 | −85.6 |
| ff | oscillator, nFETs | −4.64 | −4.60 | +49.6 | −81.6 | −79.5 |
| ff | twin, pFETs | +3.74 | +3.49 | +155.8 | −73.3 | −77.6 |
| ff | twin, nFETs | −9.60 | −9.87 | −127.8 | −76.8 | −65.3 |

The dc current confirms the ISF's dc term, which carries the flicker, within 1 to 8 % for the nFETs and the oscillator's pFETs and within 7 to 19 % for the twin's pFETs. The frequency rises with a positive gate offset on either switch of the oscillator, and the drain resistors lower the nFET's K by a factor of 2.6 to 2.8. The gate estimate of the flicker differs from the ISF estimate by up to 12 dB for each kind, higher for the pFETs and lower for the nFETs, because it takes the gate-referred flicker of a switch at its cycle-mean bias. The kit's flicker model depends strongly on bias, and the switches spend part of each cycle in triode or nearly off, so the ISF estimate, which weights the drain-current density of each phase by the ISF at that phase, stays the bench's figure. By the gate estimate the oscillator would be only about 1 dB below its twin at 10 kHz at ss, against 5.5 dB by the ISF, so the 10 kHz stretch row carries this model uncertainty.

## CPU

The noise bench runs about 34 ngspice sessions a corner. Runs of `python3 benches/noise.py --corner C` on the schematic, outside signoff with the kit's spinit, gave the CPU seconds below (ngspice's CPU of each run, as the bench logs it). Before is commit 79365a8 in its own worktree, after is the working tree of /work/main while it went from commit 16f839d to 56736a8, in which noise.py and vco_noise.py are the same as at 79365a8 and the oscillator bench's tuning runs are written differently. Every printed figure other than the two CPU figures was the same to the last digit (at tt jitter_ps 0.30294, pn_1m_dbc −121.017, pn_10k_vs_twin_db −11.8794, pn_1m_vs_twin_db −0.982709; at ss_cold 0.384777, −122.423, −8.33347 and −0.587057).

| runs | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| filter, 7 tuning runs, detector, pump | 57 | 53 | 64 | 52 |
| divider chain | 47 | 40 | 51 | 39 |
| unit devices, CML stages | 1 | 1 | 1 | 1 |
| oscillator: start-up, unkicked run, 5 kicked runs, .noise, tank | 7 + 26 + 129 + 2 | 7 + 28 + 149 + 2 | 8 + 32 + 139 + 2 | 7 + 26 + 129 + 2 |
| twin: start-up, unkicked run, 3 kicked runs, .noise, tank | 6 + 24 + 73 + 2 | 9 + 30 + 82 + 2 | 6 + 28 + 89 + 2 | 7 + 30 + 80 + 2 |
| cpu_s | 384.5 | 411.5 | 434.6 | 386.3 |

The same decks took from 11 % less to 7 % more CPU in the later runs, with the load of the shared machine (a load average of about 11 on 8 cores). The ten runs of the oscillator and twin on the fine grid (the unkicked run and one kicked run for each node) take two thirds of the bench, about 25 s each at tt: 154 cycles at 200 steps a cycle. Copies of the tt decks of 79365a8 that stop three steps into the transient show that the netlist and the operating point take 1.1 s of a kicked run, 0.8 s of the start-up, 1.5 s of a tuning run and 7.6 s of the divider chain, whose operating point needs gmin stepping.

The bench was left as it is, because no cheaper form of it was found that keeps every printed figure to its sixth digit. A kicked run is the unkicked run only up to its first kick, 8 of its 154 cycles, and no run of the bench repeats the start of another as a whole, so the continued runs of the spur bench do not apply. Starting the kicked runs from the unkicked run's state at the first kick would restart the integrator there and move every shift by numerical noise, against the method above (kicked and unkicked runs on one grid from one start). One session for the unkicked and kicked runs of an oscillator would save at most the netlist work of five runs, about 5 s, and only if a changed kick source after ngspice's reset gave the run that a new session gives, which was not shown. The band search's runs other than the chosen band only decide counts, but the chosen band's run and the side and probe runs give the tuning curve, and with it Kvco, the lock voltage and the jitter, so a cheaper search would have to be checked against every count it decides, for at most about 15 s.

## Unmet rows

Both misses are of stretch rows, which gate nothing. They are of the first drain resistors (101 Ω), except where a run on the chosen 51 Ω is named.

### pn_10k_vs_twin at ss

The oscillator is 5.48 dB below its twin at 10 kHz at ss, against at least 6 dB. The row is met at the other four corners. At ss the oscillator has its smallest amplitude (1.02 V), so its thermal noise alone, continued as 1/f² from 1 MHz, is −78.2 dBc/Hz at 10 kHz, while the twin at 125 °C up-converts less flicker than at tt (−70.3 against −67.0 dBc/Hz). Without any flicker at all the oscillator could be at most 7.9 dB below the twin.

The attempts below ran the oscillator alone at ss, band 9 and 0.8267 V, with `python3 benches/vco_noise.py --corner ss --band 9 --vctrl 0.8267 --no-twin` and the options shown (schematic, command line of commit fb7eb16; attempts 2 and 3 ran before that commit with the same oscillator code), against the twin's −70.3 dBc/Hz. The pFET side has half the nFET side's resistance in every case.

| attempt | drain resistors, nFET side | L(10 kHz) (dBc/Hz) | vs twin (dB) | L(1 MHz) (dBc/Hz) | result |
|---|---|---|---|---|---|
| 1 | 101 Ω as drawn (noise bench) | −75.8 | −5.5 | −118.2 | misses |
| 2 | 150 Ω (`--segments 1 --length 1.36`) | −74.6 | −4.4 | −117.1 | amplitude falls to 0.86 V, worse |
| 3 | 101 Ω with 100 fF on each nFET drain and 200 fF on each pFET drain (`--drain-cap 7.07`) | none | none | none | the oscillator runs at 3.67 GHz with 0.63 V, and a kick on vddl does not settle, so the bench gives no figure |
| 4 | 51 Ω (`--segments 2 --length 0.5`) | −78.2 | −7.9 | −119.2 | meets |

A smaller drain resistor meets the row at ss. The same 51 Ω candidate was run at the other corners at the band and lock voltage of the noise bench (`--segments 2 --length 0.5 --no-twin`, commit fb7eb16 for ss and ff, 6f755e0 for ss_cold and ff_hot) and compared with the twins of the runs in Results.

| corner | f0 (GHz) | amplitude (V) | L(10 kHz) (dBc/Hz) | 10 kHz vs twin (dB) | L(1 MHz) (dBc/Hz) | 1 MHz vs twin (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss | 3.995 | 1.22 | −78.2 | −7.9 | −119.2 | −0.2 | 157 |
| ss_cold | 4.001 | 1.22 | −80.0 | −8.3 | −122.4 | −0.6 | 128 |
| ff | 3.981 | 1.57 | −80.6 | −15.4 | −122.5 | −2.2 | 137 |
| ff_hot | 3.982 | 1.34 | −78.3 | −11.8 | −118.9 | −0.9 | 125 |

The drain-resistor sweep (drain-resistor sweep notes) chose 51 Ω after checking start-up over every band, the tuning rows and pushing at the five corners, and ip/vco_core.sp has it from commit e7d6b60. The noise bench on that core at ss (`python3 benches/noise.py --corner ss`, commit e7d6b60, schematic, 290 CPU s) chose band 8 and code 6 and gave L(1 MHz) −119.1 dBc/Hz, −6.72 dB against the twin at 10 kHz, −0.05 dB at 1 MHz and 0.403 ps rms of jitter, so the 10 kHz row is met there. The sign-off run gives the figures of every corner on this core (README, Results).

### pn_1m_vs_twin at ff

At ff the oscillator is 2.18 dB below its twin at 1 MHz, outside the window of ±1 dB. The twin's switches sit on the tank and load it in triode for part of each cycle, so the twin is the noisier one. With 51 Ω (`python3 benches/vco_noise.py --corner ff --band 22 --vctrl 0.8771 --segments 2 --length 0.5 --no-twin`, commit fb7eb16) the oscillator gives −122.5 dBc/Hz at 1 MHz, 2.2 dB below the twin again. The row could be brought inside the window only by making the oscillator noisier at 1 MHz, which is not done, so it stays open with −2.18 dB.

## Failures and fixes

| failure | cause | fix |
|---|---|---|
| The first gate-offset run stopped with "unknown subckt" for the core copy named with −20mv. | ngspice reads a sign in a subcircuit name as part of an expression. | The run names spell the sign (down20mv, up20mv). |
| A missing noise spectrum ended the bench with a Python traceback instead of a bench failure. | The reader opened the file without checking it. | The bench fails with the file's name (tests/test_noise.py). |
| The settling check of the kicks let a slow first kick (time constant of ten cycles) pass where the same kick last in the run failed (tests/test_isf.py). | The threshold was 5 % of the largest shift, and the unsettled part of a slow kick adds to the next kick's shift and so raised that largest shift. | The threshold is 5 % of the second largest shift, which one slow kick cannot raise. A threshold scaled by the median shift was not taken, because the twin's vssl kicks drift by 9 % of their median shift at ss. Read from the saved records of the runs of Results, the worst drift is 2.8 % of the second largest shift (twin, vssl, ss), and 1.4 % on the oscillator's own nodes. |
| In the clean-clone run at commit 4a207c7 (six cores), the twin's kick at tp at 8.09 ns at ss_cold still moved by 0.000215 rad against a second largest shift of 0.00389 rad (5.5 %), and the bench stopped, so phase_noise and jitter had no value there. | The oscillator and spur benches had just taken the quadrature divider as their load, which moved the noise bench's own lock point at ss_cold from 0.8456 to 0.8445 V. The twin's kicks settle slowly, and 6 cycles between kicks left this one at the edge of the settling check. | The kicks are 8 1/24 cycles apart, so each kick has two more cycles to settle before its window, and the kicks keep their phases. `python3 benches/noise.py --corner ss_cold` then passed, with phase noise, jitter and the twin rows within 0.05 dB and 0.001 ps of the run at commit 6566b45 (-122.44 dBc/Hz, 0.371 ps). |

## Not covered

The estimate leaves out the low-frequency noise on vctrl other than R1's (the pump's leakage and the varactor wells' junctions), the flicker of the bank's switches, supply noise, and the substrate. The bias generator's noise is counted where it reaches the pump's output and the CML stages, but not through the buffer's tail current into the tank. The noise bench has not been run on an extracted layout of any block, nor over the mismatch run.
