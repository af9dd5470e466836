# Control logic

pll_ctrl (rtl/) is synthesisable SystemVerilog, one module a file, with no delays, initial blocks or latches. It runs on clk, the reference divided by two (62.5 MHz), with an asynchronous active-low reset that is released synchronously in each clock domain. The divided oscillator clk_fb (125 MHz nominal, at most 150 MHz) clocks a 16-bit Gray counter and the reference watchdog. The enables and force_sel are flop outputs, and band, icp and the trims pass from flops through the register overrides' multiplexers.

| module | function |
|---|---|
| pll_ctrl | top level, register overrides on the outputs, watchdog gating of locked and ready |
| pll_ctrl_sequencer | start-up sequence, bank search, Kvco count, acquisition timeout, recalibration |
| pll_ctrl_pump_table | pump code from the Kvco count difference, and the loop-gain window |
| pll_ctrl_slip_detector | accumulated cycle slips, lock and loss of lock |
| pll_ctrl_duty_trim | successive approximation of one trim code, then its background tracking (the duty trims i, q, ib and qb, and the Q delay trim) |
| pll_ctrl_registers | register block |
| pll_ctrl_fb_counter | feedback edge counter in the clk_fb domain, read in the clk domain |
| pll_ctrl_watchdog | detects a stopped clk from the clk_fb domain |
| pll_ctrl_reset_sync, pll_ctrl_sync2 | reset synchroniser and two-flop synchroniser |

## Ports

The ports of pll_ctrl are listed in the datasheet (Control logic).

## Clock-domain crossings

| signal | from | to | scheme |
|---|---|---|---|
| feedback count | clk_fb | clk | Gray count straight from a flop, two-flop synchroniser, converted back to binary into a register |
| heartbeat (clk toggle) | clk | clk_fb | two-flop synchroniser for a level |
| watchdog flag | clk_fb | clk | two-flop synchroniser for a level |
| dc_hi_i, dc_hi_q, dc_hi_ib, dc_hi_qb | sensor | clk | two-flop synchronisers for levels |
| quad_hi | sensor | clk | two-flop synchroniser for a level |
| rst_n | pad | clk, clk_fb | asserted asynchronously, released through two flops in each domain |

The watchdog flag also gates the locked and ready outputs directly, without a synchroniser, because clk has stopped when it matters. The STATUS register reads locked and ready gated by the synchronised flag instead, so that reg_rdata has no path from clk_fb. The converted feedback count is registered before the sequencer uses it, which delays every window count and slip sum by the same clk cycle. Without that register the conversion and the window decisions left -1.804 ns of setup slack at the slow corner (flow notes).

## Sequence

| state | code | force_en, force_sel | cp_en | length |
|---|---|---|---|---|
| bias settling | 1 | 1, mid | 0 | 256 cycles |
| bank search | 2 | 1, mid | 0 | five windows of 16 + 1024 cycles |
| neighbour band | 3 | 1, mid | 0 | one window of 16 + 1024 cycles |
| Kvco, mid voltage | 4 | 1, mid | 0 | 16 + 4096 cycles |
| Kvco, lock side | 5 | 1, low or high | 0 | 16 + 4096 cycles |
| pump code | 6 | 1, mid | 0 | 1 cycle |
| return to mid | 7 | 1, mid | 0 | 256 cycles |
| acquisition | 8 | 0 | 1 | until lock, at most 32 windows of 256 cycles |
| duty trim | 9 | 0 | 1 | 5 bits of 64 cycles, until all four trims are done |
| quadrature trim | 12 | 0 | 1 | 1 + 5 bits of 64 cycles (321 cycles) |
| ready | 10 | 0 | 1 | until loss of lock, every trim tracking while TRACK is set |
| calibration failed | 11 | 1, mid | 0 | until reset or restart |

The quadrature trim was given code 12, so that ready and calibration failed keep codes 10 and 11. With the manual trim bit set, acquisition goes straight to ready and neither trim state runs, and a manual trim bit set during either trim state ends it in ready. A manual trim bit that falls in ready clears ready and runs the duty trim and quadrature trim states again, after which ready rises. Lock, the band and the pump code are kept, and the recalibration count does not change. bias_en is high from the first cycle after reset. The 16 cycles before each counting window let the band or the force voltage settle and cover the synchroniser's latency. The return to the mid force voltage before acquisition brings C1 back from the side voltage of the Kvco count, so that the pump starts near the lock point.

## Bank search

vctrl is held at the mid force voltage with the pump off. Each window counts feedback edges over 1024 cycles, and the target is 2048 (4.0 GHz). The search starts at band 16 and decides one bit a window from the top. A bit is kept while the count is 2048 or more, because a higher code lowers the frequency. The last trial and its neighbour across the target (one code up if the last trial was kept, one down if not) then straddle 4.0 GHz, and the sixth window counts that neighbour. The nearer of the two counts wins, and a tie keeps the last trial. When every trial is kept the search ends on band 31 without a sixth window.

Calibration fails (fail cause bit 1) when the chosen count lies more than 16 counts (31 MHz) from 2048. Any window without a feedback edge fails it at once (bit 0).

## Kvco count and pump code

The chosen band is counted for 4096 cycles at the mid force voltage. A count below 8192 puts the lock point above the mid voltage, so the second 4096-cycle count is taken at the high force voltage, and otherwise at the low one. The difference d is taken in the direction of rising frequency, so a curve that falls with vctrl gives a negative d. A force step of 0.2 V at 150 MHz/V gives d = 61.44, and d × 2.44 MHz/V is the chord's slope.

The pump code is the one whose Icp·d lies nearest 200 µA × 61.44, i.e. Icp·Kvco nearest 200 µA × 150 MHz/V. The table holds the smallest d that each code serves, and the lowest code whose bound d meets is applied. d from 25 to 249 keeps Icp·Kvco within -25 % to +22 % of nominal. Outside that range calibration fails (bit 2) and the code is never clamped.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| smallest d | 190 | 164 | 145 | 130 | 118 | 107 | 99 | 92 | 85 | 80 | 75 | 71 | 67 | 64 | 60 | 58 |

| code | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| smallest d | 55 | 53 | 51 | 49 | 47 | 45 | 44 | 42 | 41 | 40 | 38 | 37 | 36 | 35 | 34 | 25 |

model/calibration.py computes the same table and window from these rules, and tests/test_calibration.py compares them with the case statement and localparams of pll_ctrl_pump_table.sv.

## Lock and loss of lock

From acquisition on, every cycle adds the feedback edges of that cycle less two to a slip sum. Lock is declared when the sum stays within ±1 for 4096 consecutive cycles (16 windows of 256 cycles, an offset below 0.5 MHz at the oscillator). A cycle that takes it outside ±1 restarts the count from zero with the sum taken as the new reference. Once locked, a sum outside ±2 is a loss of lock. The ±1 absorbs the synchroniser, which sees a feedback edge that coincides with clk either in that cycle or in the next. An increment above 15 edges in one cycle, as after a stopped clk, saturates at 15 and so reads as a loss.

Acquisition that has not locked within 32 windows (8192 cycles) tries the neighbouring band once, on the side where the band search's count lay from the target, with a new Kvco count. A second timeout raises cal_fail (bit 3). A loss of lock, or the watchdog's flag, during the duty or quadrature trim or in ready clears locked and ready and starts a new bank search. The fourth loss of lock in a row raises cal_fail (bit 4) instead, after three recalibrations. The count of recalibrations is cleared after 65536 cycles (1.05 ms) in ready.

## Reference watchdog

A heartbeat flop toggles on every clk cycle and is synchronised into clk_fb. When it has not changed for 32 feedback cycles, the watchdog's flag clears locked and ready at the outputs. When clk comes back, the sequencer sees the flag or the jump of the feedback count and recalibrates.

## Duty trim

The outputs out and outb of the I and Q channels each have their own sensor and trim, because one code cannot hold both outputs of a channel within 49 to 51 %. The four trims (i, q, ib, qb) run at once after lock, and the duty trim state ends when all four are done. Each trim starts at code 16 and decides one bit a step from the top, from its own sensor only. A step holds its trial code for 64 cycles and takes the majority of the synchronised sensor decision over its last three cycles. A majority above 50 % clears the trial bit. The result is the highest code whose duty cycle the sensor reads at or below 50 %.

The duty trims hold their codes during the quadrature trim, so that the Q search sees fixed rising edges.

## Quadrature trim

The quadrature sensor's decision quad_hi is high when Q lies nearer IB than I, that is when Q is late, and a higher qtrim code adds delay to Q. The search begins when all four duty trims are done, because the present corrector moves each output's rising edge with its duty code (the architecture, Beyond the specification). It is a fifth instance of pll_ctrl_duty_trim (quad_trim) on the synchronised quad_hi, so it follows the duty trims' rules: from code 16, one bit a 64-cycle step from bit 4 down, the trial bit cleared when the majority of the step's last three samples reads Q late. The result is the highest code at which the sensor reads Q not late, and the state lasts 321 cycles (5.1 µs).

A search that ends on code 0 or 31 sets bit 0 of TRIM_STATUS. At 0 the sensor still read Q late at code 1, and at 31 it still read Q early at code 31, so the balance may lie outside the trim's range. The flag does not stop the sequence. Ready rises as after any other search, with qtrim at the end code, because lock and the duty trims are not affected and the end code is the nearest that the trim reaches.

## Background tracking

At a fixed code the duty cycle drifts with the die's temperature by about 0.015 % per °C, so a code found cold leaves the 49 to 51 % window after 40 to 60 °C of warming (the architecture, Trims that follow the die's temperature). In ready every trim therefore keeps following its sensor. Each instance of pll_ctrl_duty_trim keeps running 64-cycle steps after its search and takes the same majority of the last three samples of each step. It moves its code by one only when the majorities of two successive steps agree: down on two highs (duty above 50 %, or Q late) and up on two lows. The history is kept across a move, so a sustained error moves a code once every step, and the tracking rate is at most one code per 64 cycles (0.98 codes/µs at 62.5 MHz). A code changes at the end of a step, 61 cycles before the next step's first sample.

Tracking is enabled by bit 4 of CONTROL (TRACK), which is 0 after reset. With the present corrector and Q delay trim a code that changes while the clocks run can leave a runt pulse at the outputs, down to 31.7 % of the period at ss_cold (output-path notes, Code changes while the clocks run), because the five code bits reach their banks at different times. Tracking therefore stays off until the codes reach the blocks through a register that loads them between output edges. With TRACK clear the searched codes hold as before, and the sequence is otherwise the same.

A trim in balance does not rest on one code. With a noise-free sensor it alternates between the highest code that reads low and the next, two steps on each, so its duty moves by one code's step around 50 %. In the trim table of tests/cases/duty_temperature.json (corrector schematic at tt and ff, 1.71 V) a step is 0.09 to 0.4 % of duty from code 8 to code 27 and grows towards the ends, to 0.3 to 0.9 % from code 4 to 8 and from 27 to 29, 0.7 to 3.5 % from code 0 to 4, and 1.0 to 2.4 % from code 29 to 31. Only a trim that balances on a step above 1 % can dither out of 49 to 51 %. Every such toggle is a code change while the clocks run, about one every two steps (142 to 153 changes in 300 steps in the dither case), so the code register is needed before TRACK is set in a product.

Tracking runs only in the ready state, only after the search and only while TRACK is set. It stops while the manual trim bit is set, and the searches then start again when the bit falls, because the codes that the trims held no longer match the sensors. The register overrides keep the set registers on the trim outputs for one cycle after the bit falls, so that ready has fallen before the searched codes take over.

A code saturates at 0 and 31. A step whose agreed decision asks past the end sets that trim's bit of TRIM_STATUS, and so does a search that ends on 0 or 31. The bit clears when the code moves off the end, or when a restart, a recalibration or the manual trim bit stops the trim. A bit that stays set therefore means that the balance lies beyond that trim's range. Nothing else in the sequence acts on it.

## Registers

The register map is in the datasheet (Control logic, Registers). TRIM_STATUS (0x16) reads one end bit for every trim, bits 7 to 5 reading 0.

| bit | trim |
|---|---|
| 0 | Q delay trim (qtrim) |
| 1 | trim_i |
| 2 | trim_q |
| 3 | trim_ib |
| 4 | trim_qb |

## Verification

`make logic` (or `python3 tb/run.py`) is the sign-off bench logic. It builds the cocotb bench (tb/test_pll_ctrl.py on Icarus, with tb/pll_ctrl_tb.sv and tb/harness.py) and the reset test (tb/reset_test.sv) under $SIGNOFF_DIR/logic, or build/logic outside signoff. It prints `failures = N`, the cases of the bench that failed or did not run, and `unknown_outputs = N`, the output ports that the reset test found unknown at any of its checks. Each case's result and the CPU seconds go to stderr. A simulation that cannot be built or does not finish ends the bench with a non-zero exit.

The bench generates the reference as the plant's periods (model.plant.Plant), clk as the reference divided by two, and clk_fb edges at the times that the plant returns. The plant's inputs are set from the controller's outputs after every rising clk, and dc_hi_i, dc_hi_q, dc_hi_ib and dc_hi_qb from the plant's duty sensors, one for each output. A cold start counts as locked when ready has risen and, 2000 cycles later, locked and ready are still high and the plant's phase error is within 50 ps. At ready, all four trims must equal the code that the successive approximation reaches against the plant's duty sensor of that output, and qtrim the code that it reaches against the quadrature sensor below. After the 2000 cycles each code must lie within one code of that result, because tracking then alternates a balanced code with its neighbour. Once any file tests/cases/loop_params_<corner>.json exists, there is a cold start for each of the five corners, and a missing file fails its case. Three more cold starts use sets derived from the architecture, which reach both ends of the Kvco that the pump table serves. All have band 16 at 4.0 GHz at 0.85 V, shifted as given: nominal (28 MHz steps, 150 MHz/V), slow_derived (31 MHz steps, 117 MHz/V, 100 MHz lower) and fast_derived (25 MHz steps, 443 MHz/V, 150 MHz higher). Their duty sensors are set so that no trim ends on 16 and no two trims end on the same code.

The plant has no quadrature sensor, so the harness models one (QuadratureSensor in tb/harness.py). Q lies skew = s0 + (qtrim − 16) × 0.5 ps behind the midpoint of I and IB, and quad_hi is high while the skew, plus Gaussian noise from a fixed seed where a case asks for it, is above zero. The corner files carry no skew (s0 = 0), so their cold starts end on qtrim 16. The derived sets nominal, slow_derived and fast_derived take s0 = 1.3, -2.8 and 4.6 ps, which end on 13, 21 and 6. The quadrature cases set the manual band 16 and pump code 14, so that each calibration skips the band search and the Kvco count, and restart the controller (CONTROL bit 3) for each new s0. Their sensor adds 0.1 ps rms of noise (seed 7), and every s0 puts the balance midway between two codes, at least 0.25 ps from any trial.

The tracking cases give the harness a die temperature and their own duty sensors (DutySensor in tb/harness.py), which the controller's trim outputs drive in place of the plant's fixed-duty sensors. The temperature cases read each output's duty from the trim table tests/cases/duty_temperature.json (model.trims.TrimTable, row out for i and q and outb for ib and qb) at the die temperature, plus an offset of each output's own (i -0.2 %, q +0.9 %, ib -1.2 %, qb +1.9 %), so that the four trims sit on four codes. Their Q skew is s0 = 1.3 ps plus the table's change of Q delay from code 16 at that temperature, because the I path's delay trim stays at 16. A missing or unreadable table fails both temperature cases. trim_end_status gives its own sensors the nominal set's figures, so that it can shift them in ready, and every case that existed before tracking keeps the plant's fixed-duty sensors and its expected codes. The dither case puts every balance exactly on a code (duty 50 % at trim_i 16, trim_q 12, trim_ib 19 and trim_qb 22 with 0.4 % a code, Q skew 0 at qtrim 19), where only the noise decides: 0.1 % rms on each duty sensor and 0.1 ps rms on the quadrature sensor, seed 7.

| case | set-up | passes when |
|---|---|---|
| coldstart_<set> | each parameter set | ready, locked, within 50 ps, duty trims and qtrim as expected at ready and 2000 cycles later (TRACK clear) |
| cal_fail_no_band_in_reach | every band 600 MHz above its curve | cal_fail with cause bit 1, never locked |
| cal_fail_no_feedback | no clk_fb edge | cal_fail with cause bit 0 |
| offset_3p4mhz_no_lock | oscillator 3.4 MHz above 4.0 GHz, pump dead | the first acquisition times out without lock |
| drift_loses_lock | band 16 locks at 0.863 V and stops tuning 9.5 MHz lower, 0.2 MHz/µs of rising drift from 2000 cycles after ready | locked and ready fall within 320 µs, less than 10 MHz off |
| band_out_of_reach_15mhz | bands 58 MHz apart that tune ±14 MHz, 4.0 GHz midway | cal_fail with cause bit 3, never locked |
| pump_disabled | pump dead, oscillator 10 MHz above its curve | cal_fail with cause bit 3, never locked |
| reference_stop_watchdog | reference and clk stopped in ready | locked and ready fall 32 to 40 feedback edges after the last rising clk, and a recalibration follows the restart |
| band_step_nearer_neighbour | 4.0 GHz 60 % of a step below band 16 | band 17, ready and locked |
| kvco_sets_pump_code | Kvco 406 to 55 MHz/V along vctrl, lock point above the mid voltage | the code of the high side's count (±1 count), Icp·Kvco at the lock point within -25 % to +22 % |
| recalibration_limit | manual band and code, four feedback edges dropped in ready, four times | cal_fail with cause bit 4 after three recalibrations |
| duty_trim | cold start on the nominal set | all four searches done at ready, the four codes on the outputs and in the read-back registers before the first tracking step, and the four set registers on the outputs under the manual trim bit |
| registers | identification, read back, unused addresses, manual band | the values written, 16 from the IB, QB and Q delay set registers after reset, and 0 from addresses 0xF, 0x17 and 0x1F |
| quad_trim_search | s0 = -5.25, -1.75, 0.25, 2.25 and 6.75 ps, one calibration each | states 8, 9, 12 and 10 in that order, qtrim and QTRIM at the noise-free code, TRIM_STATUS 0, duty trims as expected |
| quad_trim_out_of_range | s0 = 9 ps, then -9 ps, then 2.25 ps | qtrim 0, then 31, each with TRIM_STATUS 1, no fail cause, and ready and locked 2000 cycles later, then code 11 with TRIM_STATUS 0 |
| quad_trim_manual | s0 = 2.25 ps, QTRIM_SET 27 | searched code 11, QTRIM_SET ignored without the manual trim bit, 27 on qtrim and at QTRIM with it, and once the bit falls ready low, then ready with the searched code 11 |
| track_temperature_tt, track_temperature_ff | manual band and pump code, TRACK set, search at -40 °C on the table's tt or ff rows, then 240 steps of 64 cycles up to 125 °C and 240 back | the searched codes at -40 °C on four different duty codes, then at every rising clk ready high and every output's duty within 49 to 51 % |
| track_dither | TRACK set, balances on codes, noisy sensors, 300 steps of 64 cycles after ready | every code within one code of its balance, ready high |
| manual_trim_handover | set registers 3, 29, 7, 24 and QTRIM_SET 27, manual trim bit from reset, cleared, set again in ready and cleared again | states 8 then 10 with the set codes, after each fall ready low and states 9, 12, 10 with the searched codes, ready held and the set codes applied when the bit is set in ready, and no trim on 16 at any rising clk with ready high |
| trim_end_status | TRACK set, nominal duty sensors, then trim_i's duty 8 % lower and trim_qb's 8 % higher in ready, then a restart, then the sensors restored and a restart | trim_i at 31 and trim_qb at 0 for 32 steps with ready high and TRIM_STATUS 0x12, TRIM_STATUS 0 during the next search and 0x12 after it, then the searched codes and TRIM_STATUS 0 |
| tracking_off_at_reset | nominal duty sensors, TRACK clear, then every duty sensor 3 % higher for 16 steps, then TRACK set for 4 steps | CONTROL reads 0x03, every code on its searched value while TRACK is clear, every duty code lower once it is set, ready high |

| output | sensor at code 16 | change a code | code reached |
|---|---|---|---|
| I | 47.3 % | 0.40 % | 22 |
| Q | 52.1 % | 0.38 % | 10 |
| IB | 50.9 % | 0.42 % | 13 |
| QB | 48.5 % | 0.36 % | 20 |

The corner files of tests/cases give every output 50.0 % and 0.4 % a code, the model's default, because the loop bench does not measure the duty cycle. Their cold starts therefore end on 16 for every trim.

tb/coldstart.py gives `run_coldstart(params_path, workdir, seed=1)` to the loop bench. It runs tb/test_coldstart.py from reset until ready, cal_fail or 50000 cycles, then 2000 cycles more after ready, and returns ready, locked, cal_fail, band, icp, qtrim, the plant's phase error and the cycle count. Its quadrature sensor has no skew, so qtrim ends on 16. The seed moves the release of reset by up to seven reference periods.

The fault tests/faults/kvco_wrong_side.patch inverts the comparison that picks the side of the Kvco count. In a patched copy the bench printed `failures = 2` against 0 without the patch. kvco_sets_pump_code failed on the pump code, and drift_loses_lock ended in cal_fail because the low side's chord of its curve is flat. The other cases passed.

## Results

The figures below come from `python3 tb/run.py` outside signoff on the RTL, bench, model and corner files of commit 14e4a58, the first with four trims. The run printed `failures = 0` and `unknown_outputs = 0` in 117 CPU seconds, with all 20 cases passing. `signoff sim signoff/txpll.toml logic` was not run at this commit.

| cold start | band | pump code | vctrl | phase error | Icp·Kvco at the lock point |
|---|---|---|---|---|---|
| tt | 15 | 6 | 0.889 V | -2.0 ps | 0.98 of nominal |
| ss | 9 | 11 | 0.827 V | 6.2 ps | 0.95 of nominal |
| ff | 22 | 5 | 0.877 V | 0.6 ps | 1.01 of nominal |
| ss_cold | 9 | 4 | 0.831 V | -4.7 ps | 0.91 of nominal |
| ff_hot | 23 | 6 | 0.785 V | 12.5 ps | 0.79 of nominal |

Icp·Kvco is the model's pump current at the code times its local slope at the band's lock voltage. The table of pll_ctrl_pump_table assumes Icp = 60 µA + 10 µA × code, while the corner files give 0.72 to 1.18 of that at codes 0 and 31 (47.3 µA and 267.6 µA at ss), and that error passes straight into Icp·Kvco.

| figure | value | run |
|---|---|---|
| duty trim | i 22, q 10, ib 13, qb 20, as expected from the plant's sensors | same run |
| watchdog | locked and ready cleared 35 feedback edges after the last rising clk | same run |
| drift | lock lost 79 µs after the drift began, 6.2 MHz off | same run |
| Kvco case | code 20, Icp·Kvco 1.08 of nominal at the lock point (the low side's chord would give 0.63) | same run |
| cold starts on the derived sets nominal, slow_derived, fast_derived | band 16, 13, 22, code 14, 20, 1, all within 1 ps, ready after about 19400 cycles | same run |
| fault kvco_wrong_side | failures = 2 (drift_loses_lock, kvco_sets_pump_code), 116 CPU seconds | tb/run.py on a patched copy of commit 14e4a58 |
| reset test with trim_qb forced unknown | unknown_outputs = 1 | reset test alone on a patched copy of commit 14e4a58, not kept |

The synthesis check `read_slang` and `synth -noabc` in Yosys found no latch at commit 14e4a58.

From commit 7cf6096 the sequencer starts the bank search from one task (start_band_search), after bias settling and on a recalibration alike. A Yosys equivalence check of that sequencer against the one of its parent commit 3f0c61d (`read_slang`, `equiv_make`, `equiv_simple` and `equiv_induct` over five cycles) proved all 264 equivalence cells. `python3 tb/run.py` outside signoff on commit 7cf6096 printed `failures = 0` and `unknown_outputs = 0` in 228.8 CPU seconds, with all 20 cases passing, as the clean-clone sign-off run at commit 3a2895c had (logic_bench 0, logic_reset 0). The flow's synthesis of the same commit holds no latch cell (flow notes, run 7).

The quadrature trim was first run on the working tree on 60ef0c7. `python3 tb/run.py` outside signoff printed `failures = 0` and `unknown_outputs = 0` in 184.4 CPU seconds, with all 23 cases passing. Two earlier runs of the same RTL and cases took 167.3 and 152.3 CPU seconds on the shared machine. The cold starts of the corner files and the derived sets, the duty trims and the watchdog, drift and Kvco figures equal those above. The quadrature state adds 321 cycles (5.1 µs) to every calibration.

| figure | value | run |
|---|---|---|
| quadrature search, s0 = -5.25, -1.75, 0.25, 2.25 and 6.75 ps | qtrim 26, 19, 15, 11 and 2, each the noise-free code, TRIM_STATUS 0 | same run |
| quadrature out of range, s0 = 9 and -9 ps | qtrim 0 and 31, each with TRIM_STATUS 1, ready and locked, no fail cause | same run |
| qtrim of the cold starts | 16 on every corner file, 13, 21 and 6 on nominal, slow_derived and fast_derived | same run |
| run_coldstart on tests/cases/loop_params_tt.json | ready and locked, band 15, code 6, qtrim 16, -2.0 ps after 21753 cycles | tb/coldstart.py on the same tree |
| quadrature state skipped (trim_done leads to ready) | coldstart_nominal, quad_trim_search, quad_trim_out_of_range and quad_trim_manual failed | those four cases on a patched copy of the same tree, not kept |
| end flag tied to 0 | quad_trim_out_of_range failed (no end flag at 9 ps) | that case on a patched copy of the same tree, not kept |
| fault kvco_wrong_side | the patch still applies, 8 lines lower (`patch --dry-run`), the fault not rerun | same tree |
| Yosys `read_slang` and `synth -noabc` | no latch, 430 flip-flops | same tree |
| flow bench, routed and extracted | setup slack 0.743 ns slow, 2.067 ns fast, hold slack 0.336 ns slow, 0.099 ns fast, 0 router violations, 608 CPU seconds | `python3 benches/flow.py` on the same tree, outside signoff |

quad_hi is listed with the duty sensor decisions among the asynchronous inputs of flow/pll_ctrl.sdc, so it keeps their 4.0 ns bound and the flow's check_setup finds no unconstrained input. `signoff sim signoff/txpll.toml logic` was not run on this tree.

Background tracking was first run on the working tree on c14284a, with the trim table and model.trims as committed in 847b367 and the control logic and bench changes uncommitted. `python3 tb/run.py` outside signoff, pinned to two cores, printed `failures = 0` and `unknown_outputs = 0` in 239.8 CPU seconds, with all 28 cases passing. The 23 cases before the change took 172.0 CPU seconds in the same hour, on a copy of the tree taken before it. The figures come from the model and the trim table, which was made from schematic runs. The cold starts, the duty trim, watchdog, drift and Kvco figures and the quadrature searches at ready equal those above, and 2000 cycles after ready each qtrim had moved one code up (17 on the corner files, 14, 22 and 7 on the derived sets), the alternation of a balanced code.

| figure | value | run |
|---|---|---|
| tracking rate | at most one code per 64 cycles, 0.98 codes/µs; trim_qb moved 20 codes in 21.46 µs (0.93 codes/µs) in trim_end_status | same run |
| temperature ramp, tt table | duty i 49.71 to 50.32 %, q 49.77 to 50.23 %, ib 49.66 to 50.70 %, qb 49.54 to 50.37 %, worst 50.70 % on ib; codes i 14 to 26, q 8 to 20, ib 20 to 28, qb 5 to 11, qtrim 13 to 14; ready high throughout | same run |
| temperature ramp, ff table | duty i 49.70 to 50.52 %, q 49.24 to 50.47 %, ib 49.52 to 50.51 %, qb 49.05 to 50.75 %, worst 49.05 % on qb; codes i 6 to 28, q 3 to 22, ib 10 to 29, qb 2 to 12, qtrim 13 to 14; ready high throughout | same run |
| dither, 300 steps | every code within one of its balance (i 15 to 17, q 11 to 13, ib 18 to 20, qb 21 to 23, qtrim 18 to 20), 142 to 153 changes a trim | same run |
| end status | trim_i held 31 and trim_qb 0, TRIM_STATUS 0x12, 0 during the restarted search | same run |
| fault kvco_wrong_side | the patch applies after its hunk was moved 10 lines down, and the bench printed failures = 2 (drift_loses_lock, kvco_sets_pump_code) in 226.9 CPU seconds | tb/run.py on a patched copy of the same tree |
| Yosys `read_slang` and `synth -noabc` | no latch, 446 flip-flops | same tree |
| flow bench, routed and extracted | setup slack 0.465 ns slow, 1.922 ns fast, hold slack 0.376 ns slow, 0.104 ns fast, 0 router violations, no latch cell and 446 flip-flops in its synthesis, 830 CPU seconds (490 s wall) | `python3 benches/flow.py` on the same tree, outside signoff |

The worst duty of the ff ramp, 49.05 % on qb, is the dither across codes 2 and 3, where a step of the ff table is 0.9 to 1.0 % of duty. qb's offset of +1.9 % puts its balance there at the hot end. `signoff sim signoff/txpll.toml logic` was not run on this tree.

TRACK was then added to CONTROL, with tracking off after reset, and the case tracking_off_at_reset with it. The cold starts again require the searched codes 2000 cycles after ready. `python3 tb/run.py` outside signoff on that tree printed `failures = 0` and `unknown_outputs = 0` in 213.2 CPU seconds, with all 29 cases passing, and Yosys `read_slang` and `synth -noabc` found no latch and 447 flip-flops. The flow bench was not rerun for the one added flip-flop.

The trim table was then made again from the corrector with its wider output inverter (commit 9710ad0). `python3 tb/run.py` outside signoff on that tree, pinned to two cores, printed `failures = 0` and `unknown_outputs = 0` in 253.2 CPU seconds, with all 29 cases passing. Only the cases on the trim table moved:

| figure | value |
|---|---|
| temperature ramp, tt table | duty i 49.87 to 50.11 %, q 49.74 to 50.25 %, ib 49.82 to 50.14 %, qb 49.64 to 50.24 %, worst 49.64 % on qb; codes i 14 to 15, q 8 to 10, ib 19 to 21, qb 5 to 6, qtrim 13 to 14; ready high throughout |
| temperature ramp, ff table | duty i 49.79 to 50.18 %, q 49.49 to 50.38 %, ib 49.85 to 50.19 %, qb 49.14 to 50.65 %, worst 49.14 % on qb; codes i 8 to 18, q 4 to 10, ib 13 to 24, qb 3 to 6, qtrim 13 to 14; ready high throughout |
| dither, 300 steps | every code within one of its balance (i 15 to 17, q 11 to 13, ib 18 to 20, qb 21 to 23, qtrim 18 to 20), 142 to 153 changes a trim |

The ramps' codes move less than on the earlier table, because at code 16 the new table drifts by 0.001 % per °C at tt and 0.007 to 0.008 % per °C at ff (model notes, Trim table). The worst ff figure is again qb, whose offset in the bench puts its balance on codes 3 to 6, where a step of the ff table is 0.4 to 1.0 % of duty.

## Failures met and fixes

- The first bench cycles read unknown outputs until the first clk edge, because the testbench declared rst_n low from time 0 and the asynchronous reset never saw a falling edge. rst_n now starts high in the testbench and falls under the bench's control. In the chip the reset input must fall after power-up for the same reason.
- The reset test first ran with a time unit of 1 s, because the RTL has no timescale directive and Icarus then takes its default. The test is compiled with a timescale of 1 ps from a command file, as the cocotb build is.
- Icarus rejects an enum state assigned from a conditional expression without a cast. The sequencer picks the state after the band search in a small combinational block instead.
- The model's first nominal set put higher band codes higher in frequency, against the bank. With the bands in that order the band search ends on band 31 with cal_fail (run_coldstart on the architecture set with its bands reversed). The bench builds its derived sets from the architecture's values itself, and the model's nominal set has been corrected since.
- The first run of manual_trim_handover lost the first register write after reset, because the reset synchroniser had not yet released the register block. Earlier cases hid this by writing a reset value first. The case now runs eight reference periods after reset before it writes.
