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
<!-- end summary -->

Every figure below comes from one clean-clone run of .ci/run at commit 32afd5e (`make check`: `signoff run signoff/qdiv.toml`, then `signoff run signoff/txpll.toml`). The quadrature divider is simulated from its extracted layout (capacitance only) in every bench, and every other block from its schematic with estimated wire loads. signoff/qdiv.toml ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, 1888.5 µm², and quad_spacing met on the extraction. signoff/txpll.toml ended SIGNOFF OPEN, because the rows and blocks in signoff/pending are not built or not met.

| row | limit | tt | ss | ff | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | 3.90 max | 3.547 | 3.392 | 3.720 | 3.372 | 3.759 | vco |
| tuning_high (GHz) | 4.10 min | 4.542 | 4.372 | 4.698 | 4.420 | 4.695 | vco |
| band_overlap (steps) | 0.25 min | 6.69 | 4.56 | 8.20 | 6.43 | 6.27 | vco |
| band_reach (steps) | 1.0 min | 3.19 | 1.84 | 3.88 | 3.13 | 2.76 | vco |
| divider rows, ratio furthest from 32 | 31.99 to 32.01 | 31.9992 | 31.9974 | 31.9998 | 32.0006 | 31.9994 | divider |
| quad_spacing, worst of 8 samples (ps) | 3 max | 2.24 | 2.50 | 1.91 | 2.47 | 2.42 | qdiv (extracted divider) |
| duty_i and duty_q, range over 8 samples (%) | 49 to 51 | 50.38 to 50.61 | 50.17 to 50.49 | 50.19 to 50.54 | 47.76 to 50.84, unmet (sample 7), no figure (sample 2) | 49.91 to 50.26 | dcc |
| quad_outputs, stretch (ps) | 3 max | 10.9 to 20.3 | 12.3 to 22.9 | 8.5 to 14.3 | 21.2 to 55.4 | 7.0 to 18.2 | dcc |
| bandwidth (MHz) | 2.0 to 4.0 | 3.23 | 3.69 | 2.84 | 3.24 | 2.41 | loop (model) |
| peaking (dB) | 1.5 max | 0.80 | 0.62 | 1.06 | 0.70 | 1.10 | loop (model) |
| coldstart | 1 | 1 | 1 | 1 | 1 | 1 | loop (model and logic) |
| lock_typical, lock_corners (ps) | 50 max | 6.06 | 11.59 | 3.22 | 2.95 | 23.39 | lock |
| lock_settled (ps) | 2 max | 0.28 | 0.98 | 0.70 | 1.08 | 0.46 | lock |
| lock_count | 0 | 0 | 0 | 0 | 0 | 0 | cycles |
| lock_correction | 0 | 0 | 0 | 0 | 0 | 0 | cycles |
| model_agreement (%) | 20 max | 6.32 | 7.70 | 7.14 | 7.07 | 6.52 | cycles |
| power (mW) | 36 max at tt | 21.89 | | | | | cycles |
| pump_gain (own row) | 0.85 min | 0.805, unmet | 0.841, unmet | 0.622, unmet | 0.843, unmet | 0.704, unmet | pump |
| pump_offset (own row, ps) | 20 max | 10.76 | 15.43 | 5.19 | 22.05, unmet | 21.35, unmet | pump |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | logic (no corners) |

The faults were caught in the same run: qdiv_clock_track by LVS in signoff/qdiv.toml, cp_up_mirror by bandwidth and kvco_wrong_side by logic_bench in signoff/txpll.toml. Every row that is unmet stands in signoff/pending with its reason and best figure. The block notes in doc/notes/ give the figures behind each row, and doc/datasheet.md the characteristics.

### CPU ledger

CPU seconds of each bench at each corner in the same run, as each bench prints them (ngspice runs single-threaded, and Icarus for the logic). The qdiv and dcc benches run 8 mismatch samples a corner, and the figure is their sum.

| bench | tt | ss | ff | ss_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| qdiv (signoff/qdiv.toml) | 265 | 281 | 261 | 249 | 255 | 1312 |
| vco | 185 | 184 | 187 | 175 | 182 | 912 |
| divider | 198 | 193 | 211 | 217 | 215 | 1035 |
| qdiv (signoff/txpll.toml) | 275 | 262 | 267 | 262 | 253 | 1319 |
| dcc | 642 | 645 | 660 | 545 (7 samples) | 624 | 3116 |
| pump | 186 | 176 | 184 | 181 | 175 | 901 |
| loop | 189 | 179 | 187 | 187 | 181 | 923 |
| lock | 263 | 270 | 290 | 281 | 368 | 1471 |
| cycles | 747 | 683 | 817 | 699 | 615 | 3562 |

The logic bench and the two fault runs of signoff/txpll.toml print no CPU figure of their own. The whole of .ci/run took 39 minutes on this machine's eight cores, with 262 minutes of user CPU. That is more than the 240 CPU minutes that two cores give in CI's 120 minutes, so a 2-core machine would not finish in time. The same benches took 25 to 40 % less CPU at each corner in the previous clean-clone run, when fewer ran at once, but the added qdiv and dcc runs (95 CPU minutes) alone take the sum past the budget. This stands in signoff/pending under ci-cpu-budget.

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

Python packages come from PyPI: numpy, pytest and cocotb (requirements.txt), and matplotlib for `make plots` only.
