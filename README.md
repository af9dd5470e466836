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
                  │   clk_i, clk_ib ◄─ dcc_i ◄─ qdelay_i (code 16) ◄─ c2c_i ◄══ qdiv (CML ÷2, I and Q, drawn)
                  │   clk_q, clk_qb ◄─ dcc_q ◄─ qdelay_q ◄─────────── c2c_q ◄══╝
                  └─► clk_ctl (62.5 MHz) ─► dsense_i, _ib, _q, _qb ─► dc_hi_i, _ib, _q, _qb
                                         ─► qsense (clk_i, clk_q, clk_ib, clk_qb) ─► quad_hi
                      bias: pump (V/R and PTAT blend), buffer, divider and converter currents, force voltages

clk_ctl, clk_fb, dc_hi_i, _ib, _q, _qb, quad_hi ─► pll_ctrl ─┬─► bias_en ─► bias
                                                             ├─► band4:0 ─► vco_bank
                                                             ├─► icp4:0, cp_en, force_en, force_sel1:0 ─► cp
                                                             ├─► trim_i4:0, trim_ib4:0, trim_q4:0, trim_qb4:0 ─► dcc_i, dcc_q
                                                             ├─► qtrim4:0 ─► qdelay_q
                                                             └─► locked, ready, cal_fail, register port
```

The control logic pll_ctrl (rtl/, SystemVerilog, clocked by clk_ctl) drives the band, pump code, enables, duty trims and the Q delay trim. Its bench (tb/) closes its loops around the sampled loop model (model/).

## Results

<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->

Figures of the clean-clone run of .ci/run at commit 3bb77af pinned to two cores. Rows with mismatch give the spread of their 8 samples.

| row | limit | unit | tt | ss | ff | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|---|
| quad_spacing | 3 max | ps | 0.168101 to 2.19569 | 0.319868 to 2.47437 | 0.169884 to 1.85858 | 0.104445 to 2.4189 | 0.329825 to 2.30869 | qdiv: qdiv, extracted layout |
| tuning_low | 3.9 max | GHz | 3.54913 | 3.39846 | 3.7107 | 3.38985 | 3.74816 | txpll: vco, schematic |
| tuning_high | 4.1 min | GHz | 4.51187 | 4.35802 | 4.64619 | 4.40627 | 4.65483 | txpll: vco, schematic |
| band_overlap | 0.25 min | steps | 6.19394 | 4.3125 | 7.55063 | 5.86424 | 5.97379 | txpll: vco, schematic |
| band_reach | 1 min | steps | 3.14476 | 1.94165 | 3.63129 | 3.29902 | 2.81356 | txpll: vco, schematic |
| divider_3g90 | 31.99 to 32.01 |  | 31.9995 | 31.9991 | 31.9998 | 31.9995 | 31.9996 | txpll: divider, schematic |
| divider_4g10 | 31.99 to 32.01 |  | 31.9995 | 31.999 | 31.9998 | 31.9995 | 31.9996 | txpll: divider, schematic |
| divider_vco_lowest | 31.99 to 32.01 |  | 31.9994 | 31.9974 | 32.0001 | 31.9997 | 32 | txpll: divider, schematic |
| divider_vco_highest | 31.99 to 32.01 |  | 31.9996 | 31.9964 | 31.9999 | 31.9999 | 31.9992 | txpll: divider, schematic |
| bandwidth | 2 to 4 | MHz | 3.49059 | 3.64531 | 2.84289 | 3.59269 | 2.89976 | txpll: loop, schematic |
| peaking | 1.5 max | dB | 0.761779 | 0.625916 | 1.05276 | 0.662363 | 0.977638 | txpll: loop, schematic |
| coldstart | 1 min |  | 1 | 1 | 1 | 1 | 1 | txpll: loop, schematic |
| jitter | 1.5 max | ps rms |  | 0.338952 |  | 0.371649 |  | txpll: noise, schematic |
| phase_noise | -108 max | dBc/Hz | -120.984 | -119.127 | -122.394 | -122.458 | -118.787 | txpll: noise, schematic |
| pn_10k_vs_twin | -6 max, stretch | dB | -11.8337 | -7.65453 | -16.0805 | -8.07547 | -11.8806 | txpll: noise, schematic |
| pn_1m_vs_twin | -1 to 1, stretch | dB | -0.930769 | -0.076033 | -2.18488 | -0.593162 | -0.857829 | txpll: noise, schematic |
| ref_spur | -45 max | dBc | -76.8963 | -77.7109 | -81.5088 | -89.1935 | -74.4422 | txpll: spur, schematic |
| duty_i | 49 to 51 | % | 49.8828 to 50.1053 | 49.5955 to 49.8945 | 49.8433 to 50.1986 | 49.8143 to 50.3118 | 49.7308 to 49.9272 | txpll: dcc, schematic |
| duty_q | 49 to 51 | % | 49.9416 to 50.1876 | 49.8618 to 50.1384 | 49.9654 to 50.145 | 49.9187 to 50.5853 | 49.6612 to 49.9638 | txpll: dcc, schematic |
| quad_outputs | 3 max, stretch | ps | 12.7897 to 15.7518 | 15.1947 to 18.5415 | 10.6143 to 12.8932 | 11.2503 to 26.6946 | 11.5989 to 14.6105 | txpll: dcc, schematic |
| lock_typical | 50 max | ps | 5.71816 |  |  |  |  | txpll: lock, schematic |
| lock_corners | 50 max | ps | 5.71816 | 9.86249 | 5.28614 | 5.93869 | 21.4111 | txpll: lock, schematic |
| lock_settled | 2 max | ps | 0.91151 | 1.07078 | 1.13002 | 1.64515 | 0.334199 | txpll: lock, schematic |
| lock_count | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: lock, schematic |
| lock_correction | 0 max |  | 0 | 0 | 0 | 0 | 0 | txpll: lock, schematic |
| model_agreement | 20 max | % | 6.25991 | 6.24393 | 7.18147 | 6.94213 | 6.36985 | txpll: lock, schematic |
| power | 36 max | mW | 28.3413 |  |  |  |  | txpll: lock, schematic |
| logic_bench | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| logic_reset | 0 max |  | 0 |  |  |  |  | txpll: logic, no netlist |
| setup_slack_slow | 0 min | ns | 0.674 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_slow | 0 min | ns | 0.3486 |  |  |  |  | txpll: flow, no netlist |
| setup_slack_fast | 0 min | ns | 1.9832 |  |  |  |  | txpll: flow, no netlist |
| hold_slack_fast | 0 min | ns | 0.0958 |  |  |  |  | txpll: flow, no netlist |
| route_violations | 0 max |  | 0 |  |  |  |  | txpll: flow, no netlist |
| pump_gain | 0.85 min |  | 0.805031 | 0.798214 | 0.520353 | 0.856859 | 0.714581 | txpll: pump, schematic |
| pump_offset | 20 max | ps | 10.7529 | 16.6983 | 4.76965 | 25.3999 | 21.1074 | txpll: pump, schematic |
| code_step_pulse | 45 min | % | 39.8545 | 35.7521 | 42.0825 | 32.7631 | 41.7178 | txpll: code_step, schematic |
| code_step_edge | 1 max | steps | 93.5805 | 67.2025 | 132.583 | 83.9064 | 88.7605 | txpll: code_step, schematic |
| code_step_q_edge | 1 max | steps | 37.3932 | 43.3458 | 39.1332 | 27.8085 | 35.879 | txpll: code_step, schematic |
| duty_i_3sigma | 49 to 51 | % | 49.7608 to 50.3014 | 49.5033 to 50.01 | 49.7656 to 50.3841 | 49.551 to 50.5394 | 49.6285 to 50.0518 | txpll: dcc, schematic |
| duty_q_3sigma | 49 to 51 | % | 49.8685 to 50.3291 | 49.6838 to 50.249 | 49.9034 to 50.2637 | 49.6555 to 50.8365 | 49.4805 to 50.1792 | txpll: dcc, schematic |

<!-- end summary -->

Both configurations ran in a clean clone of commit 3bb77af with an empty HOME, in .ci/run's own Python environment (`make check`: pytest, then `signoff run signoff/qdiv.toml` and `signoff run signoff/txpll.toml`), pinned to two cores (`taskset -c 0,1 bash .ci/run`); the other six cores were idle for most of the run and ran five corrector samples by hand in its first half hour. The clone had no ../shared beside it, so signoff's lock check printed N/A there; `signoff lock` in the working tree gave LOCK PASS on the same copies. pytest gave 647 passed. signoff/qdiv.toml ended SIGNOFF PASS. signoff/txpll.toml ended SIGNOFF OPEN (not signed off), and .ci/run exited 0. Its spec check was open: every row passed or failed only where signoff/pending lists it, pump_gain (0.520 to 0.805 at four corners against 0.85 min, met at ss_cold), pump_offset (25.40 ps at ss_cold and 21.11 ps at ff_hot against 20 ps max) and the three rows of the code-step bench (narrowest pulse 32.8 to 42.1 % against 45 %, edge moves of 67 to 133 and 28 to 43 steps against 1). Under signoff every bench whose cells include qdiv simulates the divider's extraction, although the values' netlist column reads schematic.

Against the six-core run at commit 57e46fc, the corrector's output inverters are 1.5 times wider and dsense's reference sits 0.25 % of vdd below mid-supply, from 0.62 % (output-path notes, Trimmed outputs low at ff_hot). duty_i and duty_q lie within 49.60 to 50.59 % at every corner, from 49.02 to 50.66 %, and at ff_hot within 49.66 to 49.96 %, from 49.02 to 49.61 %. The own rows duty_i_3sigma and duty_q_3sigma, each corner's mean and three standard deviations of the same eight samples, lie within 49.48 to 50.84 %. The whole deck in lock draws 28.34 mW at tt (28.02 before), lock_corners rose by at most 0.43 ps (9.86 ps at ss), lock_settled by at most 0.02 ps, and model_agreement moved by at most 0.13 % (6.24 to 7.18 %). The code-step rows moved by at most 3.8 %, all still failing.

The stretch rows quad_outputs (10.6 to 26.7 ps against 3 ps, after the Q delay search; output-path notes, In the sign-off run) and pn_1m_vs_twin at ff (-2.18 dB against -1 to 1 dB) were missed and gate nothing. The three faults cp_up_mirror, bank_unit_size and kvco_wrong_side were caught (faults, 3 of 3), and qdiv_clock_track in signoff/qdiv.toml. Phase noise, jitter and the twin rows are estimates (noise notes). The phase-noise runs still load the buffer with a copy of the first divider's clock input (signoff/pending, vco-noise-clock-load). doc/datasheet.md gives the same run as least, typical and greatest figures.

### CPU ledger

CPU seconds of each bench at each corner in the clean-clone run at commit 3bb77af pinned to two cores, as each bench prints them (ngspice single-threaded, Icarus for the logic, OpenROAD on two threads for the flow), beside the sums of the same kind of run at commits 6566b45 and 97f7eff. The dcc and qdiv benches run 8 mismatch samples a corner, and the figure is their sum. The flow and logic benches have no corners. A fault reruns the bench of its row at every corner in a patched copy of the project.

| bench | tt | ss | ff | ss_cold | ff_hot | sum, 2 cores, 3bb77af | sum, 2 cores, 6566b45 | sum, 2 cores, 97f7eff |
|---|---|---|---|---|---|---|---|---|
| qdiv (qdiv configuration) | 217 | 149 | 266 | 161 | 188 | 981 | 825 | 601 |
| vco (with qdiv as its load since 82bf40b) | 382 | 381 | 302 | 302 | 358 | 1724 | 958 | 862 |
| divider | 274 | 304 | 301 | 285 | 265 | 1429 | 1176 | 832 |
| dcc | 931 | 939 | 1605 | 962 | 960 | 5396 | 5998 | 1498 |
| code_step (since c14284a) | 42 | 39 | 41 | 37 | 40 | 197 | | |
| pump | 155 | 153 | 161 | 164 | 165 | 799 | 876 | 884 |
| loop | 241 | 277 | 232 | 205 | 194 | 1149 | 896 | 767 |
| lock (settling and ten-cycle runs on one calibration) | 855 | 850 | 895 | 878 | 943 (settling run carried on to 2 µs) | 4421 | 5062 | 3523 |
| of which the open-loop calibration | 113 | 107 | 140 | 116 | 122 | 598 | 761 | 418 |
| noise | 261 | 268 | 245 | 257 | 268 | 1298 | 1124 | 945 |
| spur | 77 | 73 | 69 | 65 | 72 | 356 | 329 | 343 |
| flow | 787 (746 s wall) | | | | | 787 | 662 | 567 |
| logic | 211 | | | | | 211 | 206 | 166 |
| fault cp_up_mirror (loop bench) | 190 | 175 | 209 | 184 | 203 | 961 | 798 | 816 |
| fault bank_unit_size (vco bench) | 289 | 308 | 296 | 257 | 274 | 1424 | 783 | 842 |
| fault kvco_wrong_side (logic bench) | 201 | | | | | 201 | 177 | 154 |

The whole of .ci/run at commit 3bb77af took 188.2 minutes of wall time (3:08:11) and 356.3 minutes of user CPU on the two cores: pip, pytest and signoff/qdiv.toml with its layout about 15 minutes (its spec check 510 s), the benches of signoff/txpll.toml 9091 s and its three faults 1648 s. The run at commit 6566b45 took 171.6 minutes and the run at commit 97f7eff 111.4. The run is over the target of 100 minutes, over the 110 minutes at which a 2-core run is reported, and over CI's 120 minutes, so on a 2-core machine CI would stop it; the item stands in signoff/pending under ci-cpu-budget. Against 6566b45 the added CPU is the oscillator bench with the quadrature divider as its load (1724 against 958 CPU s), its fault (1424 against 783), the code-step bench (197) and the loop bench (1149 against 896), while the corrector bench took 5396 CPU s against 5998 and the lock bench 4421 against 5062 with decks that grew, so part of each change is the machine's speed, as in earlier runs.

The lock bench's parts in the run at 3bb77af, in CPU seconds at tt, ss, ff, ss_cold and ff_hot: the open-loop calibration with the reference buffer's run 113, 107, 140, 116 and 122; the settling run with the integrator's 122, 129, 117, 113 and 237 (carried on to 2 µs at ff_hot); the ten-cycle runs with their filter, pump and start-up runs 620, 615, 637, 648 and 584 (152 to 160, 126 to 259 and 626 to 813 at 6566b45).

The quadrature trim was entered here before it was built, at about 20 CPU s a sample (about 800 CPU s over the 40 samples). Built, it cost far more. In the run at 6566b45 the corrector bench took 5998 CPU s over the 40 samples against 1498 at 97f7eff, 113 to 221 CPU s a sample against about 37. Three things add to every run of the output path, not only to the Q search: the two delay trims, the quadrature sensor's four edge latches, which switch at 2 GHz with set windows of 52 to 74 ps and so hold the time step down, and the bias block's bipolar transistors. The Q search then adds five trial runs and their decisions, and the final run reads the quadrature as well as the duty cycles. Decks of tt sample 1 of the 7e5da20 run, run by hand, had given the start run 43.6 and 46.4 CPU s with the quadrature sensor and 17.2 and 21.2 s with its card commented out, which made a front of the sensor (its clock-facing devices kept, the rest replaced by draw capacitors) look worth about 1000 CPU s over the 40 samples. Those short figures came from decks whose operating point failed: with the card commented out, quad_hi is left on its wire capacitor alone, and ngspice stops with no transient. Valid decks of ff_hot sample 5 of the run at 6566b45, run side by side, show that the start run without any sensor is only 2.0 and 2.7 CPU s cheaper, because every variant runs at the 5 ps step limit with nearly the same Newton iterations, and that a front of the clock-facing devices moves the output means by up to 0.43 % (about two codes at ff_hot), while a front that also keeps the stacks and pull-ups moves them by 0.02 % and saves nothing (sensor notes, In the corrector bench). The front was therefore not built. The start run's operating point takes about 2000 Newton iterations with or without the sensor, 41 to 51 % of its analysis time. The sensor and the delay stages also entered the whole transistor deck, and the lock bench's ten-cycle runs took 813, 787, 626, 654 and 626 CPU s at tt, ss, ff, ss_cold and ff_hot against 461, 497, 542, 444 and 474 at 97f7eff.

Rows duty_i_3sigma and duty_q_3sigma judge the corrector bench's 40 samples a second time, as each corner's mean and three standard deviations; they add no run. The wider output inverter of the corrector adds no device to any deck and widens four devices of each corrector, so no bench's CPU was expected to change for it.

A code-change bench (codestep) is entered here before it is built: one or a few short transients a corner of the converter, the Q delay trim and the corrector with the serializer load, the duty and Q delay codes stepping 15 to 16 and back at phases across the output period, about 60 CPU s a corner and 300 over the five corners. It was first to be paid for by a front of the quadrature sensor in the corrector bench, which turned out to save nothing (above). The corrector bench's start-run operating point was tried next: `.option noopiter` gave the same operating point but saved under 1 CPU s a sample, and a guess that converged at once resolved the sensors' undecided latches differently, so neither was kept (output-path notes, Operating point of the start run). No cut pays for the bench, and the run stays over its target.

The clean-clone run at commit 57e46fc ran on six cores, not two, with two more cores busy with block runs, so its CPU seconds are higher than an idle machine's and do not compare with the table bench by bench. Its benches took, summed over the five corners: lock 6310, dcc 5918, vco 1784, divider 1399, noise 1381, loop 1097, pump 945, flow 875, spur 352, logic 239 and code_step 236 (45 to 49 a corner, against about 60 entered above). The oscillator bench rose from 958 to 1784 with the divider as its load (240 a corner on an idle core, oscillator notes), and the noise bench from 1124 to 1381 with the kicks 8 cycles apart. The run took 79.5 minutes of wall time and 411 minutes (24682 s) of user CPU, which puts a 2-core run near three hours. No 2-core run was made of this tree.

The machine's speed moved during the run at 8abdf53, so its CPU seconds do not compare with those of the run at 52eaf3a bench by bench. The held deck of the ten-cycle bench at tt, run by hand with Sparse 1.3 on an idle core (4217 time points and 16287 iterations each time), took 34.2 s of analysis two hours before the run, 64.5 s after 58 minutes of it and 51.4 s after 76 minutes. The benches that KLU leaves alone show the same spread: the oscillator bench took 14 % more CPU than at 52eaf3a in the run's first minutes and the pump bench 10 % less near its end, and the cycles bench fell from 850 CPU s at tt to 514 at ff_hot. The cuts are therefore measured by the pairs run side by side outside signoff (Plan of the cuts, attempt 4).

The run at 3a2895c on eight busy cores, whose column this table no longer carries, is compared like for like bench by bench in the notes: the corrector bench 28 to 37 % less at equal figures (output-path notes), the closed-loop band search on a small deck (loop notes), the spur bench's continued settled run, the flow's cell padding, qdiv out of the TXPLL configuration, KLU, the carried-on settling run and the antenna repair (loop and flow notes), and the one lock bench a corner (loop notes, One calibration a corner).

### Plan of the cuts

The target is 100 minutes on two cores, about 12000 CPU seconds in all. The run at 52eaf3a needed 14370 user CPU seconds and the run at 97f7eff 12815. No row, corner, mismatch sample, counted cycle or fault is dropped, and no time step is lengthened.

| bench | 2-core CPU s, 52eaf3a | where it goes | what was done or tried | what is left |
|---|---|---|---|---|
| cycles, now in lock | 3630 | the late and early ten-cycle runs, about 370 s a corner at the 5 ps step that the tank's frequency needs; Kvco and preset 66 s, start-up 97 s | band search on a small deck; KLU (601 to 454 s at tt, side by side); the start run's operating point as .nodeset for the late run, and ngspice's device bypass, both tried and left out (no fewer Newton iterations; vctrl moved by up to 198 mV, loop notes); one calibration a corner for the lock and ten-cycle rows, built once the locked limits named the ten-cycle figures under lock (commit 6639dde) | none: the runs themselves are fixed by the rows |
| faults | 1838 | cp_up_mirror and bank_unit_size rerun the loop and oscillator benches at all five corners | the faults were aimed at the shortest benches that carry a row they move; KLU in the loop bench | none: the fault check reruns each fault's bench at every corner, so a fault costs what its bench costs over the five corners |
| dcc | 1569 (5998 at 6566b45) | 40 runs of about 40 s, now 113 to 221 s: settling runs of the whole output path with its delay trims and quadrature sensor, the duty and Q delay trials and the final runs | decisions on the sensors alone, replayed outputs, shorter settling (28 to 37 %); KLU (35 to 30 s a sample) | none found: a front of the quadrature sensor and a cheaper start-run operating point were measured and save nothing (CPU ledger) |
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

Before the quadrature trim no cut that kept every figure was left in view. The Q delay search, the delay trims and the quadrature sensor took the corrector bench from 1498 to 5998 CPU s and the lock bench from 3523 to 5062, and the 2-core run from 111.4 to 171.6 minutes, over CI's 120. The sensor front in the corrector bench's start run and duty trials and a cheaper operating point of its start run were measured and save nothing, so no cut is left in view. What remains is in transient steps that the rows fix (each bench's notes), in faults that rerun their benches at five corners (1758 CPU s in the run at 6566b45), and in the machine's speed. The 2-core run stays over the target, as signoff/pending says.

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
| dcc | the output path with its delay trims, correctors, duty sensors and quadrature sensor: the controller's four duty searches and then its Q delay search, each decided in short runs, then the duty cycles and the quadrature at the chosen codes, 8 mismatch samples (benches/dcc.py) | duty_i, duty_q, quad_outputs (stretch); duty_i_3sigma and duty_q_3sigma (own rows, the mean and three standard deviations of the same samples) |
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
