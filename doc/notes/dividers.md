# Dividers, reference buffer and detector

The feedback path is div4_tspc (two TSPC toggle stages behind a two-inverter input buffer) followed by div4_static (two transmission-gate master-slave toggle flip-flops and a two-inverter output driver). The reference path is two inverters sized like the last two stages of div4_static, and a third toggle flip-flop on the inverted reference gives clk_ctl. The detector is two six-NAND edge-triggered flip-flops with d tied high, cleared by a NAND of both outputs through two inverters, each output split into a true and a complementary drive with matched crossings.

All figures below are from the schematic (hand-written netlists with junction areas and estimated wire loads), at the corners named.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ratio at 1.7, 2.0 and 2.3 GHz | 4 × 4 = 16 | 16 | 16 | div4.sp |
| latency, div4_tspc in to div4_static out (ps) | 753 | 976 | 596 | div4.sp |
| of which div4_tspc (ps) | 322 | 420 | 255 | div4.sp |
| div4_tspc power at 2.0 GHz (mW) | 0.37 | 0.34 | 0.39 | div4.sp |
| div4_static power at 500 MHz (mW) | 0.10 | 0.09 | 0.11 | div4.sp |
| ratio after a supply ramp from mid-supply storage nodes, 1.7 and 2.3 GHz | 16 | 16 | 16 | div4_start.sp |
| ref_in to ref, rise and fall (ps) | 107, 118 | 133, 141 | 87, 101 | refbuf.sp |
| clk_ctl frequency (MHz), duty | 62.5, 0.50 | 62.5, 0.50 | 62.5, 0.50 | refbuf.sp |
| refbuf power (mW) | 0.041 | 0.038 | 0.044 | refbuf.sp |
| up and dn width at zero offset (ps) | 398, 397 | 536, 534 | 317, 316 | pfd.sp |
| up less dn, offset ±100 ps (ps) | +104, -102 | +105, -101 | +104, -103 | pfd.sp |
| up less dn, offset ±1 ns (ps) | +1006, -1002 | +1007, -1002 | +1005, -1003 | pfd.sp |
| gain of up less dn over ±200 ps | 1.02 | 1.02 | 1.02 | pfd.sp |
| crossing skew of up and upb, rise and fall (ps) | -0.5, -1.8 | -3.5, -0.5 | -3.7, -1.9 | pfd.sp |
| pfd power at zero offset (µW) | 109 | 102 | 117 | pfd.sp |

The latency is taken stage by stage from the last clocking edge before each output edge, so it holds where the whole path is longer than one input period. Power is the average supply current of each block times its supply. A second div4_tspc on the Q channel (the dummy load in the analog level) adds the div4_tspc figure again.

At offsets of ±7 ns (a 125 MHz reference, so close to a full cycle) the detector still gives the sign of the offset, and with the feedback period 4 % long or short the output of the right sign is high for 47 % of the time against 5 % for the other at tt. A probe of div4.sp outside the bench divided correctly up to 3.2 GHz at ss and down to 0.8 GHz at ff.

## Design failures

### Reset chain too long

The first detector delayed its reset through three inverters of 0.5 µm channel length and a driver. pfd.sp at tt gave 893 ps wide pulses at zero offset, with 600 ps in the chain alone. The flip-flops' own clear path (reset to q, about 215 ps) and the reset NAND (about 75 ps) already make a pulse near 300 ps, so the long chain only added pump-on time. Two plain inverters now give 398 ps at tt and 317 ps at ff.

### Skew between up and upb

With an equal-width always-on pass gate on the complementary path, upb fell 16.6 ps after up rose and rose 8.0 ps before up fell (pfd.sp at tt, zero offset). Passing a rising edge through the pass gate relies on its pFET, so that pFET was doubled to 1.68 µm, and the last inverter of the complementary path was trimmed to 1.15/1.6 µm. Both crossings are now within 2 ps at tt and 4 ps at ss and ff.

### Half of the offset sweep missing

The first pfd.sp looped over the sign around a loop over the magnitude and used continue to skip the repeated zero. The early-feedback cases never ran, and only the failed gain line showed it. The sweep is now one list of signed offsets.

### Pump switch load

The outputs are sized for about 2 µm of switch gate and 5 fF of wire each. A probe of the zero-offset case with the gates of the pump's current switches and compensation devices on each output (about 44 µm of 0.35 µm channel) gave up pulses only 63 ps wide at mid-supply that never reached 90 % of the supply, and 170 to 235 ps between the up and upb crossings. A driver with a two-inverter pre-buffer and a last stage of 10/20 µm kept 349 ps pulses with 77 ps edges into that load, but its complementary path then crossed 15 to 25 ps early and needs trimming again. The detector keeps its small drivers until the pump's switch sizes are settled.

### Complementary path behind the new output stages

The pump's switch gates are now driven through two more inverters on each side of the detector's split (3/6 µm, then 10/20 µm). The complementary path, trimmed for the old 2 µm load, then crossed 3 to 15 ps after the true path (a driver trial into the switch gates at tt), because its pass gate and 1.15/1.6 µm inverter were slower into the larger stage behind them. Its second inverter was given a 2.4 µm pFET (the rising edge was the late one) and its third stage 3.5/7 µm. The crossings are now within 5.1 ps at every corner.

## Detector driving the pump

Each output of the detector drives the pump's steering and cancellation gates directly. That is 42 µm of gate on up and dn (an lvt nFET of 6/0.15 µm, pFETs of 24 and 12 µm at 0.35 µm) and 33 µm on upb and dnb, about 13.5 and 9.8 µm² of gate area. The split into a true and a complementary drive is unchanged, and both sides are then buffered by 3/6 µm and 10/20 µm inverters. The final stage gives edges of 50 ps or less at ss, and the reset path, which does not see the drivers, still sets the pulse width.

pfdcp.sp drives ref and fb at 125 MHz through kit inverters into the detector, which drives the pump at code 8 (cp_en high, force_en low, 20 µA into ib_cp). vctrl is held by a bench source at 0.65, 0.85 and 1.05 V and the current through it is averaged over five reference cycles. A positive current flows into vctrl, so a late feedback edge raises vctrl and the oscillator frequency. Pulse shapes are taken on the 0.85 V pump. Edges are 10 to 90 %, and a skew is the time from a crossing of up (or dn) at mid-supply to the matching crossing of upb (or dnb).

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
