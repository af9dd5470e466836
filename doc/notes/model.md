# Loop model

The loop model (model/loop.py) follows the charge-pump loop one detector edge at a time. It keeps the filter's state, the oscillator's phase in feedback cycles and the edges on their way through the divider, and it advances exactly between edges because the pump current is constant there. The same engine serves three uses: the closed-loop transfer function behind the bandwidth and peaking rows, the phase-step response that the lock bench compares with the transistors, and the plant (model/plant.py) that the control logic's cocotb bench closes its loops around.

## Equations

The detector is a tri-state detector. A reference edge sets it up (or clears a down state), a feedback edge sets it down (or clears an up state), and further edges of the same kind leave it as it is, so large frequency errors are detected as in the circuit. While up or down, the pump drives ±Icp of the chosen code into vctrl. Each time the detector clears, the charge at zero phase error of that code is added to vctrl at once. In lock the charge per cycle is therefore

q = Icp · (t_fb − t_ref) + Q0

where Q0 is the measured charge at zero error. A positive phase error (reference edge less feedback edge) means the reference is late and pulls vctrl down. The static offset Q0/Icp follows from this directly.

The filter is R1 in series with C1, with C2 across both, and C2 counts every capacitance on vctrl. Its state is held as the mean voltage u = (C1·v1 + C2·vctrl)/(C1 + C2) and the voltage across R1, d = vctrl − v1. For a constant current i over a time h,

u(h) = u + i·h/(C1 + C2), d(h) = d·e^(−λh) + i/(C2·λ) · (1 − e^(−λh)), λ = (C1 + C2)/(R1·C1·C2)

and vctrl = u + d·C1/(C1 + C2). The update is exact, so the pump's pulse of width |error| at the start of the cycle is followed without a time step.

The oscillator's frequency is each band's measured f(vctrl) through a monotone piecewise cubic (Fritsch and Carlson), continued linearly beyond the measured points with the end slopes. Kvco is the local slope of that curve. Over each interval between edges the curve is linearised at the interval's start, and the phase is the integral of the linearised frequency over the analytic vctrl(t). A band that was not measured is interpolated between the nearest measured bands below and above, linearly in 1/f² at each vctrl, because the bank adds capacitance in equal steps. With bands 0, 8, 16, 24 and 31 of the oscillator bench at tt, this reproduced the other 27 measured bands within 0.14 MHz and their slopes within 0.4 % (oscillator bench's tuning_curves, tt, schematic, kit spinit, with the oscillator before its larger varactor). In the runs of the results below the chosen band's interpolated curve lay within 0.05 MHz of its measured one at every corner.

The divider and detector delay D is a fixed delay between the oscillator's phase reaching a multiple of the ratio and the feedback edge at the detector. The pump's charge then acts on the oscillator from the cycle's start, and the k-th later feedback edge moves by

Δt_k = (Kvco·T/N) · q · [(kT − D)/(C1 + C2) + C1/((C1 + C2)·C2·λ) · (1 − e^(−λ(kT − D)))], k ≥ 1

where T is the reference period and N the ratio. Summing over k gives the loop gain L(z) in closed form, with poles at z = 1 (twice) and z = e^(−λT). Bandwidth is the frequency where |L/(1 + L)| on the unit circle falls 3 dB below its low-frequency value, and peaking is its largest value in dB. Both are taken at the local Kvco of the band's own lock point, the vctrl at which the band gives N/T on a rising slope. A loop with a closed-loop pole on or outside the unit circle is refused. The model needs 0 ≤ D < T.

## Parameters

| field | unit | source in the loop bench |
|---|---|---|
| curves | V, Hz | tuning_curves of the oscillator bench, bands 0, 8, 16, 24 and 31 at 0.45 to 1.25 V in 0.1 V steps, and the band the controller chose |
| icp | A | slope of charge against error from pulsed_current of the pump bench, codes 0 and 31 and the code the controller chose, linear between codes |
| charge_zero | C | charge per cycle at zero error from the same runs |
| r1, c1, c2 | Ω, F | fit of the filter's admittance, 10 kHz to 1 GHz, plus the median capacitance on vctrl of the oscillator in band 16, the idle pump at code 16 and 20 fF of wire, 0.1 to 10 MHz, all at the mid force voltage |
| delay | s | chain_delay of the divider bench plus the detector's feedback-to-down delay with the pump as its load |
| vforce | V | the bias block's three force voltages at the operating point |
| ref_period, ratio, vctrl_range | s, –, V | 8 ns, 32, 0.45 to 1.25 V |
| duty | %, % per code | 50 % at code 16 and 0.4 % a code for both channels (not measured by this bench) |
| supply | V | the corner's supply, where the pump stops driving vctrl |

validate() refuses a missing, non-finite or out-of-range field with ModelError, and every public function validates its parameters first. JSON files written by to_json() hold the same fields, with band and code keys as strings.

## Plant

The plant advances one reference period per call of advance() and returns the feedback rising edges that reached the detector in that period, in seconds from the reference edge that starts it. The controller's outputs are attributes that the bench sets before each call.

| input | effect |
|---|---|
| bias_en | 0 stops the oscillator and the pump, so no feedback edge comes |
| cp_en | 1 lets the pump act on the detector's decisions |
| force_en, force_sel | 1 with 1, 2 or 3 pulls vctrl and C1 to the low, mid or high force voltage with a 2 ns time constant and keeps the pump off; force_sel 0 leaves vctrl floating |
| band | new curve from the next period on |
| icp | new Icp and charge at zero error from the next period on |
| trim_i, trim_q, trim_ib, trim_qb | duty_high(channel) compares the duty cycle of that output at its code with 50 % |
| reference_running | False removes the reference edges, so the detector stays down and vctrl falls to 0 V |

| read-only | meaning |
|---|---|
| vctrl | control voltage now |
| frequency_hz | oscillator frequency now, 0 with the bias off |
| phase_error_s | last reference edge less the nearest feedback edge, NaN before the first pair |
| time_s | start of the next period |

The constructor takes a fixed frequency offset and a drift, which are added to every band's curve, and pump_dead, which keeps the pump and its charge at zero error off. The oscillator's first divided edge reaches the detector with the first reference edge. A pump that pushes vctrl against 0 V or the supply holds it there while C1 discharges through R1, as long as Icp exceeds the current through R1.

## Trim table

model/trims.py gives the duty cycle of the corrector's out and outb and the Q delay for every trim code at tt and ff. Each is stored at -40 and 125 °C and read linearly in temperature, between the two and beyond them. The table is tests/cases/duty_temperature.json. A missing field, a row that is not 32 finite values, an unknown corner or output, and a code that is not an integer from 0 to 31 raise ModelError.

| method | returns |
|---|---|
| TrimTable.load(path) | the table, or ModelError |
| duty_pct(corner, output, code, temp_c) | duty cycle of out or outb in % with that output's own code, the other at 16 |
| qdelay_ps(corner, code, temp_c) | rising delay from the converter's output to qdelay's out in ps |

The duty rows come from benches/blocks/dcc.sp, where out is swept with trim while trimb stays at 16, and outb with trimb while trim stays at 16. The delay row comes from benches/blocks/qdelay.sp. Each code is measured on its second cycle. Both decks print every code's figure (code_duty_out_pct_<code>, code_duty_outb_pct_<code>, code_delay_rise_ps_<code> and code_delay_fall_ps_<code>). benches/duty_fit.py reads these lines and stops on a failed run, an error line, or a missing or non-finite figure. dcc.sp makes both sweeps in one run, so the table takes eight runs. Duty cycles are printed to 0.001 % and delays to 0.01 ps.

The figures below come from the eight runs of benches/duty_fit.py at commit 085e1f8, from the schematic with the kit spinit, at 1.71 V with low R and C, six at a time on six cores (the script's run function called from a process pool, then `python3 benches/duty_fit.py --from-logs` wrote the table). They took 588.5 CPU s (dcc.sp 53 to 57 s, qdelay.sp 88 to 97 s). The corrector's output inverter is the 7.5 µm and 17.25 µm one; with the earlier 5 µm and 11.5 µm inverter (commit 9cd7859) out at code 16 drifted by 0.0106 % per °C at tt and 0.0202 % per °C at ff. The mean step is the range over the code divided by 31.

| corner, temperature | out at 16 (%) | out step 15 to 16 / 16 to 17 (%) | out mean step (%) | outb at 16 (%) | outb step 15 to 16 / 16 to 17 (%) | outb mean step (%) | Q delay at 16 (ps) | Q step 15 to 16 / 16 to 17 (ps) | Q mean step (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 50.39 | 0.184 / 0.120 | 0.606 | 50.73 | 0.188 / 0.118 | 0.607 | 92.35 | 0.53 / 0.60 | 0.578 |
| tt, 125 °C | 50.51 | 0.200 / 0.130 | 0.617 | 50.56 | 0.203 / 0.127 | 0.618 | 96.67 | 0.49 / 0.74 | 0.709 |
| ff, -40 °C | 50.09 | 0.142 / 0.096 | 0.488 | 50.37 | 0.140 / 0.098 | 0.489 | 81.26 | 0.49 / 0.55 | 0.520 |
| ff, 125 °C | 51.41 | 0.153 / 0.109 | 0.507 | 51.49 | 0.156 / 0.110 | 0.508 | 86.12 | 0.43 / 0.67 | 0.635 |

| corner | out at 16 (% per °C) | outb at 16 (% per °C) | out and outb at 0 and 31 (% per °C) | Q delay at 16 (ps per °C) |
|---|---|---|---|---|
| tt | 0.0008 | -0.0010 | 0.008 to 0.012 | 0.026 |
| ff | 0.0080 | 0.0068 | 0.012 to 0.017 | 0.029 |

Every duty and delay row rises with the code at both corners and temperatures. The duty steps are far from even. They are 0.10 to 0.20 % around code 16 and largest at the ends, 2.8 to 3.7 % from code 0 to 1 and 1.7 to 2.6 % from 30 to 31, so the mean step overstates the resolution near the codes that the searches reach. The loop model's duty parameter (0.4 % a code, Parameters) is not taken from this table. Code 16 lies within 0.82 % of the dcc block's figure at the same supply and temperatures in the sweep of dcc and dsense at commit 085e1f8 (crossing notes), which runs tt with nominal R and C and reads out alone.

Only the two ends of the temperature range were run, so the linear reading at 27 °C is not checked by these runs. In the crossing sweep code 16 at 27 °C lay 0.21 % (tt) and 0.60 % (ff) below the straight line through its -40 and 125 °C figures, and a reading at mid-range can be expected to err by about that much.

## Loop bench

benches/loop.py measures the blocks at the corner through the netlist that signoff gives it, writes the corner's parameters as loop_params.json in its run folder, runs the controller's cold start against the model with run_coldstart of tb/coldstart.py, and then measures the band and code that the controller chose if they were interpolated. It prints:

| figure | meaning |
|---|---|
| bandwidth_mhz | closed-loop bandwidth at the chosen band and code (row bandwidth) |
| peaking_db | closed-loop peaking at the chosen band and code (row peaking) |
| coldstart_locked | 1 when the controller's ready rose and the model's phase error at the end was within 50 ps, else 0 (row coldstart) |
| band, icp_code | the controller's choice |
| kvco_mhz_per_v | local slope at the chosen band's lock point |
| cpu_s | CPU seconds of the bench, its ngspice runs and the cold start |

A function of another bench that does not exist, a run that fails or a measure that cannot be made ends the bench with a non-zero exit and no figure. The pulsed pump runs cost 30 to 75 CPU seconds a code and the oscillator about 7 a band, so the bench measures a coarse set and then the two settings that the figures need. The bench makes the pump bench's runs for pulsed_current itself: one clock skew run for every code, one static run for codes 0 and 31, one more for the chosen code, and the sweep of each code with pulsed_current's own errors. Neither the skew nor the static figures that a sweep uses depend on the code that follows, so each sweep and its current are those that pulsed_current gives. The oscillator's bands 0, 8, 16, 24 and 31 have no odd partner in the list, so each runs alone with its own start-up, as before. `make loop-params CORNER=<corner>` runs the same measurements outside signoff and writes tests/cases/loop_params_<corner>.json for the logic bench.

## Results

Each row is one run of the loop bench with `signoff sim signoff/txpll.toml loop --corner <corner>` on a copy of the tree at commit 89b5645 (schematic). The loop gain is Icp·Kvco at the chosen code and band over 200 µA × 150 MHz/V, and the phase error is the model's at the end of the cold start.

| corner | band, code | Icp | Kvco at lock | loop gain | delay | C2 | bandwidth | peaking | phase margin | coldstart_locked, error | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15, 6 | 112.9 µA | 269 MHz/V | 1.01 | 1.39 ns | 1.42 pF | 3.23 MHz | 0.78 dB | 67.0° | 1, −6.3 ps | 169 |
| ss | 9, 11 | 127.7 µA | 226 MHz/V | 0.96 | 1.79 ns | 1.51 pF | 3.66 MHz | 0.60 dB | 63.7° | 1, −1.8 ps | 148 |
| ff | 22, 4 | 116.2 µA | 272 MHz/V | 1.05 | 1.11 ns | 1.35 pF | 2.82 MHz | 1.04 dB | 68.3° | 1, −2.5 ps | 166 |
| ff_hot | 23, 6 | 111.2 µA | 230 MHz/V | 0.85 | 1.34 ns | 1.30 pF | 2.47 MHz | 1.06 dB | 68.7° | 1, 8.7 ps | 166 |

At ss_cold the bench stops in the pump bench's pulsed run of code 0, whose phase errors at the detector's pins do not span zero, so no figure is printed there. The bandwidth at ss is the widest although its loop gain is below nominal, because R1 is 17.5 kΩ there and the bandwidth follows Icp·R1 as much as Icp·Kvco.

## Circuit fault

The pump's fault patch (tests/faults/cp_up_mirror.patch) doubles the up mirror's output device, so the up current is twice the down current at every code. Calibration still picks the code from the controller's table, while the model takes the pulsed current that the pump bench measures, so the bandwidth row should move. The loop bench was run with `signoff sim` on a copy of the tree at commit 73c1e59 with the patch applied. The figures without the fault are those of the results above.

| corner | band, code | Icp at the code | bandwidth | peaking | coldstart_locked, error |
|---|---|---|---|---|---|
| tt | 15, 6 | 175.0 µA (112.9 µA without the fault) | 5.09 MHz, outside 2 to 4 | 0.63 dB | 0, 258 ps |
| ss | 9, 11 | 185.5 µA (127.7 µA) | 5.17 MHz, outside | 0.81 dB | 0, 364 ps |
| ff | 22, 5 | 189.0 µA | 4.78 MHz, outside | 0.76 dB | 0, 205 ps |
| ff_hot | 23, 6 | 139.9 µA (111.2 µA) | 3.19 MHz, inside | 0.92 dB | 0, 275 ps |

At ff_hot the fault does not move the bandwidth row. The fit of the pulsed charge spans both signs of error, so the faulted pump reads only 1.26 to 1.55 times its current, and at ff_hot the loop gain starts at 0.85 of nominal. The fault was not run at ss_cold, where the bench stops in the pump bench even without it. The cold start fails at every corner that ran, because the standing charge (36 to 64 fC a cycle at the chosen code) holds the reference more than 200 ps late. At ff the controller chose code 5, against code 4 without the fault, and the cause of that difference was not looked into.

## Run cost

The loop bench was run with `python3 benches/loop.py --corner <corner>` (schematic, kit spinit) on a worktree of commit 79365a8 and on one of commit 5b6f97d, which shares the skew and static runs. Both ran on the shared eight-core machine at a load average of 11 to 15, beside other benches, so their CPU seconds scatter from run to run by up to a half (the detector run, the same deck in both, took 9 s in the first at tt and 16 s in the second).

| corner | commit | ngspice runs | skew and static runs, CPU s | CPU s of the bench | bandwidth (MHz) | peaking (dB) | band, code | Kvco at lock (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 79365a8 | 14, and 4 resets | 31 | 356 | 3.23348 | 0.798006 | 14, 7 | 248.52 |
| tt | 5b6f97d | 15 | 21 | 355 | 3.23348 | 0.798006 | 14, 7 | 248.52 |
| ss | 79365a8 | 14, and 4 resets | 34 | 364 | 3.23774 | 0.666178 | 9, 11 | 199.337 |
| ss | 5b6f97d | 15 | 19 | 352 | 3.23774 | 0.666178 | 9, 11 | 199.337 |

Every printed figure is unchanged, and loop_params.json is the same file byte for byte at both corners. The saving is small, because 57 to 75 CPU s of each pump sweep and about 12 s of each oscillator band stay as they were. The sweeps are 55 % of the bench, and 9 of the 14 reference cycles of each are the sweep's settling and lead steps.

The pump fault was run the same way on patched worktrees of both commits. It is caught at both corners, and the later bench reads the same figures and the same loop_params.json as the earlier one.

| corner | commit | bandwidth (MHz) | peaking (dB) | coldstart_locked | band, code | CPU s of the bench |
|---|---|---|---|---|---|---|
| tt | 79365a8 | 5.12658, outside 2 to 4 | 0.632403 | 0 | 14, 7 | 377 |
| tt | ab7a6cb | 5.12658, outside 2 to 4 | 0.632403 | 0 | 14, 7 | 327 |
| ss | 79365a8 | 4.57041, outside 2 to 4 | 0.640026 | 0 | 9, 11 | 332 |
| ss | ab7a6cb | 4.57041, outside 2 to 4 | 0.640026 | 0 | 9, 11 | 287 |

## Known answers

| check (tests/test_model.py) | expected | model |
|---|---|---|
| continuous type-II loop, Icp·Kvco = 200 µA × 150 MHz/V, N 32, R1 15 kΩ, C1 44 pF, C2 1.0 pF | 2.959 MHz, 0.724 dB, 72.4° by brute force on the s-domain loop (the architecture's 2.95 MHz, 0.7 dB, 72°) | 2.959 MHz, 0.724 dB, 72.4° with T/100 and no delay |
| the same loop sampled at 8 ns | slightly wider than the continuous loop, more so with delay | 2.986 MHz without delay, 3.024 MHz, 0.731 dB and 71.5° with 1 ns |
| loop gain 0.75, 1.22 and 2 times nominal, T/100 | continuous loop | within 0.5 % |
| 100 ps phase step, either sign | step response of 1/(1 + L) | within 0.3 fs over 400 cycles |
| 2 fC at zero error, Icp 200 µA | 10 ps static offset | 10.000 ps |

## Design notes

The stopped-reference case first let vctrl climb back to 0.1 V after it reached 0 V. The pump's current was simply clipped at the rail, so C1 discharged into C2 between feedback edges. A pump pushing against a rail now holds vctrl there and lets C1 discharge through R1.

The detector delay was first read from the pump's current reaching half its plateau. The pump's switching spikes (+320 µA and −255 µA for about 50 ps at tt) crossed that level early, and a pump under revision responded over about a nanosecond, which the bench then counted as loop delay. The pump's own response is already in its pulsed charge, so the bench now takes the detector's delay alone, from the feedback pin to the rise of the down output, with the pump as its load.

At ss_cold the load on vctrl first stopped the bench, because its capacitance varied by 22 % over 0.1 to 10 MHz (loop bench, `make loop-params CORNER=ss_cold`, schematic, kit spinit, with the pump as it stood before its 800 Ω output filter). Split runs showed the oscillator's share flat at 0.452 pF, while the idle pump's output admittance has a sharp resonance near 10 MHz (0.455 pF there against 0.713 pF below) and a small negative conductance from 80 kHz to 5 MHz (−0.2 µS at 5 MHz). That is a property of the pump at this corner, probably its replica amplifier's loop, and not something the model can follow. The bench now takes the median over the band and logs any point that departs from it by more than 10 %. With the pump at commit 89b5645 no point departs that far at ss_cold.

The nominal parameters first put higher band codes higher in frequency. The bank switches in capacitance, so a higher code is lower in frequency, as the oscillator bench and the controller's search assume, and the nominal set now does the same.

The pump-code table of model/calibration.py, whose thresholds rtl/pll_ctrl_pump_table.sv repeats, takes the force step as 0.2 V (FORCE_STEP). Since the force voltages' span comes from the blended bias current (commit 14eb9bf) the step is 180.1 mV at tt and 27 °C, 161.1 mV at -40 °C and 207.4 mV at 125 °C (bias block bench). The table was kept and the span resistor chosen so that the codes it gives land inside the loop-gain window at every band-hold case (band and pump code notes); FORCE_STEP is the table's assumption and not a measured span. The oscillator bench (benches/vco.py) still measures Kvco between fixed force voltages, 0.65, 0.85 and 1.05 V scaled by the supply, not the bias block's, so its kvco_min and kvco_max are slopes over a fixed 0.2 V step.
