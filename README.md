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

The band, pump code, enables and duty trims are pins of the analog top level (ip/txpll.sp). The control logic that will drive them is not built yet.

## Results

All figures come from the schematic with estimated wire loads; nothing is drawn or extracted yet. The lock figures name the run that made them. The model, the control logic and most benches of the specification are not built yet, and their rows stand in signoff/pending.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_typical, lock_corners: phase error over the last 20 reference cycles | 50 ps | 46.1 ps | 14.9 ps | 89.6 ps, unmet | sign-off run of .ci/run on a clean clone (lock bench, schematic) |
| power, locked loop with loaded outputs | 36 mW | 21.8 mW | 17.8 mW | 28.5 mW | same run |
| frequency error, last 20 cycles | | 4.2 ppm | 11.8 ppm | 199 ppm | same run |
| settling to within 50 ps after pump enable | | 107 ns | 107 ns | not settled | same run |
| band, preset vctrl, pump code | | 16, 0.827 V, 0 | 12, 0.895 V, 1 | 22, 0.817 V, 0 | same run |
| Kvco at the preset (local slope) | | 318 MHz/V | 233 MHz/V | 443 MHz/V | same run |
| CPU time of the closed-loop run (one thread) | | 2616 s | 2556 s | 2678 s | same run |

At ff the held run's operating point needed ngspice's bounded transient fallback, and the oscillator stood 77 MHz below the preset when the pump was enabled, so the loop was still pulling in at the end of the run; lock_corners stands in signoff/pending with that reason. The closed-loop run takes more than 30 CPU minutes a corner, so by the specification it should give way to the two-run form (a settling run with behavioural oscillator and dividers, and ten reference cycles on transistors); that form is not built yet and stands in signoff/pending. The loop at tt holds the reference about 45 ps late at the end of the run, which leaves less than 10 % of margin to the 50 ps limit; the cause is open (doc/notes/loop.md). Block figures at each corner are in doc/datasheet.md.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help` describes it). Only a run whose last line is SIGNOFF PASS is signed off. At present `signoff run signoff/txpll.toml` ends in SIGNOFF OPEN: every row that fails stands in signoff/pending with its reason, together with every block, bench and fault of the specification that is not built yet.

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
