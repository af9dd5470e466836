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
                  │   clk_i, clk_ib ◄─ dcc_i ◄─ c2c_i ◄══ qdiv (CML ÷2, I and Q)
                  │   clk_q, clk_qb ◄─ dcc_q ◄─ c2c_q ◄══╝
                  └─► clk_ctl (62.5 MHz) ─► dsense_i, dsense_q ─► dc_hi_i, dc_hi_q
                      bias: pump, buffer, divider and converter currents, force voltages
```

The control logic pll_ctrl (rtl/, SystemVerilog, clocked by clk_ctl) drives the band, pump code, enables and duty trims. Its bench (tb/) closes its loops around the sampled loop model (model/).

## Results

All figures come from the schematic with estimated wire loads, outside signoff with the kit's ngspice settings, unless a run under `signoff sim` is named. Nothing is drawn or extracted yet.

| row | limit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | 3.90 max | 3.547 | 3.392 | 3.720 | 3.372 | 3.759 | vco bench |
| tuning_high (GHz) | 4.10 min | 4.542 | 4.372 | 4.698 | 4.420 | 4.695 | vco bench |
| band_overlap (steps) | 0.25 min | 6.69 | 4.56 | 8.20 | 6.43 | 6.27 | vco bench |
| band_reach (steps) | 1.0 min | 3.19 | 1.84 | 3.88 | 3.13 | 2.76 | vco bench |
| divider rows, worst ratio | 31.99 to 32.01 | 32.0023 | 32.0023 | 32.0012 | 32.0043 | 32.0021 | divider bench |
| bandwidth (MHz) | 2.0 to 4.0 | 3.23 | 3.66 | 2.82 | 3.24 | 2.47 | loop bench (model); ss_cold under signoff sim |
| peaking (dB) | 1.5 max | 0.78 | 0.60 | 1.04 | 0.70 | 1.06 | loop bench (model) |
| coldstart | 1 | 1 | 1 | 1 | 1 | 1 | loop bench (model and logic) |
| lock_typical, lock_corners (ps) | 50 max | 1.06 | 10.03 | 3.36 | 1.64 | 23.06 | lock bench (settling run) |
| lock_settled (ps) | 2 max | 0.60 | 0.92 | 0.70 | 1.29 | 0.47 | lock bench |
| lock_count, lock_correction, model_agreement | 0, 0, 20 % | 0, 0, 7.7 % | not run | not run | not run | not run | cycles bench |
| power (mW) | 36 max | 21.85 | | | | | cycles bench |
| pump_gain (own row) | 0.85 min | 0.805, unmet | 0.841, unmet | 0.622, unmet | 0.843, unmet | 0.704, unmet | pump bench under signoff sim |
| pump_offset (own row, ps) | 20 max | 10.8 | 15.4 | 5.2 | 22.1, unmet | 21.3, unmet | pump bench under signoff sim |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | | tb/run.py |

The whole transistor loop (`make lock-full`) settles without a ramp: 2.58 ps at tt and 20.2 ps at ff_hot over the last 20 cycles (doc/notes/loop.md). Every row that is unmet or has not run at a corner stands in signoff/pending with its reason. The block notes in doc/notes/ give the figures behind each row.

### CPU ledger

CPU seconds of one bench at one corner, single-threaded ngspice, from the runs above (outside signoff unless named). The whole sign-off run had not been timed when this table was written.

| bench | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco | 200 | 184 | 203 | 196 | 214 |
| divider | 162 | 185 | 216 | 205 | 198 |
| pump | 193 | 196 | 198 | 176 | 211 |
| loop | 169 | 148 | 166 | 189 | 166 |
| lock | 205 | 211 | 238 | 261 | 336 |
| cycles | 723 | not run | not run | not run | not run |
| logic (no corners) | 117 | | | | |

The sum of the measured runs is about 6,000 CPU seconds (100 minutes); with the cycles bench at every corner about 8,900 (148 minutes), within the 240-minute budget.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help` describes it). Only a run whose last line is SIGNOFF PASS is signed off. The aim of the present design is that `signoff run signoff/txpll.toml` ends in SIGNOFF OPEN: every row that fails stands in signoff/pending with its reason, together with every block, bench and fault of the specification that is not built yet.

Two commands do all the set-up they need:

| command | what it does |
|---|---|
| `make signoff` | the main job: `signoff run signoff/txpll.toml`, whole |
| `make check` | the tests: the project's own tests (pytest), then the whole sign-off run |

.ci/run installs what CI needs and calls `make check`.

While designing:

| command | what it does |
|---|---|
| `make sim BENCH=lock CORNER=tt` | one signoff bench at one corner |
| `make loop STAGE=osc CORNER=tt` | the lock bench outside signoff; STAGE is transistor, div (behavioural divider) or osc (behavioural oscillator and dividers) |
| `make block BLOCK=cp CORNER=tt` | one block bench of benches/blocks/ at one corner |
| `make plots CORNER=tt` | the lock transient plot from the last `make loop` run |

Corners are those of the locked limits: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C).

## The lock bench

benches/txpll_bench.py runs the assembled netlist of every leaf, the levels above and the coil model, with the reference through 50 Ω and 100 ps edges and each output loaded by a kit inverter (Wn 4 µm, Wp 8 µm) and 25 fF. Every run uses trap with a 5 ps maximum step. Open-loop runs with the pump off and vctrl held through 1 kΩ search the band whose frequency at 0.85 V lies nearest 4.0 GHz, then the control voltage that puts the oscillator within 2 MHz of it. The pump code is set from the local tuning slope so that Icp·Kvco lies nearest 200 µA × 150 MHz/V, as calibration would set it. A held run of the closed-loop deck, with the pump off and vctrl and the filter's zero node started at the preset, lets the filter settle from the oscillator's start-up for 120 ns. The reference edges from 60 ns on are then shifted so that the reference arrives 0.5 ns after a feedback edge of that run, and the closed loop, the same deck until 60 ns, enables the pump 2 ns before that edge and runs 1.5 µs. It prints:

| figure | meaning |
|---|---|
| phase_error_ps | largest reference-to-feedback edge error at the detector's inputs over the last 20 reference cycles |
| freq_error_ppm | feedback frequency less reference frequency over the last 20 cycles |
| settle_ns | time from pump enable to the first edge after which the error stays within 50 ps |
| power_mw | supply power over the last 20 cycles, with the loaded outputs (the load inverters have their own supply) |
| cpu_s | CPU seconds of the closed-loop run |

A simulation or a measure that fails, or a missing edge, ends the bench with a non-zero exit and no figure.

## Tree

| folder | contents |
|---|---|
| ip/ | one leaf block a file, and the levels above (vco, txpll_analog, txpll) |
| coil/ | the coil's pi model, outside the IP |
| benches/ | the loop bench script, block benches (blocks/) and the behavioural stand-ins used while closing the loop (behavioural/) |
| model/ | measurement code as a Python package; the loop model is not built yet |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review table, design notes and plots |

Python packages come from PyPI (requirements.txt: numpy and pytest; matplotlib for `make plots` only).
