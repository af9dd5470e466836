# Band and pump code over temperature

Calibration picks the band and the pump code once, at whatever temperature the part has when it starts, and the loop must hold lock while the die moves to the other extreme. Kvco at the lock point falls by 8 to 30 % from -40 to 125 °C at a fixed supply, so the bias block compensates it in two places. The pump reference ib_cp is a blend of the V/R current and a PTAT current, which rises with temperature as Kvco falls. The span between the force voltages comes from the same blended current through res_high_po, so the Kvco count reads Kvco times the pump's temperature factor and the fixed code table gives close to the nominal loop gain at the temperature of calibration.

## Bias

The PTAT core forces the ΔVbe of one and eight pnp_05v5_W3p40L3p40 devices across a res_high_po resistor of about 10.7 kΩ with an lvt-pair amplifier, 5 µA a branch at tt and 27 °C. The blended outputs are each two 5 µA units of the V/R mirror and two of the PTAT mirror (20 µA at 27 °C). One blend feeds ib_cp, one sources into vforce_hi and one sinks from vforce_lo through an nFET mirror. vforce_mid stays on tap 17 of the 36-unit ladder, and each force voltage sits one res_high_po resistor of about 9 kΩ (0.35 µm by 8.1 µm) from it. Source and sink carry equal currents, so no current flows into the ladder.

The block bench (`make block BLOCK=bias CORNER=<corner>`, schematic, kit spinit, working tree on 5ed22e1) gave these figures. The span is vforce_hi less vforce_lo, halved. Power is the bias block's supply current times the supply, with its outputs sunk into nFET diodes.

| corner | ib_cp | vforce_lo, mid, hi | span | start-up to 99 % | power |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 20.00 µA | 0.669, 0.849, 1.029 V | 180.1 mV | 0.52 µs | 585 µW |
| ss, 1.71 V, 125 °C | 19.30 µA | 0.606, 0.807, 1.010 V | 201.8 mV | 1.00 µs | 476 µW |
| ff, 1.89 V, -40 °C | 21.46 µA | 0.724, 0.891, 1.057 V | 166.4 mV | 0.08 µs | 727 µW |
| ss_cold, 1.71 V, -40 °C | 16.18 µA | 0.652, 0.807, 0.964 V | 155.8 mV | 0.66 µs | 479 µW |
| ff_hot, 1.71 V, 125 °C | 24.13 µA | 0.605, 0.807, 1.010 V | 202.4 mV | 0.43 µs | 596 µW |

At tt (1.8 V) over temperature, from the same bench's operating points with the outputs held at 0.9 V:

| temperature | ib_cp | span | power |
|---|---|---|---|
| -40 °C | 18.38 µA | 161.1 mV | 583 µW |
| 27 °C | 20.00 µA | 180.1 mV | 585 µW |
| 125 °C | 21.80 µA | 207.4 mV | 578 µW |

The PTAT core and the blended copies raised the block's power at tt from 477 µW (the V/R block and its bench at commit 5ed22e1) to 585 µW, 108 µW more. From -40 to 125 °C ib_cp rises by 18.6 % and the span by 28.8 %, because the span is that current times a res_high_po resistor whose value rises with temperature.

## Method

For each process (tt with nominal resistors and capacitors, ss with high R and C, ff with low R and C) benches/band_hold.py measures four conditions, -40 and 125 °C at 1.71 V and at 1.89 V. A case keeps the supply and moves only the temperature. At each condition the bench measures:

- the bias block's operating point, which gives the three force voltages and ib_cp;
- the tuning curves of the oscillator bench (benches/vco.py) at 0.45 V, the three force voltages, the points halfway between them and 1.25 V, for bands 11 to 19 at tt, 5 to 13 at ss and 18 to 27 at ff;
- the pulsed Icp of the pump bench (benches/pump.py) at codes 0 and 31, with the bias block's own ib_cp, and the current at other codes interpolated linearly.

The pulsed Icp lies below the pump's static current, so the loop gain uses the current that the loop sees in lock rather than the table of 60 µA plus 10 µA a code that calibration assumes.

The bench writes one file a process, tests/cases/band_hold_<process>.json, and tests/test_band_hold.py checks the committed files.

Calibration is replayed with model/calibration.py from the controller's own counts. The count of a band is floor(f · 1024 · 16 ns / 32) at the mid force voltage, and the band search is `choose_band` on those counts. A band above or below the measured ones is given the count of the nearest measured band, which is valid only when that band lies on the same side of the target. The case fails otherwise, and also when the chosen band or either neighbour was not measured. The Kvco count takes 4096-cycle windows at the mid force voltage and at the force voltage on the lock point's side, the high one when the mid count is below 8192, and `pump_code` turns the difference into a code.

With that band and code kept, the other temperature's curve gives the lock voltage and the local Kvco there, from the model's monotone cubic through the measured points (model/loop.py, `lock_voltage` and `kvco`). The loop gain share is Icp at the kept code times that Kvco, over 200 µA × 150 MHz/V. A case holds when the lock voltage lies within 0.45 to 1.25 V and the share within 0.75 to 1.22 (-25 % to +22 %).

## Results

Run: `python3 benches/band_hold.py` (the command of `make band-hold`), schematic, kit spinit, outside signoff, working tree on 5ed22e1. The run was made on a copy of that tree whose leaf list in benches/site.py left out qdelay, which had no netlist yet. It took 11.6 minutes with two ngspice runs at a time, and 441, 492 and 434 CPU seconds for tt, ss and ff. The committed cases come from this run.

| process | supply | calibrated at | band | code | lock voltage at the other temperature | loop gain there | loop gain at calibration | result |
|---|---|---|---|---|---|---|---|---|
| tt | 1.71 V | -40 °C | 14 | 8 | 0.764 V | -0.6 % | +4.7 % | holds |
| tt | 1.71 V | 125 °C | 14 | 6 | 0.764 V | -9.9 % | -14.2 % | holds |
| tt | 1.89 V | -40 °C | 14 | 9 | 0.902 V | +3.1 % | +7.9 % | holds |
| tt | 1.89 V | 125 °C | 14 | 9 | 0.921 V | +7.9 % | +3.1 % | holds |
| ss | 1.71 V | -40 °C | 9 | 8 | 0.871 V | -17.7 % | +0.5 % | holds |
| ss | 1.71 V | 125 °C | 9 | 10 | 0.846 V | +14.5 % | -6.5 % | holds |
| ss | 1.89 V | -40 °C | 8 | 8 | 0.879 V | -4.5 % | -3.2 % | holds |
| ss | 1.89 V | 125 °C | 8 | 5 | 0.895 V | -22.7 % | -24.6 % | holds |
| ff | 1.71 V | -40 °C | 22 | 9 | 0.796 V | +3.7 % | +14.1 % | holds |
| ff | 1.71 V | 125 °C | 22 | 7 | 0.808 V | -0.5 % | -9.3 % | holds |
| ff | 1.89 V | -40 °C | 21 | 9 | 0.831 V | +18.7 % | +8.3 % | holds |
| ff | 1.89 V | 125 °C | 22 | 10 | 0.978 V | +10.5 % | +12.2 % | holds |

Every case holds. The band is the same at both temperatures except at ff, 1.89 V (21 from cold, 22 from hot), and the lock voltage stays at least 0.27 V inside the control range. The smallest margins are 2.3 % (ss, 1.89 V, calibrated hot) and 3.3 % (ff, 1.89 V, calibrated cold). The first is set by the code step: a count difference of 107 lies just above the threshold of code 5, and code 6 would give about -16 % in the loop model.

At the kept bands, from the same run:

| process, band | supply | Kvco at lock, -40 and 125 °C | ib_cp, -40 and 125 °C | Icp at code 0, -40 and 125 °C | Icp at code 31, -40 and 125 °C |
|---|---|---|---|---|---|
| tt, 14 | 1.71 V | 282.0, 233.6 MHz/V | 17.83, 21.27 µA | 49.4, 58.0 µA | 289.5, 327.8 µA |
| tt, 14 | 1.89 V | 251.5, 212.6 MHz/V | 18.93, 22.34 µA | 57.5, 60.4 µA | 302.7, 353.7 µA |
| ss, 9 | 1.71 V | 285.5, 201.4 MHz/V | 16.19, 19.30 µA | 47.0, 55.7 µA | 274.3, 314.9 µA |
| ss, 8 | 1.89 V | 265.9, 227.3 MHz/V | 17.18, 20.26 µA | 50.5, 55.3 µA | 277.9, 329.4 µA |
| ff, 22 | 1.71 V | 260.1, 212.8 MHz/V | 20.22, 24.13 µA | 56.0, 63.9 µA | 316.4, 347.5 µA |
| ff, 22 | 1.89 V | 232.7, 198.5 MHz/V | 21.47, 25.38 µA | 55.4, 70.0 µA | 325.3, 378.5 µA |

ss at 1.71 V loses the most Kvco (30 %), more than the blend's 19 %, and its cold calibration reads -17.7 % at 125 °C.

The same cases evaluated for a move of supply and temperature together (1.71 V, -40 °C against 1.89 V, 125 °C and 1.89 V, -40 °C against 1.71 V, 125 °C, both directions), with the bench's `calibrate` and `held_lock` on the committed cases, lie between -23.6 % (ss, calibrated at 1.71 V, -40 °C) and +21.4 % (ff, calibrated at 1.89 V, 125 °C). These are not cases of the tests.

### Span resistor

The blend was kept at two V/R and two PTAT units, and only the span resistor was changed. Both runs used the command above.

| attempt | span resistor | span at tt, 27 °C | cases held | worst loop gain at the other temperature |
|---|---|---|---|---|
| first | 0.35 by 9.1 µm, about 10 kΩ | 199.8 mV | 11 of 12 | -29.2 % (ss, 1.89 V, calibrated hot, code 4), the miss |
| second | 0.35 by 8.1 µm, about 9 kΩ | 180.1 mV | 12 of 12 | -22.7 % and +18.7 % (the table above) |

In the first run calibration at 125 °C landed 1 to 31 % under the nominal gain at its own temperature (-20.8 %, -3.8 %, -12.0 %, -31.4 %, -22.4 % and -1.0 %), and 5 of the 6 calibrations at -40 °C lay under it too. The shorter resistor lowers every count difference by a tenth, which raises the codes. Before the second run, the first run's Icp and spans were rescaled in the loop model for blends of 2.5 and 1.5, 2 and 2, 1.5 and 2.5, and 1 and 3 units with span resistors of 0.85 to 0.95 of the first. The rescaling took each unit's change from -40 to 125 °C from the tt block bench. This estimate, not a simulation, found only the blend of 2 and 2 holding every case, with 1 to 3 % of margin for resistors of 0.86 to 0.95 of the first, so no third attempt was made. The second run matched the estimate to within 0.2 percentage points.

## Design failures

- The temperature sweep of the block bench read picoamperes. Its operating points measured the enabled-at-100-ns instance, whose enable is 0 V in an operating point. The sweep now reads the compliance instance, whose enable is held at the supply.
- `option temp=$temp` inside `foreach temp` stopped with "bad type given for option temp", because the loop variable shadows the option. The loop variable is named celsius.
- The span printed -500 mV, because `meas tran ... find` does not take the difference of two nodes. The span is computed from the measured force voltages.
- The first span resistor (about 10 kΩ, 0.2 V at 20 µA) left one of twelve band-hold cases outside the window (ss, 1.89 V, calibrated hot, -29.2 %), and calibration at 125 °C landed 1 to 31 % under the nominal gain. The span grows faster with temperature than ib_cp (by the resistor's own rise), and the pulsed Icp lies below the code table. The resistor was shortened to about 9 kΩ (Results, Span resistor).
