# Reference spur

The reference spur is measured on the transistors of the detector, pump, bias, filter and varactors, held at the loop's static phase offset with the band, pump code and Kvco that calibration finds at the corner. In lock the pump delivers no net charge in a reference cycle, but its up and down pulses, its switching charge and the leakage on vctrl still leave a ripple that repeats every 8 ns. Harmonic n of that ripple, of peak amplitude Vn, frequency-modulates the oscillator, and the sideband at n·fref from the carrier is

spur(n) = 20 log10(Kvco·Vn / (2·n·fref)) dBc

which holds while Kvco·Vn/(n·fref) is small, as it is here by three orders of magnitude. The row ref_spur takes the worst of harmonics 1 to 5 and must stay at or below -45 dBc at every corner.

## Bench

benches/spur.py runs under signoff as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST through benches/site.py) or outside it with `python3 benches/spur.py --corner NAME`, which writes the corner's header and the kit's spinit into build/run/spur-NAME. Any failed simulation or measure ends the bench with a non-zero exit and no figures.

The runs are:

1. Open-loop runs of the oscillator with its coil and the quadrature divider (ip/qdiv.sp, the extraction under signoff) as its clock load, vctrl forced through 500 Ω with the filter in place, as the loop bench makes them (Closed loop, Open-loop runs). model/calibration.py chooses the band from counts at the mid force voltage and the pump code from the count difference. A quadratic through three points within 2 MHz of 4.0 GHz gives the lock voltage and Kvco, its slope there. The same run gives the DC level and the first three harmonics of tp and tn.
2. An operating point of the pump and bias with vctrl held and both switches parked, for the pump's parked leakage and the capacitance of its output node. Icp at the code comes from the search (run 5), so the static currents at the code are not run.
3. An operating point of the filter and varactors at the lock voltage, tank at its mean, for the current that they draw from vctrl.
4. A short run of the clock paths for the skew between the reference and feedback paths at the detector's pins.
5. The offset search, a closed run at -10 ps and +10 ps at the pins, each held two cycles. The slope of charge against error is the pulsed Icp, and the zero crossing is the static offset. A zero crossing beyond 200 ps fails the bench, because a tri-state detector fed fixed edges can pair each feedback edge with the next reference edge.
6. The settled run, seven cycles at the offset. The charge of the last cycle must lie within 1 ps of zero charge (charge over the pulsed Icp), otherwise the offset is corrected and the run repeated, at most three times. While the ripple has not repeated (see below), the same run goes on for 5 more cycles, at most twice.

The closed deck holds the reference through 50 Ω and refbuf (toggle included), the feedback through 100 Ω and an inverter like the static divider's output stage, the detector, the pump with the bias block, a 0 V meter, the lpf block, 20 fF of wire, and the five vco_var units with their 10 fF. tp and tn are each a DC source and three sine sources in series, at the levels and phases of the open-loop run, with the fundamental rising through zero at each feedback edge at the source (tank phase 0°). The feedback edges are fixed and the reference edges are moved. Until 1.2 ns a 100 Ω clamp holds vctrl at the lock voltage, and it lets go over 0.3 ns. The clamp also sets vctrl and C1 in the operating point. The closed runs use trap with a 6.25 ps largest step and a relative tolerance of 1e-4.

Each settled run is one ngspice session over the longest run the bench may need (17 cycles), which stops after the shorter runs and waits. The bench writes the record so far, cuts it back to the end of the shorter run, and either measures it and quits or lets the run go on to the next stop. A stop on time sets a breakpoint at that moment, which changes the steps after it, so each stop is placed on a breakpoint the deck has already, the first corner of the next reference edge, about half a period after the shorter run's end. The record up to that end is then the same, sample for sample, as that of a run that ends there, and the longer record the same as that of a longer run from the start. A continued run therefore saves the cycles that a new run would repeat.

The charge of a cycle is the meter's charge over one period centred on the feedback edge, plus the charge taken up by the pump's own output capacitance, less the loads' draw over the period. The ripple is read from the last period centred on a feedback edge. The straight line between the period's ends is removed, so a residual drift of the mean is not read as a sawtooth, and the Fourier integrals of vctrl give V1 to V5. The tank's f0 and 2f0 on vctrl (about ±40 mV) are exact multiples of fref and fall out of these integrals. The run is taken as settled when the 250 ps running mean of vctrl (one tank period) changes from the period before by less than 10 % of its peak-to-peak. Every integral over the record uses trapezoids corrected by the slopes at both ends of each step, and the running mean takes its integral at any moment from a cubic within the step.

| figure | meaning |
|---|---|
| ref_spur_dbc | worst of spur_h1_dbc to spur_h5_dbc (row ref_spur) |
| spur_h1_dbc to spur_h5_dbc | spur of each harmonic of the reference |
| ripple_mv | peak-to-peak of the 250 ps running mean of vctrl over the measured period |
| ripple_h1_uv | V1, peak |
| repeat_share | largest change of the running mean from the period before, over ripple_mv |
| kvco_hz_per_v, lock_vctrl_v, band, pump_code | the open-loop results used |
| offset_ps | static phase offset, feedback edge less reference edge at the detector's pins |
| residual_ps | last cycle's charge in the settled run over the pulsed Icp |
| pulsed_icp_ua | slope of charge against error in the search |
| cpu_s | CPU seconds of the bench's ngspice runs |

## Results

Runs `python3 benches/spur.py --corner NAME` at commit ea7f036, schematic, outside signoff with the kit's spinit, on the earlier core with 101 Ω and 51 Ω drain resistors. Every corner settled in its first run.

| corner | band | code | Kvco (MHz/V) | lock vctrl (V) | offset (ps) | pulsed Icp (µA) | ripple (mV p-p) | V1 (µV) | ref_spur (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 5 | 286.5 | 0.801 | 1.70 | 100.9 | 0.552 | 97.5 | -79.0 | 108 |
| ss | 9 | 11 | 226.2 | 0.831 | -13.51 | 117.0 | 0.775 | 163.4 | -76.6 | 115 |
| ff | 22 | 5 | 270.2 | 0.879 | -8.06 | 128.9 | 0.579 | 74.0 | -81.9 | 144 |
| ss_cold | 9 | 5 | 327.3 | 0.836 | 2.52 | 88.3 | 0.323 | 33.8 | -87.1 | 111 |
| ff_hot | 23 | 7 | 228.5 | 0.789 | -20.31 | 121.9 | 1.618 | 214.8 | -74.1 | 124 |

Over the last four periods of each settled run V1 repeats within 0.5 µV. The mean of vctrl still falls by 6 to 20 µV a cycle in the last period as C2 settles onto C1 after the clamp, and the removal of the chord takes that out. The first harmonic is the worst at every corner, and each further harmonic lies 3 to 8 dB below the one before. The limit is met with at least 29 dB to spare, and the design target of -60 dBc (TXPLL architecture, Budgets) with 14 dB. ff_hot is the worst corner. There the ripple is a pulse of about 1.5 mV in the 250 ps mean, 0.4 to 1.5 ns after the feedback edge, as the plot shows (doc/plots/spur_ff_hot.png, from doc/plots/spur.py on the ff_hot run above).

The leakage on vctrl at 125 °C (ss and ff_hot) is part of every closed run. The pump's parked leakage is -0.23 nA and the filter and varactors draw 1.38 nA at the lock voltage, together about 0.013 fC a cycle against Icp·20 ps of 2.4 fC, so the offset is set by the pump's standing charge. At ff_hot the offset of 20.3 ps at code 7 lies just above the 20 ps that TXPLL architecture budgets for it, in line with the pump bench's pump_offset row.

The ngspice CPU time of a corner was 108 to 144 s. The same ff_hot deck took 99 s and 124 s in two runs, so the spread follows the machine's load. At tt the open-loop runs took 20 s, the operating points 4 s, the skew run 7 s, the search 31 s and the settled run 47 s.

## CPU

The bench was run at tt and ss_cold before and after the settled run became one paused session (`python3 benches/spur.py --corner C`, schematic, outside signoff with the kit's spinit). Before is commit 79365a8 in its own worktree, after is the bench of commit bed6684 in the working tree of /work/main. Every printed figure other than cpu_s was the same to the last printed digit at both corners (ref_spur_dbc −76.7657 at tt and −89.0746 at ss_cold, offset_ps −1.76623 and 6.127, residual_ps 0.441794 and −0.115897, settled_cycles 7 and 12). The CPU of each run is ngspice's, as the bench logs it. At 79365a8 the printed cpu_s left out the first settled run whenever a longer one followed under the same name (268.8 s printed at ss_cold against 340 s run), and the table gives the sum of the runs.

| run | tt before (s) | tt after (s) | ss_cold before (s) | ss_cold after (s) |
|---|---|---|---|---|
| open loop (force, band search, Kvco, preset) | 26 | 24 | 30 | 27 |
| parked pump and bias, loads | 8 | 4 | 7 | 3 |
| clock skew | 9 | 6 | 9 | 7 |
| offset search | 49 | 33 | 53 | 34 |
| settled runs | 65 | 53 | 70 + 62 + 109 | 59 + 102 |
| total | 157 | 120 | 340 | 232 |

At ss_cold the first settled run missed zero charge by 1.17 ps, the second, at the corrected offset, was within 0.05 ps, and its ripple had not repeated after 7 cycles. Before, a third run repeated those 7 cycles on the way to 12; now the second run goes on from its stop, which saves about 60 s. The static currents at the code are no longer run, which saves 3 s at each corner. The other differences are the load of the shared machine: the same search deck took 33 to 49 s at tt and 34 to 53 s at ss_cold over four runs at each corner. Runs of the bench of commit 2cb538c, the same runs with the earlier handling of ngspice's exit, took 138 s at tt and 251 s at ss_cold with the same figures. A run that settles in 7 cycles now also simulates half a period past its end, to the next breakpoint, about 4 % of a settled run.

## Checks of the measurement

Time step. ff_hot with a 3.125 ps largest step (`--step 3.125e-12`) gave -74.25 dBc, V1 212.2 µV and an offset of -20.37 ps, against -74.14 dBc, 214.8 µV and -20.31 ps at 6.25 ps. The bench keeps 6.25 ps, because the finer step cost 172 s of CPU for 0.1 dB.

Tank phase. The divider sets the tank's phase at the feedback edge, and the bench does not know it. At ff_hot the tank phase was moved with `--tank-phase`:

| tank phase (°) | 0 | 45 | 90 | 135 | 180 | 270 |
|---|---|---|---|---|---|---|
| ref_spur (dBc) | -74.14 | -74.37 | -75.22 | -74.86 | -74.29 | -75.22 |
| offset (ps) | -20.31 | -20.28 | -23.35 | -23.18 | -20.43 | -23.41 |
| pulsed Icp (µA) | 121.9 | 116.0 | 112.5 | 119.2 | 121.8 | 112.7 |

The pattern repeats every 180°, one period of 2f0. The spur moves by 1.1 dB and the default of 0° gave the worst figure. The runs at 180° and 270° used commit ea7f036, and those at 45° to 135° the bench just before it, which differs only in the guard on the zero crossing.

## What is not covered

The supplies are ideal, so spurs carried by the supply (the oscillator's pushing, supply-pushing in signoff/pending) and by the dividers' switching are outside this bench. The feedback edge comes from a source and one inverter, not from the divider chain. The bench has not been run under `signoff sim`, because it has no [[bench]] entry yet, nor at the crossings, with mismatch or on an extracted layout.

## Bench failures

The ff run of the first committed bench (20fc23a) failed its settling check: the running mean changed by 70.3 µV from one cycle to the next, more than 10 % of its 632.3 µV. The harmonics of the same record repeated within 0.5 µV, and the record held less than 1 µV at half the reference frequency, so the ripple itself had settled. Plain trapezoids and a linear interpolation of the running integral left up to about 0.1 mV of the tank's 2f0 in the 250 ps mean at 6.25 ps steps. The simulator's steps fall differently in each cycle near the source breakpoints, so that residue changed from cycle to cycle, most of all just before the feedback edge. The integrals now use end-corrected trapezoids and a cubic within each step. On the same record the change fell to 13.1 µV (2.2 %), and V1 moved from 78.5 to 75.9 µV. Three tests on a grid cut short at breakpoints that shift from cycle to cycle cover it, and two of them fail with the earlier integrals. The first runs at tt, ss and ff_hot passed and moved by 0.3 dB or less with the change (-79.33, -76.67 and -74.21 dBc).

The first ss_cold run failed because the search run's operating point came from ngspice's transient fallback, which the bench refuses. A plain operating point of the same deck converged, and so did the transient's operating point once the .ic on vctrl and C1 was removed, with the detector cleared and vctrl at the lock voltage. The .ic beside the clamp that already holds vctrl was the cause. The clamp alone now sets vctrl and C1 in the operating point.

In the clean-clone sign-off run at commit 3a2895c, on the chosen 51 Ω drain resistors, the ss_cold run failed its settling check: the ripple changed by 38.5 µV from one cycle to the next, more than 10 % of its 302.3 µV, at the end of the 7-cycle settled run. Its charge was within 0.05 ps of zero, so the loop state was settled and the ripple was still moving as C2 shared charge with C1. The bench now runs the settled run on, 5 cycles longer each time and at most twice more, while the ripple has not repeated, and the check itself is unchanged. `python3 benches/spur.py --corner ss_cold` then settled over 12 cycles and gave -89.1 dBc in 232 CPU s (schematic, outside signoff).

The first paused settled runs did not reproduce the runs they replace. A stop on time (`stop when time > t`) puts a breakpoint at t, so the steps after it differ from those of a run without the stop (shown on a small test deck, where the stopped run landed on t and restarted with a short step). A node that follows time instead (a PWL current of 1 A/s into 1 Ω) left the steps alone on the test deck but changed the closed deck from its operating point on: the meter read 7.2506e-13 A against 7.2514e-13 A at time zero at tt, because the extra node changed the matrix. The stop now lies on a corner of the reference PWL that the deck has already, written with the same text, and at tt the record of that run was the same as the 79365a8 record, sample for sample, up to 54.13 ns, past the 54.125 ns that the measurement reads.

ngspice reports a pause with a doAnalyses line, which the bench treats as a failure. After the operating point's failed dynamic gmin stepping the line reads "Too many iterations without convergence", so the first tt run failed at its first stop. The line right after a met stop condition is now passed over, and every record must still reach the end of its run.
