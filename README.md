# TXPLL

The TXPLL is a 4 GHz integer-N charge-pump PLL on SKY130 at 1.8 V for a SerDes transmitter. It multiplies a 125 MHz reference by 32 with a tail-less complementary LC oscillator built with the drain-resistor technique, divides the oscillator by two in a CML quadrature divider and delivers four 2 GHz CMOS phases (I, IB, Q, QB) with trimmed duty cycle to a quarter-rate serializer at 8 Gb/s. Every block is hand-written SPICE on kit devices.

```
ref_in ─► refbuf ─┬─► pfd ═► cp ─► lpf ─┬─ vctrl
125 MHz           │    ▲ clk_fb         │
                  │    │          vco_var, vco_bank, vco_core ── coil (outside the IP)
                  │ div4_static         │ 4 GHz
                  │    ▲ 500 MHz      vco_buf
                  │ div4_tspc ◄─┐       ║
                  │             └─ c2c_i ◄═╗
                  │   clk_i, clk_ib ◄─ dcc_i ◄─ c2c_i ◄══ qdiv (CML ÷2, I and Q, drawn)
                  │   clk_q, clk_qb ◄─ dcc_q ◄─ c2c_q ◄══╝
                  └─► clk_ctl (62.5 MHz) ─► dsense_i, _ib, _q, _qb ─► dc_hi_i, _ib, _q, _qb
                      bias: pump, buffer, divider and converter currents, force voltages

clk_ctl, clk_fb, dc_hi_i, _ib, _q, _qb ─► pll_ctrl ─┬─► bias_en ─► bias
                                                    ├─► band4:0 ─► vco_bank
                                                    ├─► icp4:0, cp_en, force_en, force_sel1:0 ─► cp
                                                    ├─► trim_i4:0, trim_ib4:0, trim_q4:0, trim_qb4:0 ─► dcc_i, dcc_q
                                                    └─► locked, ready, cal_fail, register port
```

The control logic pll_ctrl (rtl/, SystemVerilog, clocked by clk_ctl) drives the band, pump code, enables and duty trims. Its bench (tb/) closes its loops around the sampled loop model (model/).

## Results

<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->

Figures of the clean-clone run of .ci/run at commit 69c4bed. Rows with mismatch give the spread of their 8 samples.

| row | limit | unit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|---|
| quad_spacing | 3 max | ps | 0.154731 to 2.20179 | 0.318562 to 2.48045 | 0.177787 to 1.86358 | 0.0894038 to 2.42562 | 0.338182 to 2.31313 | qdiv: qdiv, extracted layout |
| tuning_low | 3.9 max | GHz | 3.54897 | 3.39827 | 3.7106 | 3.38969 | 3.74801 | txpll: vco, schematic |
| tuning_high | 4.1 min | GHz | 4.51152 | 4.35759 | 4.64605 | 4.40586 | 4.65441 | txpll: vco, schematic |
| band_overlap | 0.25 min | steps | 6.19065 | 4.3142 | 7.5608 | 5.8631 | 5.97155 | txpll: vco, schematic |
| band_reach | 1 min | steps | 3.14713 | 1.9417 | 3.63649 | 3.29929 | 2.81713 | txpll: vco, schematic |
| divider_3g90 | 31.99 to 32.01 |  | 31.9995 | 31.9991 | 31.9998 | 31.9995 | 31.9996 | txpll: divider, schematic |
| divider_4g10 | 31.99 to 32.01 |  | 31.9995 | 31.999 | 31.9998 | 31.9995 | 31.9996 | txpll: divider, schematic |
| divider_vco_lowest | 31.99 to 32.01 |  | 31.9994 | 31.9974 | 32.0001 | 31.9997 | 32 | txpll: divider, schematic |
| divider_vco_highest | 31.99 to 32.01 |  | 31.9996 | 31.9964 | 31.9999 | 31.9999 | 31.9992 | txpll: divider, schematic |
| bandwidth | 2 to 4 | MHz | 3.23427 | 3.23875 | 2.76513 | 3.36247 | 2.62287 | txpll: loop, schematic |
| peaking | 1.5 max | dB | 0.798152 | 0.666368 | 1.07212 | 0.687835 | 1.0436 | txpll: loop, schematic |
| coldstart | 1 min |  | 1 | 1 | 1 | 1 | 1 | txpll: loop, schematic |
| jitter | 1.5 max | ps rms |  | 0.404879 |  | 0.385135 |  | txpll: noise, schematic |
| phase_noise | -108 max | dBc/Hz | -121.017 | -119.063 | -122.396 | -122.423 | -118.794 | txpll: noise, schematic |
| pn_10k_vs_twin | -6 max, stretch | dB | -11.8786 | -6.72284 | -16.0913 | -8.33358 | -11.932 | txpll: noise, schematic |
| pn_1m_vs_twin | -1 to 1, stretch | dB | -0.982179 | -0.054504 | -2.19789 | -0.58722 | -0.890338 | txpll: noise, schematic |
| ref_spur | -45 max | dBc | -76.7657 | -77.5223 | -81.5372 | -89.0746 | -74.3636 | txpll: spur, schematic |
| duty_i | 49 to 51 | % | 50.3167 to 50.5193 | 49.9427 to 50.438 | 50.2506 to 50.4866 | 50.6158 to 50.8312 | 50.1316 to 50.214 | txpll: dcc, schematic |
| duty_q | 49 to 51 | % | 50.2925 to 50.5285 | 50.1073 to 50.4356 | 50.2483 to 50.4993 | 50.5214 to 50.817 | 49.9717 to 50.2358 | txpll: dcc, schematic |
| quad_outputs | 3 max, stretch | ps | 8.64006 to 15.0954 | 9.61445 to 17.9132 | 6.69322 to 11.8234 | 14.5974 to 36.9308 | 7.83108 to 14.3199 | txpll: dcc, schematic |
| lock_typical | 50 max | ps | 4.38486 |  |  |  |  | txpll: lock, schematic |
| lock_corners | 50 max | ps | 4.38486 | 6.73286 | 5.53761 | 3.28453 | 21.1832 | txpll: lock, schematic |
| lock_settled | 2 max | ps | 0.547705 | 1.09655 | 1.1217 | 0.959272 | 0.360334 | txpll: lock, schematic |
| lock_count | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: cycles, schematic |
| lock_correction | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: cycles, schematic |
| model_agreement | 20 max | % | 6.30454 | 6.3478 | 7.17262 | 7.56492 | 6.35385 | txpll: cycles, schematic |
| power | 36 max | mW | 22.923 |  |  |  |  | txpll: cycles, schematic |
| logic_bench | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| logic_reset | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| setup_slack_slow | 0 min | ns | 0.6947 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_slow | 0 min | ns | 0.3529 |  |  |  |  | txpll: flow, no netlist |
| setup_slack_fast | 0 min | ns | 1.9896 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_fast | 0 min | ns | 0.0974 |  |  |  |  | txpll: flow, no netlist |
| route_violations | 0 max |  | 0 |  |  |  |  | txpll: flow, no netlist |
| pump_gain | 0.85 min |  | 0.80505 | 0.840913 | 0.622208 | 0.842998 | 0.703879 | txpll: pump, schematic |
| pump_offset | 20 max | ps | 10.7575 | 15.4306 | 5.18581 | 22.0508 | 21.3456 | txpll: pump, schematic |

<!-- end summary -->

Both configurations ran in a clean clone of commit 69c4bed with an empty HOME, in .ci/run's own Python environment (`make check`: pytest, then `signoff run signoff/qdiv.toml` and `signoff run signoff/txpll.toml`), on this machine's eight cores. The later commits change only notes, the review table, the pending list and this file. pytest gave 530 passed and 4 xfailed. signoff/qdiv.toml ended SIGNOFF PASS: zero DRC errors, an LVS match and quad_spacing met on the extracted divider at every corner over 8 samples. quad_spacing is no longer judged in signoff/txpll.toml, so the table gives it once. signoff/txpll.toml ended SIGNOFF OPEN: every row passed or failed only where signoff/pending lists it, pump_gain (0.622 to 0.843 against 0.85 min) and pump_offset (22.05 ps at ss_cold and 21.35 ps at ff_hot against 20 ps max). ref_spur has a figure at every corner in this run, -89.07 dBc at ss_cold.

The stretch rows quad_outputs (6.7 to 36.9 ps against 3 ps) and pn_1m_vs_twin at ff (-2.20 dB against -1 to 1 dB) were missed and gate nothing. The faults cp_up_mirror, kvco_wrong_side and bank_unit_size were caught in signoff/txpll.toml and qdiv_clock_track in signoff/qdiv.toml. Phase noise, jitter and the twin rows are estimates (noise notes). The oscillator bench now runs each odd band on from the even band below, which moves its odd-band points by up to 0.1 MHz (oscillator notes). Its clock load is still a copy of the first quadrature divider's input (signoff/pending, vco-bench-clock-load). doc/datasheet.md gives the same run as least, typical and greatest figures.

### CPU ledger

CPU seconds of each bench at each corner in the clean-clone run at commit 69c4bed on eight cores, as each bench prints them (ngspice single-threaded, Icarus for the logic, OpenROAD on two threads for the flow). The dcc and qdiv benches run 8 mismatch samples a corner, and the figure is their sum. The flow and logic benches have no corners.

| bench | tt | ss | ff | ss_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| vco | 334 | 349 | 346 | 337 | 338 | 1704 |
| divider | 501 | 501 | 544 | 565 | 549 | 2660 |
| dcc | 1059 | 780 | 763 | 822 | 765 | 4189 |
| pump | 398 | 422 | 372 | 330 | 317 | 1838 |
| loop | 335 | 327 | 350 | 367 | 359 | 1737 |
| lock | 688 | 685 | 845 | 787 | 886 | 3891 |
| cycles | 1850 | 1833 | 2009 | 1695 | 1632 | 9020 |
| noise | 413 | 401 | 430 | 408 | 400 | 2052 |
| spur | 106 | 110 | 129 | 260 | 142 | 747 |
| qdiv (qdiv configuration) | 412 | 323 | 466 | 293 | 317 | 1812 |
| flow | 1432 (992 s wall) | | | | | 1432 |
| logic | 261 | | | | | 261 |

The benches of signoff/txpll.toml took 29531 CPU seconds (492 minutes), the qdiv configuration 1812 more, and the three fault runs 961 s of wall time beside them. The whole of .ci/run took 97.0 minutes on eight cores, with 584 minutes of user CPU. The machine was fully loaded for most of the run, so each figure overstates what an idle core needs, as in the run at 3a2895c. Against that run the corrector bench fell from 6385 to 4189 CPU seconds and the qdiv bench left the TXPLL configuration (1466 s), while the other benches stayed within the load's scatter. A run pinned to two cores (`taskset -c 0,1`), the measure of the CPU budget, has not been made on this tree. The clean-clone run of commit 79365a8 pinned that way took 163 minutes against the 100 allowed, and the item stands in signoff/pending under ci-cpu-budget.

### Plan of the cuts

A clean-clone run of commit 79365a8 pinned to two cores (`taskset -c 0,1`) took 163 minutes, 141 of them in the benches of signoff/txpll.toml and 16 in its faults. The target is 100 minutes on two cores, so about 200 CPU minutes in all. The idle column below is the busy figure scaled by the ratio of that run to the busy run (about 0.54), an estimate per bench that the 2-core run replaces with measured figures. No row, corner, mismatch sample, counted cycle or fault is dropped, and no time step is lengthened.

| bench | busy CPU s, 3a2895c | idle CPU min, estimate | planned change | planned idle CPU min |
|---|---|---|---|---|
| qdiv in txpll | 1466 | 13 | leaves signoff/txpll.toml, since quad_spacing is judged on the extraction in signoff/qdiv.toml alone | 0 |
| cycles | 7964 | 72 | band search, preset and start-up runs with fewer sessions and operating points | 60 |
| lock | 3879 | 35 | the same calibration as cycles, made cheaper the same way | 28 |
| dcc | 6385 | 57 | settling and operating points shared between the trial and decision runs | 35 |
| divider | 2870 | 26 | one chain for every ratio in place of a chain per ratio | 14 |
| loop, vco | 3560 | 32 | fewer sessions for the same bands and points, which also shortens the two faults that rerun them | 22 |
| pump, noise, spur | 3724 | 34 | repeated settling and calibration runs removed | 28 |
| flow, logic | 1421 | 13 | unchanged | 13 |
| faults | 715 s wall | 32 | shorter through their benches (loop, vco, logic) | 22 |

The lock and cycles benches calibrate the same open loop at every corner. One bench that calibrates once and runs both would save about 15 CPU minutes more, but the locked limits name their figures under two benches, so that merge waits for a change of the figure names upstream.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help` describes it). Only a run whose last line is SIGNOFF PASS is signed off. The present design is not signed off. Every row that fails stands in signoff/pending with its reason and best figure, together with every block, bench and fault of the specification that is not built yet, and CI prints that list.

Two commands do all the set-up they need:

| command | what it does |
|---|---|
| `make signoff` | the main job: `make layout`, then `signoff run` whole on signoff/qdiv.toml (the drawn divider alone) and on signoff/txpll.toml |
| `make check` | the tests: the project's own tests (pytest), then the whole sign-off run |

.ci/run installs what CI needs and calls `make check`.

While designing:

| command | what it does |
|---|---|
| `make sim BENCH=lock CORNER=tt` | one sign-off bench at one corner under `signoff sim` (CONFIG=qdiv for the drawn divider's configuration) |
| `make layout` | the drawn divider: layout/qdiv.tcl in Magic, into build/gds/qdiv.gds |
| `make layout-plot` | doc/plots/qdiv_layout.png from that GDS |
| `make dcc-search CORNER=tt SEED=1` | the duty trim search with the controller's own timing, the logic in Icarus, about 75 CPU minutes |
| `make loop CORNER=tt` | the settling run (bench lock) outside signoff |
| `make lock-full CORNER=tt` | the whole transistor loop over 1.5 µs and its error plot, about 60 CPU minutes |
| `make plots RUN=lock CORNER=tt` | the error plot of the last settling run (RUN=lock) or whole transistor loop (RUN=full) |
| `make block BLOCK=cp CORNER=tt` | one block bench of benches/blocks/ at one corner |
| `make loop-params CORNER=tt` | the loop model's parameters of a corner, into tests/cases/ |
| `make band-hold` | band and pump code kept from one temperature and supply extreme at the other |
| `make crossings` | the shortest bench of every block at the crossings of process, supply and temperature, into doc/notes/crossings.md |
| `make logic` | the control logic's bench and reset test |
| `make noise-plot CORNER=ss` | the noise bench at one corner and its phase noise plot |
| `make noise-gate CORNER=ss` | the gate-offset and dc-current cross-checks of the oscillator's flicker term |
| `make spur-plot CORNER=ff_hot` | the spur bench at one corner and its ripple plot |
| `make drain-sweep CORNER=tt` | close-in and 1 MHz phase noise against the drain resistor, with and without added drain capacitance, about 30 CPU minutes |
| `make tuning-curves` | doc/plots/tuning_curves.png, every band at tt, ss and ff |
| `make flow` | the control logic's OpenROAD flow and its timing, outside signoff |

Outside signoff a bench writes the corner's header and the kit's spinit with `set num_threads=1` into its run folder under build/run/. The corners are those of the locked limits: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, -40 °C, low R and C), ss_cold (ss, 1.71 V, -40 °C, high R and C) and ff_hot (ff, 1.71 V, 125 °C, low R and C).

## Benches

| bench | what runs | rows |
|---|---|---|
| vco | tuning curves of every band (benches/vco.py) | tuning_low, tuning_high, band_overlap, band_reach |
| divider | the chain from the oscillator buffer at 3.90 and 4.10 GHz and from the oscillator at its extremes (benches/divider.py) | divider_* |
| pump | detector and pump swept over ±100 ps at codes 0, 16 and 31 (benches/pump.py) | pump_gain, pump_offset (own rows) |
| loop | block figures into the loop model, and a cold start of the control logic against it (benches/loop.py) | bandwidth, peaking, coldstart |
| lock | the settling run, with a phase integrator for the oscillator and dividers and the rest on transistors (benches/txpll_bench.py lock) | lock_typical, lock_corners, lock_settled |
| cycles | ten reference cycles of the whole transistor deck, started 25 ps late and 25 ps early (benches/txpll_bench.py cycles) | lock_count, lock_correction, model_agreement, power |
| qdiv | the quadrature divider at 4.0 GHz behind the oscillator buffer, with its converters and loads, 8 mismatch samples (benches/qdiv.py); in both configurations | quad_spacing |
| dcc | the output path with both correctors and sensors: the controller's trim search decided in short runs, then the duty cycles at the chosen codes, 8 mismatch samples (benches/dcc.py) | duty_i, duty_q, quad_outputs (stretch) |
| noise | the oscillator's impulse sensitivity from charge kicks and its sources from .noise, with the twin whose drain resistors are shorted, and the loop model's integration of every source at the calibrated codes (benches/noise.py); estimates | phase_noise, jitter, pn_10k_vs_twin and pn_1m_vs_twin (stretch) |
| spur | reference buffer, detector, pump, filter and varactors at the static phase offset and pump code, with the measured Kvco (benches/spur.py) | ref_spur |
| flow | pll_ctrl through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners one session each (benches/flow.py), no corners | setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast, route_violations |
| logic | the control logic around the model, and its reset test (tb/run.py), no corners | logic_bench, logic_reset |

Every bench calibrates its own band and pump code from open-loop runs of its own deck, because benches share no results. The loop notes (doc/notes/loop.md) give the decks, the start states and the figures of the lock and cycles benches. A simulation or a measure that fails, a missing edge or a cycle slip ends a bench with a non-zero exit and no figure.

## Tree

| folder | contents |
|---|---|
| ip/ | one leaf block a file, and the levels above (vco, txpll_analog, txpll) |
| coil/ | the coil's pi model, outside the IP |
| benches/ | the loop bench script, block benches (blocks/) and the behavioural stand-ins used while closing the loop (behavioural/) |
| model/ | the loop model, calibration and the measurement code, as a Python package |
| rtl/ | the control logic pll_ctrl, SystemVerilog |
| tb/ | the control logic's bench (cocotb on Icarus) and reset test |
| layout/ | the Magic script that draws the quadrature divider |
| flow/ | the control logic's OpenROAD flow: configuration, constraints and scripts |
| signoff/ | the two sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | tests of the measurement code, the model and calibration, with their cases (cases/) and the circuit, logic and layout faults (faults/) |
| doc/ | design review table, design notes and plots |

Python packages come from PyPI: numpy, pytest, cocotb and matplotlib (requirements.txt), which a test imports through the drain-sweep plot module.

The machine needs only the tools of the kit's image: ngspice, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Icarus Verilog, the SKY130 kit in $PDK_ROOT, `signoff`, python3 with its venv module, and make and patch. `make check` and `make signoff` install requirements.txt into the python3 on PATH. .ci/run first builds its own environment in build/venv without the system's site-packages, installs iverilog, make, patch and python3-venv from Debian where they are missing, and puts that environment first on PATH, so the benches that signoff starts use it too.
