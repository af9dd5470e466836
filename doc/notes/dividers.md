# Dividers, reference buffer and detector

The feedback path is div4_tspc (two TSPC toggle stages behind a two-inverter input buffer) followed by div4_static (two transmission-gate master-slave toggle flip-flops and a two-inverter output driver). div4_tspc takes cmos_i, the I channel's converter output at 2 GHz, and the Q channel drives an equal div4_tspc left open, so both converters see the same load. With the quadrature divider ahead of it the oscillator is divided by 2 × 4 × 4 = 32 to clk_fb. The reference path is two inverters sized like the last two stages of div4_static, and a third toggle flip-flop on the inverted reference gives clk_ctl. The detector is two six-NAND edge-triggered flip-flops with d tied high, cleared by a NAND of both outputs through two inverters, each output split into a true and a complementary drive with matched crossings.

All figures below are from the schematic (hand-written netlists with junction areas and estimated wire loads), at the corners named, with the kit's ngspice settings.

## Divider chain

benches/divider.py is the sign-off bench of the whole chain (`signoff sim signoff/txpll.toml divider --corner <corner>`, or `python3 benches/divider.py --corner <corner>` outside signoff). Its deck holds the chain as the analog level connects it. vco_buf drives qdiv, and c2c_i and c2c_q drive dcc_i and dcc_q at trim code 16. Every corrector output is loaded by a kit inverter (Wn 4 µm, Wp 8 µm) and 25 fF, div4_tspc runs on cmos_i with its dummy on cmos_q, and div4_static drives clk_fb into a kit inverter (Wn 2 µm, Wp 4 µm) and 40 fF. The bias block supplies every current, and its pump output sinks into a diode. The duty sensors are left out, because their 100 kΩ averager inputs are a negligible load beside the serializer inputs and would add a tenth to the run time.

| session | runs | front end | length |
|---|---|---|---|
| divider_delay | divider_delay | differential sine at 4.0 GHz, 0.45 V a side about mid-supply through 50 Ω a side into the buffer's tank-side inputs | first clk_fb edge |
| driven | driven_3g90, driven_4g10 | the same source at 3.90 and 4.10 GHz | nine clk_fb edges |
| vco_tank | vco_lowest_tank, vco_highest_tank | ip/vco.sp with coil/coil.sp and qdiv as its load, band 31 at vctrl 0.45 V and band 0 at 1.25 V | 8 ns |
| vco_chain | vco_lowest, vco_highest | the same oscillator settings ahead of the whole chain | five clk_fb edges |

Every latch starts from an .ic that agrees with its neighbours, and the tank starts 0.4 V apart. A run whose operating point needs ngspice's transient fallback fails. clk_fb starts high, so its first rising edge follows about 20 input cycles, after the chain has settled. At tt that edge's delay lies within 0.34 ps of the settled delay. That edge and the next eight are judged in the driven runs, and the next four behind the oscillator. There a single tank cycle miscounted in 128 would already move the ratio by 0.25, and the oscillator makes every step a third dearer. The delay run (divider_delay) comes first, and the other runs take their length from its delay and its count of input cycles before the first edge, with four cycles and 0.3 ns to spare. The oscillator runs alone for 8 ns at both settings before the chain runs behind it, and each chain run takes its step and length from its own setting's frequency. Every run uses trap with 50 steps a cycle of the input or tank frequency.

The runs of one session share one ngspice process and one expanded netlist. Between its transients alter moves the source to the next frequency, or the band and control sources to the next setting. Each transient still computes its own operating point from the same .ic, so it gives exactly the waveforms of a run of its own. The delay run keeps a session to itself, because the driven runs take their length from it and chain_delay(site) runs it alone for the loop bench.

| figure | meaning |
|---|---|
| ratio_3g90, ratio_4g10 | input cycles per clk_fb cycle, counted over eight clk_fb periods, with the fraction at each end interpolated between input edges |
| ratio_vco_lowest, ratio_vco_highest | tank cycles per clk_fb cycle, counted the same way over four clk_fb periods |
| tank_ghz_lowest, tank_ghz_highest, tank_amp_v_lowest, tank_amp_v_highest | frequency and differential peak amplitude of the oscillator alone over the second half of its 8 ns run |
| delay_ps | from the rising crossing of the buffer input that causes the first judged clk_fb edge to that edge, at 4.0 GHz |
| qdiv_power_mw | qdiv supply power in the delay run, over its second half |
| cpu_s | CPU seconds of every session |

The delay is walked back from the clk_fb edge through q1 of div4_static, div500, the falling q1b and the clock clk1 of div4_tspc, cmos_i, the I output, the buffer output and the buffer input, taking at each stage the last edge before the one already found. That holds because every stage is faster than its input's edge spacing. chain_delay(site) in the same file returns this delay in seconds for the loop bench.

A feedback period more than 25 % off the others, a gap in the input edges, too few feedback edges, a first edge earlier than 3 ns or an oscillator under 0.2 V differential ends the bench with a non-zero exit and no figure. tests/test_divider.py checks the ratio and delay arithmetic against known answers and against missing, extra, unsorted and garbled edges.

### Results

The columns for tt, ss, ff and ss_cold are one run each of `python3 benches/divider.py --corner <corner>` on commit 473422d, an earlier design with the first quadrature divider sizing, the converters' first 1/2.5 µm inverters and the first 101/51 Ω drain resistors, and the ff_hot column is a run on commit 15eb0e0, which only leaves more spare input cycles at the end of each run. Both ran outside signoff with the kit's ngspice settings, on the schematic. Every ratio row of the specification is met at all five corners. The oscillator ratios stay a little above 32 because the tank amplitude is still settling in the window, which moves the chain delay by a few picoseconds.

| figure | tt | ss | ff | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ratio_3g90 | 31.9998 | 31.9997 | 31.9999 | 31.9998 | 31.9998 | 31.99 to 32.01 |
| ratio_4g10 | 31.9998 | 31.9997 | 31.9999 | 31.9998 | 31.9998 | 31.99 to 32.01 |
| ratio_vco_lowest | 32.0010 | 32.0017 | 32.0005 | 32.0020 | 32.0015 | 31.99 to 32.01 |
| ratio_vco_highest | 32.0023 | 32.0023 | 32.0012 | 32.0043 | 32.0021 | 31.99 to 32.01 |
| tank frequency, lowest and highest setting (GHz) | 3.545, 4.541 | 3.391, 4.375 | 3.718, 4.691 | 3.372, 4.420 | 3.757, 4.697 | |
| tank amplitude, lowest and highest setting (V) | 1.07, 1.34 | 0.84, 1.13 | 1.31, 1.53 | 0.74, 1.14 | 1.10, 1.31 | |
| delay_ps | 1002 | 1284 | 786 | 1311 | 953 | |
| qdiv_power_mw | 4.40 | 3.26 | 5.70 | 4.15 | 3.70 | 5.4 at tt (budget) |
| cpu_s | 162 | 185 | 216 | 205 | 198 | 240 (budget) |

The CPU seconds depend on the machine's load. On the same machine the driven runs took 42 to 64 CPU seconds each, the oscillator chain runs 31 to 44, the delay run 7 to 10 and each short oscillator run 2 to 3. Under `signoff sim signoff/txpll.toml divider --corner tt` (commit 57f3a06, with the leaves of the working tree at that time) the bench met all four rows with the same ratios as in the table and took 154 CPU seconds.

### Shared sessions

Since commit 16f839d the six ratio and oscillator runs go through three ngspice sessions (first table) instead of six processes. The old and the new bench were run side by side with `python3 benches/divider.py --corner tt`, then with `--corner ss`, the old one in a worktree of commit 79365a8 and the new one in the main working tree, whose benches/divider.py is that of commit 16f839d. Both ran outside signoff with the kit's ngspice settings, on the schematic, on the eight-core machine at a load average of 12 to 13. Every printed figure is the same at both corners, and so is every data file that both benches kept, byte for byte.

| figure | tt, 79365a8 | tt, 16f839d | ss, 79365a8 | ss, 16f839d |
|---|---|---|---|---|
| ratio_3g90 | 31.9996 | 31.9996 | 31.9992 | 31.9992 |
| ratio_4g10 | 31.9995 | 31.9995 | 31.9991 | 31.9991 |
| ratio_vco_lowest | 31.9991 | 31.9991 | 31.9973 | 31.9973 |
| ratio_vco_highest | 31.9989 | 31.9989 | 31.9973 | 31.9973 |
| tank_ghz_lowest | 3.54671 | 3.54671 | 3.39702 | 3.39702 |
| tank_ghz_highest | 4.50851 | 4.50851 | 4.3599 | 4.3599 |
| tank_amp_v_lowest | 1.27688 | 1.27688 | 1.03623 | 1.03623 |
| tank_amp_v_highest | 1.51359 | 1.51359 | 1.32724 | 1.32724 |
| delay_ps | 977.292 | 977.292 | 1258.54 | 1258.54 |
| qdiv_power_mw | 4.6688 | 4.6688 | 3.37379 | 3.37379 |
| CPU of the delay run (s) | 21 | 21 | 20 | 21 |
| CPU of the driven runs (s) | 162 + 142 | 301 | 144 + 135 | 263 |
| CPU of the oscillator alone (s) | 3 + 4 | 7 | 5 + 5 | 9 |
| CPU of the chain behind the oscillator (s) | 96 + 107 | 206 | 106 + 116 | 224 |
| cpu_s | 535.5 | 534.9 | 531.7 | 516.1 |

An earlier run of the old bench at tt on the same commit, alone and at a lower load, gave the same figures in 362 CPU seconds.

Almost all of the CPU goes into the transient steps. Decks of each kind cut to one step after the operating point (commit 79365a8, tt, three runs each on the same machine) took about 1.3 s to expand the netlist of the driven chain and 1.7 s more for its operating point, 1.9 s and 2.8 s for the chain behind the oscillator, and 1.2 s and 0.2 s for the oscillator alone. Expansion and operating point are thus about 40 % of an oscillator-alone run, 14 % of the delay run and 2 to 5 % of a ratio run, about 21 s of the bench at tt. The sessions save three of the seven expansions, about 4 s a corner, which the load of the machine hides in the sums above. The operating point is still computed for every transient, because ngspice starts a transient either from its own operating point or from uic, and uic would change the waveforms. KLU in place of Sparse did not shorten the delay run, since device evaluation takes 8.0 of its 11.2 s of transient.

The settling from the .ic is kept in every run, and no state is handed from one run to the next. A handed-on state leaves clk_fb at an arbitrary phase, so the first judged edge could still come up to 32 input cycles into the run, against about 20 from the .ic. It would also change the drift of the chain delay across the window, which sets the last printed digit of every ratio (31.9996 at 3.90 GHz and tt is a drift of about 0.8 ps over eight periods). This was not tried.

## Feedback divider blocks

div4.sp drives div4_tspc through a kit inverter from a 40 ps pulse through 100 Ω, and div4_start.sp starts the same chain with every storage node at mid-supply (.ic with uic, no supply ramp). The figures are from `make block BLOCK=<bench> CORNER=<corner>` on the netlists of commit 9f848c2.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ratio at 1.7, 2.0 and 2.3 GHz | 16.000 | 16.000 | 16.000 | 16.000 | 16.000 |
| ratio from mid-supply storage nodes, 2.3 and 1.7 GHz | 16.000 | 16.000 | 16.000 | 16.000 | 16.000 |
| latency, div4_tspc in to div4_static out, 2.0 GHz (ps) | 753 | 977 | 594 | 968 | 727 |
| of which div4_tspc (ps) | 322 | 420 | 254 | 410 | 316 |
| div4_tspc power at 2.0 GHz (mW) | 0.37 | 0.34 | 0.39 | 0.32 | 0.34 |
| div4_static power at 500 MHz (mW) | 0.101 | 0.094 | 0.109 | 0.090 | 0.098 |

The latency is taken stage by stage from the last clocking edge before each output edge, so it holds where the whole path is longer than one input period. Power is the average supply current of each block times its supply. The dummy div4_tspc on the Q channel adds the div4_tspc figure again. A probe of div4.sp outside the bench (first netlist) divided correctly up to 3.2 GHz at ss and down to 0.8 GHz at ff. Both benches print a verdict line for the crossing sweep (divides and starts). div4_start and bias.sp passed at all 42 crossings of the sweep (Block benches at the crossings of the ranges, commit 4731554), and again in the sweep on the present netlists (commit ccf84a9, crossing notes).

## Bias generator

bias is a V/R reference. An amplifier forces a fifth of the supply across a res_high_po resistor, and cascoded pFET mirrors copy the current to each output, so every output current follows the supply and 1/R. A long pull-up and a sensing nFET kick the mirror on at enable and leave under 1 µA once it runs. A ladder of 36 equal 1 kΩ units gives the force voltages. bias.sp enables the block 100 ns into a run from its disabled operating point, with each output sunk into a kit diode, then forces the pump's filter from 0.45 V to the mid voltage at 4 µs, and checks the outputs' compliance at 0.5 and 0.9 V. It prints starts = 1 when ib_cp settles to 99 % within 2 µs of the enable. The figures are from one run of bias.sp at each corner on the netlists of commit 9f848c2, with the pump and filter then in the working tree.

The table below is of that V/R block. Since commit 14eb9bf ib_cp and the force voltages' span come from a blend of the V/R current with a PTAT current, and the force voltages sit one res_high_po resistor above and below the ladder's mid tap instead of on taps of the ladder. ib_buf, ib_div and ib_c2c are still V/R currents. The present block's figures at every corner and over temperature are in the band and pump code notes (section Bias) and the datasheet (Bias).

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ib_cp, ib_buf, ib_div, ib_c2c (µA) | 20.0, 50.0, 50.0, 25.0 | 16.2, 40.6, 40.6, 20.3 | 24.5, 61.2, 61.2, 30.6 | 17.8, 44.4, 44.4, 22.2 | 20.2, 50.5, 50.5, 25.3 |
| start-up after enable to 99 % of ib_cp (µs) | 0.66 | 1.09 | 0.05 | 0.98 | 0.55 |
| force voltages lo, mid, hi (V) | 0.648, 0.848, 1.048 | 0.616, 0.806, 0.995 | 0.681, 0.890, 1.100 | 0.616, 0.806, 0.995 | 0.616, 0.805, 0.995 |
| power (µW) | 477 | 369 | 613 | 400 | 462 |

## Reference buffer and detector

These rows are from the first netlists at tt, ss and ff and were not rerun with the present ones.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ref_in to ref, rise and fall (ps) | 107, 118 | 133, 141 | 87, 101 | refbuf.sp |
| clk_ctl frequency (MHz), duty | 62.5, 0.50 | 62.5, 0.50 | 62.5, 0.50 | refbuf.sp |
| refbuf power (mW) | 0.041 | 0.038 | 0.044 | refbuf.sp |
| up and dn width at zero offset (ps) | 398, 397 | 536, 534 | 317, 316 | pfd.sp |
| up less dn, offset ±100 ps (ps) | +104, -102 | +105, -101 | +104, -103 | pfd.sp |
| up less dn, offset ±1 ns (ps) | +1006, -1002 | +1007, -1002 | +1005, -1003 | pfd.sp |
| gain of up less dn over ±200 ps | 1.02 | 1.02 | 1.02 | pfd.sp |
| crossing skew of up and upb, rise and fall (ps) | -0.5, -1.8 | -3.5, -0.5 | -3.7, -1.9 | pfd.sp |
| pfd power at zero offset (µW) | 109 | 102 | 117 | pfd.sp |

At offsets of ±7 ns (a 125 MHz reference, so close to a full cycle) the detector still gives the sign of the offset, and with the feedback period 4 % long or short the output of the right sign is high for 47 % of the time against 5 % for the other at tt.

## Design failures

### First feedback edge out of the initial state

The first divider bench judged the first nine clk_fb edges with clk_fb starting low, and ratio_3g90 read 31.988 at tt. The first edge came 1.8 ns into the run, while the converters' coupling capacitors were still recharging from the operating point, and it arrived about 20 ps early. Judged from the second edge on, the same run gave 31.99997. clk_fb now starts high, so the first rising edge follows about 20 input cycles, and an edge before 3 ns fails the bench.

### Runs too short at the slow corners

With the run length set from 20 input cycles and a fixed allowance for the chain delay, driven_3g90 at ss and at ss_cold stopped after eight of the nine feedback edges. At ss the chain delay is 1.28 ns against 1.00 ns at tt, and the first edge follows 23 input cycles instead of 21 (delay run at 4.0 GHz). The delay run now comes first with a 4 ns allowance, and the other runs take their length from its delay and cycle count. With one cycle to spare, vco_highest at ff_hot still ended 70 ps after its last feedback edge and before the next tank edge, so the ratio could not be counted (the bench failed, commit 473422d). At 4.7 GHz the first edge followed 21 or 22 tank cycles against 19 input cycles in the 4.0 GHz delay run, so four cycles are now left to spare.

### Run time

The first version of the bench took 298 CPU seconds at tt, over its budget of 240. It contained the duty sensors, ran fixed lengths for the slowest case and stepped the oscillator runs for the highest frequency that either setting might reach. Leaving out the duty sensors saved about a tenth, and sizing every run from the delay run and the short oscillator run brought it to 218 to 244 CPU seconds at tt, depending on the machine's load. With eight periods judged behind the oscillator as well, the bench of commit 9f848c2 took 240, 250, 258 and 223 CPU seconds at tt, ss, ff and ss_cold (outside signoff, kit settings), while the ratios stayed within 0.0023 of 32. Judging four periods behind the oscillator halves those two runs. The corrector pair alone costs about 30 % of the chain's run time and the oscillator adds about 30 % a step.

### Reset chain too long

The first detector delayed its reset through three inverters of 0.5 µm channel length and a driver. pfd.sp at tt gave 893 ps wide pulses at zero offset, with 600 ps in the chain alone. The flip-flops' own clear path (reset to q, about 215 ps) and the reset NAND (about 75 ps) already make a pulse near 300 ps, so the long chain only added pump-on time. Two plain inverters now give 398 ps at tt and 317 ps at ff.

### Skew between up and upb

With an equal-width always-on pass gate on the complementary path, upb fell 16.6 ps after up rose and rose 8.0 ps before up fell (pfd.sp at tt, zero offset). Passing a rising edge through the pass gate relies on its pFET, so that pFET was doubled to 1.68 µm, and the last inverter of the complementary path was trimmed to 1.15/1.6 µm (it is now the 1.3/2.4 µm second inverter, after the next section's change). Both crossings are now within 2 ps at tt and 4 ps at ss and ff.

### Half of the offset sweep missing

The first pfd.sp looped over the sign around a loop over the magnitude and used continue to skip the repeated zero. The early-feedback cases never ran, and only the failed gain line showed it. The sweep is now one list of signed offsets.

### Pump switch load

The outputs are sized for about 2 µm of switch gate and 5 fF of wire each. A probe of the zero-offset case with the gates of the pump's current switches and compensation devices on each output (about 44 µm of 0.35 µm channel) gave up pulses only 63 ps wide at mid-supply that never reached 90 % of the supply, and 170 to 235 ps between the up and upb crossings. A driver with a two-inverter pre-buffer and a last stage of 10/20 µm kept 349 ps pulses with 77 ps edges into that load, but its complementary path then crossed 15 to 25 ps early and needs trimming again. The detector kept its small drivers until the pump's switch sizes were settled, and was then given the output stages of the next section.

### Complementary path behind the new output stages

The pump's switch gates are now driven through two more inverters on each side of the detector's split (3/6 µm, then 10/20 µm). The complementary path, trimmed for the old 2 µm load, then crossed 3 to 15 ps after the true path (a driver trial into the switch gates at tt), because its pass gate and 1.15/1.6 µm inverter were slower into the larger stage behind them. Its second inverter was given a 2.4 µm pFET (the rising edge was the late one) and its third stage 3.5/7 µm. The crossings are now within 5.1 ps at every corner.

## Detector driving the pump

Each output of the detector drives the pump's steering and cancellation gates directly. That is 42 µm of gate on up and dn (an lvt nFET of 6/0.15 µm, pFETs of 24 and 12 µm at 0.35 µm) and 33 µm on upb and dnb, about 13.5 and 9.8 µm² of gate area. The split into a true and a complementary drive is unchanged, and both sides are then buffered by 3/6 µm and 10/20 µm inverters. The final stage gives edges of 50 ps or less at ss, and the reset path, which does not see the drivers, still sets the pulse width.

pfdcp.sp drives ref and fb at 125 MHz through kit inverters into the detector, which drives the pump at code 8 (cp_en high, force_en low, 20 µA into ib_cp). These runs were made on the earlier 4-bit pump with its 120 µA base current, where code 8 gave about 201 µA. The present pump gives 60 µA plus 10 µA a code step. vctrl is held by a bench source at 0.65, 0.85 and 1.05 V and the current through it is averaged over five reference cycles. A positive current flows into vctrl, so a late feedback edge raises vctrl and the oscillator frequency. Pulse shapes are taken on the 0.85 V pump. Edges are 10 to 90 %, and a skew is the time from a crossing of up (or dn) at mid-supply to the matching crossing of upb (or dnb).

All figures are from the schematic, `make block BLOCK=pfdcp CORNER=<corner>`.

| figure | tt | ss | ff |
|---|---|---|---|
| up and dn width at zero offset (ps) | 396, 396 | 531, 532 | 310, 310 |
| up and dn width, feedback 100 ps late (ps) | 482, 378 | 610, 505 | 401, 297 |
| up and upb skew, rise and fall (ps) | 4.3, -1.7 | -1.7, 5.1 | 0.1, -0.6 |
| dn and dnb skew, rise and fall (ps) | 4.2, -2.9 | -0.7, 2.7 | -0.4, -1.2 |
| up edges, rise and fall (ps) | 38, 34 | 50, 48 | 30, 25 |
| upb edges, fall and rise (ps) | 29, 35 | 41, 46 | 22, 28 |
| up level at mid-pulse (V) | 1.800 | 1.710 | 1.890 |
| charge per cycle at zero offset, vctrl 0.65, 0.85, 1.05 V (fC) | 2.01, -0.52, -2.54 | 1.91, -0.67, -3.31 | 2.86, 0.69, -1.53 |
| mean current, feedback 100 ps late, 0.65, 0.85, 1.05 V (µA) | 2.37, 2.10, 1.95 | 2.31, 2.06, 1.80 | 2.50, 2.27, 2.10 |
| mean current, feedback 100 ps early (µA) | -1.86, -2.09, -2.30 | -1.78, -2.06, -2.35 | -1.81, -1.97, -2.15 |
| mean current, feedback 1 ns late (µA) | 18.3, 18.1, 17.8 | 18.1, 18.2, 18.0 | 19.0, 18.7, 18.3 |
| mean current, feedback 1 ns early (µA) | -17.3, -17.6, -18.0 | -16.7, -17.2, -16.7 | -17.4, -17.6, -18.0 |
| pump current seen through ±100 ps, at 0.85 V (µA) | 168 | 165 | 170 |
| pump current seen through ±1 ns, at 0.85 V (µA) | 143 | 142 | 145 |
| detector supply power into the pump, zero offset (µW) | 273 | 259 | 292 |

The detector's own bench (pfd.sp) now loads each output pair with the same set of switch and cancellation gates, channels held at 0.85 V, and 5 fF of wire. Its figures replace the detector rows of the first table.

| figure | tt | ss | ff |
|---|---|---|---|
| up and dn width at zero offset (ps) | 397, 396 | 532, 531 | 311, 310 |
| up less dn, offset ±100 ps (ps) | +105, -102 | +106, -102 | +104, -103 |
| up less dn, offset ±1 ns (ps) | +1007, -1003 | +1008, -1003 | +1006, -1004 |
| gain of up less dn over ±200 ps | 1.02 | 1.02 | 1.02 |
| crossing skew of up and upb, rise and fall (ps) | 4.7, -2.1 | -0.8, 4.2 | 0.3, -0.8 |
| pfd power at zero offset (µW) | 293 | 278 | 314 |
| share of time high, feedback 4 % slow (up, dn) | 0.47, 0.05 | 0.49, 0.06 | 0.50, 0.04 |

The pump current seen through the offset is the change in mean current divided by the change in the on-time share. It falls short of the static 201 µA at code 8 because the pump loses part of each one-sided pulse (see the pump notes). The charge at zero offset moves from positive to negative as vctrl rises and stays under 3.4 fC a cycle.
