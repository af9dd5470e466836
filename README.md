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

Figures of the clean-clone run of .ci/run at commit 97f7eff pinned to two cores. Rows with mismatch give the spread of their 8 samples.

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
| bandwidth | 2 to 4 | MHz | 3.23441 | 3.23873 | 2.76513 | 3.36225 | 2.62284 | txpll: loop, schematic |
| peaking | 1.5 max | dB | 0.798129 | 0.666371 | 1.07212 | 0.68786 | 1.04361 | txpll: loop, schematic |
| coldstart | 1 min |  | 1 | 1 | 1 | 1 | 1 | txpll: loop, schematic |
| jitter | 1.5 max | ps rms |  | 0.404879 |  | 0.385135 |  | txpll: noise, schematic |
| phase_noise | -108 max | dBc/Hz | -121.017 | -119.063 | -122.396 | -122.423 | -118.794 | txpll: noise, schematic |
| pn_10k_vs_twin | -6 max, stretch | dB | -11.8786 | -6.72284 | -16.0913 | -8.33358 | -11.932 | txpll: noise, schematic |
| pn_1m_vs_twin | -1 to 1, stretch | dB | -0.982179 | -0.054504 | -2.19789 | -0.58722 | -0.890338 | txpll: noise, schematic |
| ref_spur | -45 max | dBc | -76.7657 | -77.5223 | -81.5372 | -89.0746 | -74.3636 | txpll: spur, schematic |
| duty_i | 49 to 51 | % | 50.3167 to 50.5193 | 49.9427 to 50.438 | 50.2506 to 50.4866 | 50.6158 to 50.8312 | 50.1316 to 50.214 | txpll: dcc, schematic |
| duty_q | 49 to 51 | % | 50.2925 to 50.5285 | 50.1073 to 50.4356 | 50.2483 to 50.4993 | 50.5214 to 50.817 | 49.9717 to 50.2358 | txpll: dcc, schematic |
| quad_outputs | 3 max, stretch | ps | 8.64006 to 15.0971 | 9.61445 to 17.9132 | 6.69322 to 11.8234 | 14.5974 to 36.9308 | 7.83108 to 14.3199 | txpll: dcc, schematic |
| lock_typical | 50 max | ps | 4.38894 |  |  |  |  | txpll: lock, schematic |
| lock_corners | 50 max | ps | 4.38894 | 7.20581 | 5.53541 | 3.20066 | 21.1847 | txpll: lock, schematic |
| lock_settled | 2 max | ps | 0.547091 | 1.10227 | 1.12221 | 0.929716 | 0.360211 | txpll: lock, schematic |
| lock_count | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: lock, schematic |
| lock_correction | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: lock, schematic |
| model_agreement | 20 max | % | 6.30434 | 6.37624 | 7.17205 | 7.57628 | 6.35371 | txpll: lock, schematic |
| power | 36 max | mW | 22.923 |  |  |  |  | txpll: lock, schematic |
| logic_bench | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| logic_reset | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| setup_slack_slow | 0 min | ns | 0.6722 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_slow | 0 min | ns | 0.3508 |  |  |  |  | txpll: flow, no netlist |
| setup_slack_fast | 0 min | ns | 1.9886 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_fast | 0 min | ns | 0.0965 |  |  |  |  | txpll: flow, no netlist |
| route_violations | 0 max |  | 0 |  |  |  |  | txpll: flow, no netlist |
| pump_gain | 0.85 min |  | 0.805055 | 0.840912 | 0.622136 | 0.842994 | 0.704159 | txpll: pump, schematic |
| pump_offset | 20 max | ps | 10.7583 | 15.4306 | 5.18585 | 22.0512 | 21.3418 | txpll: pump, schematic |

<!-- end summary -->

Both configurations ran in a clean clone of commit 97f7eff with an empty HOME, in .ci/run's own Python environment (`make check`: pytest, then `signoff run signoff/qdiv.toml` and `signoff run signoff/txpll.toml`), pinned to two cores (`taskset -c 0,1 bash .ci/run`) with nothing else on those cores. The clone had no ../shared beside it, so signoff's lock check printed N/A there; `signoff lock` in the working tree gave LOCK PASS on the same copies. The later commits change only notes, the review table, the pending list, the datasheet and this file. pytest gave 572 passed and 4 xfailed. signoff/qdiv.toml ended SIGNOFF PASS: zero DRC errors, an LVS match and quad_spacing met on the extracted divider at every corner over 8 samples. quad_spacing is judged only there, so the table gives it once. signoff/txpll.toml ended SIGNOFF OPEN: every row passed or failed only where signoff/pending lists it, pump_gain (0.622 to 0.843 against 0.85 min) and pump_offset (22.05 ps at ss_cold and 21.34 ps at ff_hot against 20 ps max). The closed-loop rows now come from one lock bench a corner, which calibrates once and then makes the settling run and the ten-cycle runs. It chose the bands and codes of the run at commit 8abdf53 (14, 8, 21, 9 and 22), the ten-cycle figures (lock_count, lock_correction, model_agreement and power) are the same to the printed digit, and the settling figures moved in the sixth digit at most (lock_settled at tt 0.547008 to 0.547091 ps, lock_typical 4.38893 to 4.38894 ps). At tt the settling deck differed from that of `signoff sim signoff/txpll.toml lock --corner tt` on the same commit, which gave the old figures to the digit, only in the twelfth digit of the fitted curvature osc_curve, so a difference in the fit's twelfth digit reached the settling figures' sixth (loop notes, One calibration a corner). Every other row of the table is the same to the printed digit as at commit 8abdf53.

The stretch rows quad_outputs (6.7 to 36.9 ps against 3 ps) and pn_1m_vs_twin at ff (-2.20 dB against -1 to 1 dB) were missed and gate nothing. The faults cp_up_mirror, kvco_wrong_side and bank_unit_size were caught in signoff/txpll.toml and qdiv_clock_track in signoff/qdiv.toml. Phase noise, jitter and the twin rows are estimates (noise notes). The oscillator bench now runs each odd band on from the even band below, which moves its odd-band points by up to 0.1 MHz (oscillator notes). Its clock load is still a copy of the first quadrature divider's input (signoff/pending, vco-bench-clock-load). doc/datasheet.md gives the same run as least, typical and greatest figures.

### CPU ledger

CPU seconds of each bench at each corner in the clean-clone run at commit 97f7eff pinned to two cores, as each bench prints them (ngspice single-threaded, Icarus for the logic, OpenROAD on two threads for the flow), beside the sums of the same kind of run at commits 8abdf53 and 52eaf3a and of the clean-clone run at commit 3a2895c on eight busy cores. The dcc and qdiv benches run 8 mismatch samples a corner, and the figure is their sum. The flow and logic benches have no corners. A fault reruns the bench of its row at every corner in a patched copy of the project. Before commit 6639dde the ten-cycle runs were a bench of their own, cycles, with its own calibration; the lock row's older sums add the two benches.

| bench | tt | ss | ff | ss_cold | ff_hot | sum, 2 cores, 97f7eff | sum, 2 cores, 8abdf53 | sum, 2 cores, 52eaf3a | sum, 8 busy cores, 3a2895c |
|---|---|---|---|---|---|---|---|---|---|
| qdiv (qdiv configuration) | 125 | 107 | 150 | 106 | 113 | 601 | 599 | 662 | 1466 |
| qdiv (TXPLL configuration) | | | | | | | | left the configuration | 1466 |
| vco | 174 | 166 | 179 | 169 | 174 | 862 | 900 | 789 | 1709 |
| divider | 170 | 161 | 179 | 164 | 158 | 832 | 1030 | 892 | 2870 |
| dcc | 281 | 289 | 326 | 306 | 296 | 1498 | 1829 | 1569 | 6385 |
| pump | 163 | 167 | 191 | 180 | 183 | 884 | 941 | 1046 | 1562 |
| loop | 150 | 146 | 156 | 157 | 158 | 767 | 843 | 730 | 1851 |
| lock (settling and ten-cycle runs on one calibration) | 656 | 681 | 730 | 619 | 837 (settling run carried on to 2 µs) | 3523 | 4533 (lock 1208, cycles 3325) | 4830 (lock 1200, cycles 3630) | 11843 (lock 3879, cycles 7964) |
| of which the open-loop calibration | 83 | 75 | 79 | 73 | 108 | 418 | twice | twice | twice |
| noise | 195 | 194 | 186 | 189 | 181 | 945 | 1106 | 873 | 1730 |
| spur | 59 | 64 | 65 | 99 | 56 | 343 | 333 | 313 | 432 (no figure at ss_cold) |
| flow | 567 (536 s wall) | | | | | 567 | 554 | 664 | 1206 |
| logic | 166 | | | | | 166 | 128 | 143 | 215 |
| fault cp_up_mirror (loop bench) | 177 | 159 | 166 | 167 | 147 | 816 | 746 | 863 | not printed |
| fault bank_unit_size (vco bench) | 165 | 188 | 176 | 132 | 181 | 842 | 760 | 851 | not printed |
| fault kvco_wrong_side (logic bench) | 154 | | | | | 154 | 118 | 124 | not printed |

The whole of .ci/run at commit 97f7eff took 111.4 minutes of wall time (1:51:25) and 213.6 minutes of user CPU on the two cores: pip, pytest, the layout and signoff/qdiv.toml 343 s (its spec check 320 s), the benches of signoff/txpll.toml 5328 s (10387 CPU seconds) and its three faults 1014 s (1812 CPU seconds). The runs at commits 8abdf53 and 52eaf3a took 124.7 minutes (2:04:44, 240.9 minutes of user CPU) and 124.5 minutes (2:04:29, 239.5), and the run of commit 79365a8 163 minutes. A clean-clone run of 94470df pinned the same way, with the other cores nearly idle, took 105.3 minutes (txpll benches 5130 s, faults 836 s), as the kit and tool notes record (section Kit and flow). That tree differs from 8abdf53 only in the lock bench's tidying, and 97f7eff differs from it by the one lock bench and documents, so the run at 97f7eff, with one calibration a corner fewer, was slower than it by the machine's speed. The target of 100 minutes is missed, and the item stands in signoff/pending under ci-cpu-budget.

The lock bench's parts in the run at 97f7eff, in CPU seconds at tt, ss, ff, ss_cold and ff_hot: the open-loop calibration with the reference buffer's run 83, 75, 79, 73 and 108; the settling run with the integrator's 112, 109, 109, 103 and 256 (carried on to 2 µs at ff_hot); the ten-cycle runs with their filter, pump and start-up runs 461, 497, 542, 444 and 474. The calibration that the merge removes cost the same again, about 418 CPU s over the five corners at this run's speed.

The quadrature trim enters the ledger before it is built. The corrector bench will search the Q delay trim after the duty trims as the controller does: five trials, each a settling run of the output path at the trial code and a decision run of the sensors alone, then the final run. In the run at 97f7eff a duty trial took about 3 CPU s of settling run and 1 s of decision run at tt (35.5 s a sample in all), so the search adds about 20 CPU s a sample, about 800 CPU s over the 40 samples, or about 7 minutes of a 2-core run. A trial after the duty trims changes only the DC-coupled delay and corrector stages, so its settling run is the replay window and one output period (3.0 ns instead of 3.5 ns), which pays about 3 CPU s a sample of it. No other cut in view pays for the rest, and the 2-core run is expected to grow by about 6 minutes. The sensor and the delay stages also enter the whole transistor deck of the lock bench, and their share of its CPU is to be read from the next run.

The machine's speed moved during the run at 8abdf53, so its CPU seconds do not compare with those of the run at 52eaf3a bench by bench. The held deck of the ten-cycle bench at tt, run by hand with Sparse 1.3 on an idle core (4217 time points and 16287 iterations each time), took 34.2 s of analysis two hours before the run, 64.5 s after 58 minutes of it and 51.4 s after 76 minutes. The benches that KLU leaves alone show the same spread: the oscillator bench took 14 % more CPU than at 52eaf3a in the run's first minutes and the pump bench 10 % less near its end, and the cycles bench fell from 850 CPU s at tt to 514 at ff_hot. The cuts are therefore measured by the pairs run side by side outside signoff (Plan of the cuts, attempt 4).

The 3a2895c column was read with all eight cores busy, which inflates each figure, so it compares only roughly. Like for like, the cuts since then are measured bench by bench in the notes: the corrector bench 28 to 37 % less at equal figures (output-path notes), the closed-loop band search on a small deck (lock 681 to 566 CPU s at tt, cycles 1942 to 1709, loop notes), the spur bench's continued settled run (ss_cold 340 to 232 s), the flow's cell padding (1661 to 1117 s), qdiv out of the TXPLL configuration, KLU, the carried-on settling run and the antenna repair (loop and flow notes), and the one lock bench a corner (loop notes, One calibration a corner).

### Plan of the cuts

The target is 100 minutes on two cores, about 12000 CPU seconds in all. The run at 52eaf3a needed 14370 user CPU seconds and the run at 97f7eff 12815. No row, corner, mismatch sample, counted cycle or fault is dropped, and no time step is lengthened.

| bench | 2-core CPU s, 52eaf3a | where it goes | what was done or tried | what is left |
|---|---|---|---|---|
| cycles, now in lock | 3630 | the late and early ten-cycle runs, about 370 s a corner at the 5 ps step that the tank's frequency needs; Kvco and preset 66 s, start-up 97 s | band search on a small deck; KLU (601 to 454 s at tt, side by side); the start run's operating point as .nodeset for the late run, and ngspice's device bypass, both tried and left out (no fewer Newton iterations; vctrl moved by up to 198 mV, loop notes); one calibration a corner for the lock and ten-cycle rows, built once the locked limits named the ten-cycle figures under lock (commit 6639dde) | none: the runs themselves are fixed by the rows |
| faults | 1838 | cp_up_mirror and bank_unit_size rerun the loop and oscillator benches at all five corners | the faults were aimed at the shortest benches that carry a row they move; KLU in the loop bench | none: the fault check reruns each fault's bench at every corner, so a fault costs what its bench costs over the five corners |
| dcc | 1569 | 40 runs of about 40 s: settling runs of the whole output path and the final duty runs | decisions on the sensors alone, replayed outputs, shorter settling (28 to 37 %); KLU (35 to 30 s a sample) | little: each sample is its own mismatch draw |
| lock | 1200 | the 1 µs settling run, about 125 s a corner, and its Kvco run | band search on a small deck; KLU (200 to 180 s at ss_cold); at ff_hot the unsettled run is carried on in the same session instead of rerun for 2 µs (364 to 271 s); the ten-cycle runs on its calibration | none found that keeps the figures |
| pump, loop | 1776 | pulsed sweeps of 30 and 14 reference cycles at the 6.25 ps step | shared skew and static runs in the loop bench; KLU (loop at ff 181 to 166 s, the pump's small deck gains nothing); fewer lead steps tried and left out, since they move the pulsed current by up to 2.5 % (loop notes) | none found that keeps the figures |
| divider, vco, noise, spur | 2867 | transient steps of each ratio, band and kick run | shared sessions, odd bands run on, continued spur run; KLU (divider at ss 172 to 137 s, noise at tt 208 to 198, spur at ss_cold 119 to 108, the oscillator's small deck nothing) | none found that keeps the figures |
| qdiv, flow, logic | 1469 | eight extraction samples a corner, the router, Icarus | the flow's cell padding; KLU (qdiv at tt, seed 1, 17 to 14 s); antenna repair after global routing, which removes the post-route diode and its third pin access (547 to 469 and 479 s, flow notes) | none planned |

Attempts at the target, each measured:

1. Cuts of the corrector, spur, oscillator, loop and flow benches, and qdiv out of the TXPLL configuration (commit 69c4bed): the clean-clone run on eight cores took 97.0 minutes. No 2-core run was made of that tree.
2. The closed-loop band search on a small deck and the count windows off the tank crossings (commit 4bc5a0a): the clean-clone run of commit 52eaf3a pinned to two cores took 124.5 minutes, against 163 at commit 79365a8.
3. Three cuts of the closed-loop and pulsed runs, each tried outside signoff and left out (loop notes): the start run's operating point as .nodeset for the late run (no fewer Newton iterations at four corners), fewer lead steps in the pulsed-current runs (the pulsed current moved by up to 2.5 %), and ngspice's device bypass (vctrl moved by up to 198 mV).
4. KLU for every transient deck, the lock bench's settling run carried on at ff_hot, and the flow's antenna repair after global routing (commits 27dd2e3 and 8abdf53). Measured in pairs side by side outside signoff (loop and flow notes), they save 5 to 25 % of each bench that simulates a large deck and nothing in the oscillator and pump benches. Applied to the ledger of the 52eaf3a run bench by bench, the pairs' ratios give about 12500 CPU s, or about 108 minutes at that run's ratio of wall time to CPU. This is an estimate from the pairs, not a run. The clean-clone run of commit 8abdf53 pinned to two cores then took 124.7 minutes, on a machine whose speed moved by up to a factor of 1.9 during the run (CPU ledger), so it neither confirms nor refutes the estimate.
5. One lock bench a corner that calibrates once and makes the settling run and the ten-cycle runs (commit 6639dde), on the locked limits that name the ten-cycle figures under lock. At tt it gave every closed-loop figure of the run at commit 8abdf53 to the printed digit outside the clean-clone run, and it removes one open-loop calibration a corner, 418 CPU s over the five corners at the speed of the run at commit 97f7eff. That clean-clone run pinned to two cores took 111.4 minutes, against 124.7 at commit 8abdf53 and 105.3 at commit 94470df in the run of the kit and tool notes, so the machine's speed again moved more than the cut.

No cut that keeps every figure is left in view. What remains is in transient steps that the rows fix (each bench's notes), in faults that rerun their benches at five corners (1812 CPU s, 14 % of the run's CPU), and in the machine's speed, which made the 2-core runs of commits 8abdf53 and 94470df, whose benches differ only by a tidying of the lock bench, 124.7 and 105.3 minutes. At the speed of the run at commit 97f7eff, 100 minutes would need about 1300 CPU s less. The 2-core run stays over the target, as signoff/pending says.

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
| `make loop CORNER=tt` | the lock bench (settling run and ten-cycle runs) outside signoff |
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
| lock | one open-loop calibration, then the settling run, with a phase integrator for the oscillator and dividers and the rest on transistors, and ten reference cycles of the whole transistor deck, started 25 ps late and 25 ps early (benches/txpll_bench.py lock) | lock_typical, lock_corners, lock_settled, lock_count, lock_correction, model_agreement, power |
| qdiv | the quadrature divider at 4.0 GHz behind the oscillator buffer, with its converters and loads, 8 mismatch samples (benches/qdiv.py); in both configurations | quad_spacing |
| dcc | the output path with both correctors and sensors: the controller's trim search decided in short runs, then the duty cycles at the chosen codes, 8 mismatch samples (benches/dcc.py) | duty_i, duty_q, quad_outputs (stretch) |
| noise | the oscillator's impulse sensitivity from charge kicks and its sources from .noise, with the twin whose drain resistors are shorted, and the loop model's integration of every source at the calibrated codes (benches/noise.py); estimates | phase_noise, jitter, pn_10k_vs_twin and pn_1m_vs_twin (stretch) |
| spur | reference buffer, detector, pump, filter and varactors at the static phase offset and pump code, with the measured Kvco (benches/spur.py) | ref_spur |
| flow | pll_ctrl through the stock OpenROAD flow on sky130hd, timed at its slow and fast corners one session each (benches/flow.py), no corners | setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast, route_violations |
| logic | the control logic around the model, and its reset test (tb/run.py), no corners | logic_bench, logic_reset |

Every bench calibrates its own band and pump code from open-loop runs of its own deck, because benches share no results; the lock bench calibrates once a corner for all its runs. The loop notes (doc/notes/loop.md) give the decks, the start states and the figures of the lock bench. A simulation or a measure that fails, a missing edge or a cycle slip ends a bench with a non-zero exit and no figure.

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
