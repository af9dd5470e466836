# Output path design notes

The output path takes the buffered 4 GHz oscillator through the CML quadrature divider (qdiv) into a CML-to-CMOS converter (c2c), a duty-cycle corrector (dcc) and a duty sensor (dsense) on each of the I and Q channels. Every figure comes from the schematic with estimated wire loads, simulated by the block benches in benches/blocks with `make block BLOCK=<name> CORNER=<corner>` or by the corrector bench benches/dcc.py on the assembled path.

## Design

qdiv is a master-slave pair of CML latches with res_high_po_5p73 loads of about 530 Ω at tt. The clock is AC coupled through 300 fF MIM capacitors onto the gates of the tail devices. A 20 kΩ resistor biases each clock gate from the ib_div diode (2.27 by 0.21 µm), so each 17 by 0.21 µm tail carries 7.5 times the diode current (375 µA at tt) with no clock. A conventional tail below a clock pair was not used, because with a 0.7 V threshold and the clock common mode near vdd-0.3 V the clock pair would sit in triode. The track pairs are 10 µm and the hold pairs 24 µm. The wide hold pairs run at low overdrive, so each latch keeps a regeneration gain (gm of a hold device times the load) of 1.2 or more at the hot, low-resistance crossings where the first design stopped dividing. The master gives I and the slave Q, so Q lags I by a quarter of the output period. Every device wider than 5 µm is split into fingers of 2.5 to 4.25 µm. The tails' area and the loads' width were doubled for matching (quadrature notes, Sizing for matching).

c2c is an nFET pair with a tail mirrored eight times from ib_c2c and 3 kΩ loads, AC coupled into two inverters that are held at their own trip point by 40 kΩ feedback resistors. Two inverter stages with cross-coupled keepers follow. out follows inp.

dcc has one path from in to out and a mirror path from inb to outb. Each path has an input inverter, a trim stage whose nFET is starved by a footer bank and whose pFET is starved by a header bank, a third inverter and the output inverter. trim[4:0] sets path a and trimb[4:0] sets path b, each in offset binary with 16 as the neutral code, and each code raises the duty cycle of its own output. No keepers tie the paths together, so each code moves its own output alone (see the failures below). The output inverter, a 7.5 µm nFET and a 17.25 µm pFET, drives one serializer clock input (a kit inverter of 4 µm and 8 µm) with 25 fF of wire and the quadrature sensor's gates.

dsense averages the output through two RC sections of 100 kΩ and 300 fF (30 ns each). The reference, 0.25 % of vdd below mid-supply, comes from a divider of four 100 kΩ units (the upper two 404 µm long, the lower two 400 µm) followed by the same RC section as the averager, so both sides see the same source resistance. It allows for the outputs' mean lying 0.2 to 0.55 % below their duty cycle over the corners, less the half step by which the search ends below its balance on average (Failures met and fixes, Trimmed outputs low at ff_hot). The divider units are 1.41 µm wide, 16 times the area of the averager's, because their ratio sets the reference. A resistively loaded nFET preamplifier (32 µm by 4 µm pair, 120 kΩ loads, 10 µA tail from a 200 kΩ bias resistor) drives a clocked latch that evaluates while clk is high. Each latch output drives an inverter, and the two inverters set a NOR set-reset latch that holds the decision through the precharge. hi is 1 when the average of out is above the reference. Every one of the four outputs (clk_i, clk_ib, clk_q, clk_qb) has its own sensor, so all four carry the same load.

## Ports

| block | ports, in order |
|---|---|
| qdiv | cp cn ip in qp qn ib_div vdd vss |
| c2c | inp inn out outb ib_c2c vdd vss |
| dcc | in inb trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 out outb vdd vss |
| dsense | out clk hi vdd vss |

## Results

The benches feed ib_div with 50 µA and ib_c2c with 25 µA at every corner, so the currents do not follow res_high_po as the bias block makes them. Power counts the bias current. The dcc figures include the charging of its output loads (a kit inverter of 4 µm and 8 µm plus 25 fF on each output). The figures below come from one run of each block bench at each corner on the netlists of commit 9f848c2, `make block BLOCK=<bench> CORNER=<corner>` with the kit's ngspice settings. Those netlists are of the earlier design: the quadrature divider had 12 × 0.15 µm tails, res_high_po_2p85 loads and 150 fF coupling capacitors (now 17 × 0.21 µm, res_high_po_5p73 and 300 fF), and the converters' first inverters were 1/2.5 µm (now 2/5 µm). The block benches have not been rerun on the present netlists.

qdiv (benches/blocks/qdiv.sp, clock from a CML stage, loaded by two c2c):

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| divides at 3.5, 4.0, 4.5 and 5.2 GHz | yes | yes | yes | yes | yes |
| I to Q error at 3.5 / 4.0 / 5.2 GHz (ps) | 0.63 / 0.52 / 0.39 | 0.68 / 0.58 / 0.37 | 0.51 / 0.43 / 0.34 | 0.68 / 0.58 / 0.43 | 0.56 / 0.46 / 0.34 |
| swing per side at 4.0 / 5.2 GHz (V) | 0.59 / 0.56 | 0.60 / 0.55 | 0.52 / 0.51 | 0.75 / 0.69 | 0.44 / 0.42 |
| clock swing at cp, 4.0 GHz (V) | 0.55 | 0.60 | 0.46 | 0.63 | 0.47 |
| low level of ip at 4.0 GHz (V) | 1.19 | 1.07 | 1.35 | 0.95 | 1.23 |
| power at 4.0 GHz (mW) | 4.01 | 3.42 | 4.43 | 4.07 | 3.51 |

The I to Q error is the largest departure of the four zero crossings of I and Q from a quarter of the output period, without mismatch. Behind the oscillator buffer in the divider bench, with the bias block's current, qdiv draws 4.39 mW at tt against its budget of 5.4 mW (divider notes, Divider chain).

c2c (benches/blocks/c2c.sp, 1.75 / 2.0 / 2.25 GHz):

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| duty of out (%) | 50.00 / 50.19 / 50.35 | 50.56 / 50.84 / 51.09 | 49.48 / 49.59 / 49.68 | 50.19 / 50.30 / 50.49 | 50.95 / 51.10 / 51.25 |
| duty of outb (%) | 50.32 / 50.39 / 50.51 | 51.35 / 51.38 / 51.55 | 49.58 / 49.68 / 49.78 | 50.48 / 50.60 / 50.78 | 50.98 / 51.10 / 51.23 |
| delay rise / fall at 2 GHz (ps) | 194 / 195 | 228 / 232 | 155 / 152 | 270 / 271 | 171 / 176 |
| power at 2 GHz (mW) | 1.27 | 1.19 | 1.38 | 1.10 | 1.26 |

dcc (benches/blocks/dcc.sp, c2c into dcc at 2 GHz), each code swept with the other at 16, `make block BLOCK=dcc CORNER=tt` on the netlist of commit becec49. The other corners were not rerun.

| figure | tt |
|---|---|
| duty of out, trim 0 / 16 / 31 (%) | 40.79 / 49.63 / 56.05 |
| duty of outb meanwhile (%) | 49.97 / 49.97 / 49.97 |
| duty of outb, trimb 0 / 16 / 31 (%) | 41.13 / 49.97 / 56.39 |
| duty of out meanwhile (%) | 49.63 / 49.63 / 49.63 |
| delay from c2c out to dcc out at trim 0 / 16 / 31 (ps) | 201 / 161 / 158 |
| power at code 16 (mW) | 1.49 |

The step is not uniform. A sweep of the earlier design at tt (first netlist, before the devices were fingered, the same trim stage) gave 0.11 to 0.19 % a code between codes 8 and 24, about 0.4 % between 4 and 8 and between 24 and 28, and about 1.4 % over the last four codes at each end.

dsense (benches/blocks/dsense.sp, averages started from their steady state), rerun after the changes described under the sensor's offset, `make block BLOCK=dsense CORNER=<corner>` on the netlist of commit 6c175ac. The other three corners were not rerun.

| figure | tt | ss_cold |
|---|---|---|
| average less reference at 49.5 / 50.5 % (mV) | -8.60 / 9.27 | -8.21 / 8.73 |
| hi at 49.5 / 50.5 % | 0 / 1 | 0 / 1 |
| disturbance after the clock edge (mV) | 0.49 / 0.53 | 0.48 / 0.51 |
| power at 49.5 / 50.5 % (µW) | 51 / 48 | 42 / 43 |

## Corrector bench

benches/dcc.py measures the duty cycles at the codes that the controller's trim search chooses. It is a command bench for signoff (`python3 benches/dcc.py`, one run for each corner and mismatch sample) and runs outside signoff with `python3 benches/dcc.py --corner ss --seed 3`, where the seed switches on the kit's mismatch.

The circuit is the divider chain's netlist from benches/divider.py behind the oscillator buffer, driven at 4.0 GHz with 0.45 V a side through 50 Ω. Each of the four outputs has its own trim sources and its own sensor, each clock output carries a serializer input inverter and 25 fF, and the feedback divider with its dummy stays on cmos_i and cmos_q. The four sensors are clocked by one kit inverter with 30 fF of wire.

Every run after the first starts from the state of the run before. The bench writes the voltage of every circuit node at the end of a run, always a whole number of source periods, and the next deck sets them with .ic, leaving out the nodes held by sources and the trim inverters. Only the first run (10 ns at code 16) starts from the chain's initial conditions.

clk_ctl is held low in the settling runs, so the sensors' latches stay precharged there and never decide. Only the first run simulates whole sensors. The later settling runs and the last run keep of each sensor what its output and averages see: the averager, the reference, the preamplifier, and the latch's input pair with its tail and internal precharge, which load the preamplifier outputs. The other 20 latch transistors are left out and hi is held by a 1 GΩ resistor. The state of the left-out nodes at the end of the first run is kept for the decision runs.

The search is the controller's successive approximation, on the four outputs at once (i, ib, q and qb). From code 16 each bit from 4 down is tried, and a bit is cleared when hi is 1. Each trial takes two runs:

1. A settling run at the trial codes (3.5 ns) gives the mean voltage of each output over the last four whole cycles. The duty cycles of the first and last of those cycles must agree within 0.05 %.
2. A decision run simulates the four sensors and their control clock alone. Each sensor's input is a B source with a pwl of time that replays the last 2.5 ns of its output in the settling run, five output periods, so the replay starts at the output phase where the run ended. The averager's nodes start at the mean, the first node with its ripple added, and the reference nodes at their state at the end of the settling run. The other sensor nodes are solved with them, so the preamplifier starts settled and the latch precharged. clk rises at 0.25 ns, and hi is read 2 ns later. A level between 20 and 80 % of vdd fails the run. In the tt run with seed 1 every hi had switched within 0.91 ns of the edge, the slowest for 46 µV of input, and the latch regenerates by a factor of e in about 45 ps, so 2 ns leaves more than 20 time constants. Reading at 3.5 ns, as the two-sensor bench did, chose the same codes at 88 s CPU against 68 s.

The decision run gives the sensor nodes that it leaves to the operating point their last values as .nodeset, the preamplifier's from the settling run and the latch's from the first run, and sets hi with .ic to its value at the end of the first run. Those values are stale as a state, but they are close enough for Newton's method to start from. Without them every decision run at tt took ngspice's gmin stepping, about 5 of its 12 CPU seconds. The operating point itself is unchanged (same decisions, means and figures, below).

The kit draws the mismatch of each device from one random sequence in the order in which ngspice expands the netlist, so a deck of the sensors alone would give them other mismatch than they have in the chain. A MIM capacitor (10 by 10 µm, one draw) on ground serves as a draw capacitor. Every chain deck ends its devices with one such probe capacitor and prints its value. After the first run a parse-only deck of the sensors followed by 1000 draw capacitors gives the number of draws of the chain ahead of the sensors, as the place of the capacitor that takes the probe's value (602 draws with the schematic divider). Every decision deck puts that many draw capacitors ahead of the sensors, and in the later settling runs a draw capacitor takes the place of each left-out latch transistor. A probe value other than the first run's fails the bench.

Each trial takes one decision, from a precharged latch, where the controller takes the majority of three. The majority is not simulated, because decisions after the first start from the latch's kickback on the preamplifier outputs, which settles over most of an 8 ns phase of clk_ctl, and three decisions at the real clock would cost 32 ns of the whole path for each trial. A last run of 6 ns at the chosen codes gives the duty cycles over its last eight cycles and the quadrature.

| figure | meaning |
|---|---|
| duty_i_pct, duty_q_pct | duty cycle of out or outb of the channel, whichever lies further from 50 % |
| duty_clk_i_pct, duty_clk_ib_pct, duty_clk_q_pct, duty_clk_qb_pct | duty cycle of each output at vdd/2 |
| quad_out_error_ps | largest departure from a quarter period of the rising-edge intervals clk_i to clk_q, clk_q to clk_ib, clk_ib to clk_qb and clk_qb to clk_i |
| code_i, code_ib, code_q, code_qb | chosen code of each output |
| cpu_s | CPU seconds of the ngspice runs |

A missing edge, an unsettled duty cycle, an undecided sensor or a failed simulation ends the bench with a non-zero exit.

The runs below are `python3 benches/dcc.py --corner <corner> --seed <seed>` on the schematic netlists of commit becec49, a separate run for each corner and seed, with the kit's ngspice settings and mismatch. Duty cycles are in percent, measured at vdd/2. CPU is the ngspice CPU of the run. The time step is 5 ps, 50 steps a cycle of the source. On the two-sensor design a rerun at tt with seed 1 and the step halved (a local change of the bench's STEP, not committed, 85 s CPU) chose the same codes, moved each duty cycle by 0.015 % or less and the quadrature error by 0.05 ps.

| corner, seed | code i / ib / q / qb | clk_i | clk_ib | clk_q | clk_qb | duty_i | duty_q | quadrature (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 27 / 11 / 25 / 24 | 50.32 | 50.58 | 50.41 | 50.56 | 50.58 | 50.56 | 11.9 | 68 |
| ss_cold, 1 | 27 / 2 / 23 / 15 | 50.60 | 49.73 | 50.50 | 50.70 | 50.60 | 50.70 | 30.2 | 53 |
| ss_cold, 2 | 11 / 21 / 12 / 10 | 50.57 | 50.71 | 50.60 | 50.76 | 50.71 | 50.76 | 26.2 | 59 |
| ss_cold, 3 | 6 / 25 / 25 / 4 | 50.67 | 50.76 | 50.41 | 50.57 | 50.76 | 50.57 | 34.5 | 53 |
| ss_cold, 4 | 23 / 7 / 7 / 18 | 50.60 | 50.83 | 50.58 | 50.81 | 50.83 | 50.81 | 22.8 | 55 |
| ss_cold, 5 | 19 / 13 / 25 / 11 | 50.63 | 50.76 | 50.44 | 50.62 | 50.76 | 50.62 | 22.2 | 52 |
| ss_cold, 6 | 7 / 9 / 17 / 3 | 50.41 | 50.62 | 50.63 | 50.68 | 50.62 | 50.68 | 19.2 | 52 |
| ss_cold, 7 | 11 / 18 / 19 / 7 | 50.48 | 50.70 | 50.55 | 50.44 | 50.70 | 50.55 | 15.9 | 51 |
| ss_cold, 8 | 11 / 27 / 9 / 19 | 50.57 | 50.70 | 50.46 | 50.73 | 50.70 | 50.73 | 31.1 | 52 |
| ff_hot, 1 | 20 / 5 / 13 / 13 | 50.08 | 50.18 | 50.21 | 50.13 | 50.18 | 50.21 | 8.5 | 58 |
| ff_hot, 2 | 6 / 16 / 6 / 8 | 50.07 | 50.07 | 50.12 | 50.09 | 50.07 | 50.12 | 12.0 | 56 |
| ff_hot, 3 | 7 / 11 / 17 / 6 | 50.21 | 50.14 | 50.16 | 50.18 | 50.21 | 50.18 | 12.6 | 55 |
| ff_hot, 4 | 11 / 6 / 6 / 11 | 50.24 | 50.11 | 50.22 | 50.14 | 50.24 | 50.22 | 9.4 | 57 |
| ff_hot, 5 | 10 / 8 / 15 / 8 | 50.17 | 50.09 | 50.06 | 50.13 | 50.17 | 50.13 | 11.5 | 54 |
| ff_hot, 6 | 5 / 6 / 10 / 4 | 50.07 | 50.07 | 50.18 | 49.97 | 50.07 | 50.18 | 11.6 | 61 |
| ff_hot, 7 | 11 / 11 / 7 / 9 | 50.06 | 50.01 | 49.93 | 50.27 | 50.06 | 50.27 | 12.3 | 64 |
| ff_hot, 8 | 15 / 14 / 7 / 17 | 50.20 | 50.23 | 50.16 | 50.22 | 50.23 | 50.22 | 12.4 | 61 |

Two reruns of the tt command, the second on commit 7d6dae0, gave the same figures at 85 and 75 s CPU, so the CPU of a run varies by about a quarter with the machine's load and the 90 s budget is close at tt. Every trimmed output lies between 49.73 and 50.83 %, so duty_i and duty_q meet 49 to 51 % in all 17 runs. The search chose codes from 2 to 27. The quadrature error (3 ps stretch limit) is 8.5 to 34.5 ps, see the failures below.

The outputs sit high because the mean of an output is not its duty cycle at vdd/2. Over the last eight cycles of the two-sensor runs with seed 1 the duty cycle exceeded 100 times the mean over vdd by 0.45 to 0.54 % at tt, 0.62 to 0.73 % at ss_cold and 0.15 to 0.21 % at ff_hot, on all four outputs. The edges into the serializer load are not mirror images (43 ps rising and 33 ps falling, 20 to 80 %, at tt), and the sensor measures the mean. The search also ends at the highest code whose mean is not above the reference, so the trimmed mean lies up to one step below it. Together these put the outputs 0.4 to 0.83 % above 50 % at ss_cold, which leaves 0.17 % of margin to 51 % in the worst run (ss_cold, seed 4, clk_ib). A reference below mid-supply by the gap at tt (about 0.5 %, 9 mV) would centre the outputs, at the cost of about 0.3 % low at ff_hot. It was not built.

Under signoff, in the clean-clone run of .ci/run at commit 32afd5e (8 samples at each of the five corners, with the quadrature divider extracted), 38 of the 40 runs put every output between 49.91 and 50.84 %. Two runs at ss_cold failed:

- Sample 7 ended at codes 30, 0, 23 and 1 (i, ib, q, qb), with clk_i at 48.70 % and clk_ib at 47.76 %. At code 16 the I channel's means were 0.716 V and 1.030 V against a reference of 0.855 V, so both searches ran to a rail of the code and still fell short.
- Sample 2 stopped in its first run at code 16 (0 rising edges of clk_i after 7.75 ns), because the converter's out did not reach the corrector's trip point.

Both came from the converter's first inverters (Failures met and fixes). `signoff sim signoff/txpll.toml dcc --corner ss_cold -j 2` reproduced both failures exactly on the netlists of commit 702a6c5 and passed every sample on the converter of commit c3d6fb4, whose first inverters are twice as wide:

| sample | code i / ib / q / qb | clk_i | clk_ib | clk_q | clk_qb | duty_i | duty_q | quadrature (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 24 / 24 / 19 / 18 | 50.64 | 50.73 | 50.58 | 50.82 | 50.73 | 50.82 | 33.5 | 133 |
| 2 | 17 / 26 / 23 / 26 | 50.52 | 50.69 | 50.60 | 50.58 | 50.69 | 50.60 | 36.9 | 123 |
| 3 | 27 / 23 / 26 / 26 | 50.05 | 50.62 | 50.41 | 50.73 | 50.62 | 50.73 | 20.6 | 132 |
| 4 | 26 / 24 / 21 / 24 | 50.59 | 50.70 | 50.64 | 50.68 | 50.70 | 50.68 | 17.1 | 150 |
| 5 | 27 / 11 / 26 / 24 | 49.93 | 50.76 | 50.36 | 50.64 | 50.76 | 50.64 | 28.1 | 162 |
| 6 | 22 / 27 / 27 / 24 | 50.66 | 50.33 | 50.23 | 50.73 | 50.66 | 50.73 | 18.3 | 158 |
| 7 | 27 / 21 / 25 / 17 | 50.31 | 50.83 | 50.42 | 50.71 | 50.83 | 50.71 | 21.6 | 128 |
| 8 | 15 / 27 / 23 / 23 | 50.66 | 50.60 | 50.33 | 50.52 | 50.66 | 50.52 | 14.6 | 127 |

duty_i lies between 50.62 and 50.83 % and duty_q between 50.52 and 50.82 %, so both rows are met at ss_cold with 0.17 % of margin to 51 %. The same command at tt and ff_hot (`--corner tt,ff_hot`) met both rows in all 16 samples, with duty_i from 50.32 to 50.52 % and duty_q from 50.29 to 50.53 % at tt (codes 20 to 27), and duty_i from 50.13 to 50.21 % and duty_q from 49.97 to 50.24 % at ff_hot (codes 5 to 14), at 100 to 119 s CPU a sample. ss and ff were not rerun. Outside signoff the same converter gave codes 28 / 22 / 27 / 26, duty_i 50.50 % and duty_q 50.30 % at tt with seed 1 (94 s CPU), and codes 28 / 17 / 28 / 26, duty_i 50.67 % and duty_q 50.52 % at ss_cold with seed 1 (94 s CPU). The quadrature error (stretch row quad_outputs) is 14.6 to 36.9 ps. The searches now choose codes from 11 to 27 at ss_cold, most of them above 16, because the converter's untrimmed duty cycle is about 2 % low there (Failures met and fixes), and from 5 to 14 at ff_hot, where it is about 1 % high. The trim still has 4 codes to spare at each end, but a converter whose duty cycle changed less over the corners would leave more.

A sample under signoff is not the mismatch draw of the same seed outside it. The header is the same (`.option seed=N` with the kit's mismatch switched on), but the netlist is not. The extracted divider has 52 more transistors than the schematic, and the devices after it in the deck draw different numbers. The first deck of sample 7 with the schematic divider in place of the extracted one (the converter of commit 702a6c5) gave 51.53 % on clk_i and 50.40 % on clk_ib at code 16, inside the trim range. The extracted divider's own output was clean in the failing deck (I at 50.13 % duty and 1.40 V peak to peak), so the extraction changed which converter mismatch was drawn rather than the divider's signal.

### CPU

The sign-off run at commit 32afd5e spent 3116 CPU seconds on this bench over the five corners (78 s a sample). The runs below are `python3 benches/dcc.py --corner <corner> --seed <seed>` on the schematic, the former bench taken from commit 20fc23a. The machine carried other jobs, so only the tt pair, which ran side by side, compares directly.

| run | former bench (s) | bench with the .nodeset (s) | outputs |
|---|---|---|---|
| tt, seed 1 | 151 | 120 | identical: every decision, mean, code and figure (codes 27 / 11 / 25 / 24, duty_i 50.58 %, duty_q 50.56 %) |
| ss_cold, seed 4 | 117 | 115 | identical (codes 23 / 7 / 7 / 18, duty_i 50.83 %, duty_q 50.81 %) |

At ss_cold the former decision runs converged without gmin stepping, so nothing is gained there. In the tt run the bench spends 29 s on the first run, 41 s on the four settling runs, 37 s on the five decision runs and 14 s on the last run. About 2.5 s of every run goes into ngspice's expansion of the netlist (0.6 s of it into the .ic lines), which makes 28 s a sample. The target of 300 s a corner is not met.

The bench of commit 21d5886 removes the work that the short runs repeated and keeps every printed figure. ngspice's fixed cost was measured on the decks of the tt run with seed 1 at commit 79365a8, each rerun with its transient cut to 5 ps. The expansion of the netlist and the operating point take 2.1 s of CPU in a settling run (12 to 16 s in all), 2.5 s in a decision run (9 to 13 s) and 6.7 s in the first run (35 to 64 s), about 5 s of it in gmin stepping. They dominate no run, so sessions shared between runs would save little. Most of the CPU went into simulating the whole chain, in the decision runs for 2.5 ns that only the sensors needed, and in the settling runs through four latches held precharged. The sensors took a third of a settling run (15 s against 10 s without them, the second settling run of that tt run, side by side).

The decision runs now simulate the sensors alone and take about 2 s each, most of it the expansion. A PWL voltage source for the replay took 2238 time points against 514 for the B source, because every PWL point is a breakpoint. The later settling runs leave out 20 of the 29 transistors of each sensor, which saves about a fifth of their CPU. The count of the chain's mismatch draws adds one parse-only run of about 1 s. A chain run stores only its end (the start time of tran), the replay's 2.5 ns with an output period to spare and the last run's measured cycles with two. ngspice takes the same time points either way, and the stored points and the state at the end were the same to the last bit in a settling run of the tt run, which this cut from 12.5 to 11.6 s.

Each pair below ran side by side, `python3 benches/dcc.py --corner <corner> --seed <seed>` on the schematic, the former bench in a worktree of commit 79365a8 and the new one at commit 21d5886, whose netlists in ip/ differ from those of 79365a8 only in comments. CPU is the bench's cpu_s, the ngspice CPU of all its runs.

| run | commit 79365a8 (s) | commit 21d5886 (s) | codes i / ib / q / qb | clk_i | clk_ib | clk_q | clk_qb | duty_i | duty_q | quadrature (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, seed 1 | 146 | 92 | 28 / 22 / 27 / 26 | 50.4506 | 50.4982 | 50.2711 | 50.2974 | 50.4982 | 50.2974 | 10.5859 |
| ss_cold, seed 2 | 189 | 136 | 24 / 27 / 23 / 23 | 50.5951 | 50.0487 | 50.6507 | 50.742 | 50.5951 | 50.742 | 16.81 |

Both benches printed these figures to the last digit, and every decision and mean in their logs is the same. In the tt pair the former bench spent 36 s on the first run, 44 s on the four settling runs, 47 s on the five decision runs and 17 s on the last run, and the new one 34, 36, 8 and 14 s, with 1 s for the draw count. The first run's deck is the former one with the probe added and only its end stored, and its stored waveforms are the same to the last written digit. The later settling runs give outputs within 1 nV of the former ones on the same time points, and the state that the decision runs set with .ic is the same to its six printed digits, but for clk_ctl and hi, which differ by less than 0.3 nV. Replayed into the sensors alone, the outputs gave averages within 0.05 µV of those in the former decision runs at the clock edge and preamplifier outputs within 0.2 µV, against 0.43 mV at the preamplifier on the closest decision of the tt run (the third, on i).

Under signoff, `signoff sim signoff/txpll.toml dcc --corner tt --samples 2 -j 2` at commit 21d5886 (the divider extracted, the rest schematic) ran both samples through, at 125 and 127 s CPU on the loaded machine. The chain ahead of the sensors drew 654 numbers there, 52 more than on the schematic, as many as the extracted divider has extra transistors. Sample 1 chose codes 24 / 25 / 24 / 23 with duty_i 50.3572 % and duty_q 50.4508 %, and sample 2 codes 23 / 27 / 25 / 26 with 50.3916 % and 50.4748 %. The former bench was not run under signoff for comparison.

The first run is now the largest part, 34 s at tt and 59 s at ss_cold. Its operating point alone took 19.7 s at ss_cold with seed 2 (a rerun of the deck of commit 21d5886 with its transient cut to 5 ps), where ngspice's dynamic gmin stepping failed and true gmin stepping took 1915 iterations. A better starting point would shorten it, but it would change the path of Newton's method and could move the printed figures in their last digit, so it was not tried. The first run also keeps its whole sensors, because its latch state seeds every decision run. One ngspice process for the whole search, with the codes changed by alter between stops of one transient, was not built either. A continued transient would not start each settling run from the state rounded to six digits and from its own operating point, on which the printed figures rest.

## Sensor's offset

`python3 benches/dcc.py --offset --corner tt,ss_cold,ff_hot --seeds 1-8` finds the input-referred offset of dsense for each mismatch sample. A DC source drives out, the averager starts at the same voltage, and the control clock runs at 62.5 MHz from a kit inverter. The input is bisected about vdd/2 over ±20 mV to 20 µV, and each trial decides by the majority of three clock edges, as the controller does. The offset is the input where hi changes, less vdd/2. The share of the comparator is the averaged input less the reference at that point, and the rest is the reference divider's.

The figures below come from that command on the schematic netlist of commit 6c175ac, 8 seeds at each corner. Half a step of the trim at mid-code is 0.055 to 0.095 % (1.0 to 1.7 mV at 1.8 V).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset, mean / σ (mV) | -0.15 / 0.63 | -0.16 / 0.61 | -0.14 / 0.70 |
| offset as duty cycle, mean / σ (% of vdd) | -0.008 / 0.035 | -0.009 / 0.036 | -0.008 / 0.041 |
| comparator's share, σ (mV) | 0.58 | 0.58 | 0.66 |
| reference divider's share, σ (mV) | 0.41 | 0.38 | 0.39 |
| CPU for 8 seeds (s) | 68 | 70 | 68 |

The comparator offset is below the 2 mV σ that the plan asks for, at 0.58 to 0.66 mV. The total offset is 0.37 to 0.75 of half a step, so it is not yet small against it, and a sample at 3σ moves the trimmed duty cycle by about one step (0.11 % against a step of 0.11 to 0.19 %). The offsets of the same seed agree within 0.3 mV from corner to corner. The next candidates are a still larger preamplifier pair, which adds gate capacitance to the averaged node (128 µm² of gate now, beside its 300 fF), and wider divider units (2.85 µm gave 0.20 mV σ for the divider at tt in a probe, at four times the area).

## Timed search

`python3 benches/dcc_search.py --corner tt --seed 1` runs the search with the controller's own timing. The path, the four sensors and their kit inverter are the corrector bench's, and the control clock runs at 62.5 MHz throughout. The controller's two-flop synchroniser on the sensor outputs and the four trim searches come from rtl/pll_ctrl_sync2.sv and rtl/pll_ctrl_duty_trim.sv, compiled by Icarus with a 1 ps timescale and run in ngspice through d_cosim, with 1 ps bridges. Reset is released at 40 ns and run rises at 56 ns, so the five 64-cycle steps end by 5.18 µs, and the run stops at 5.4 µs. The script prints the code of each step, the chosen codes and the duty cycles of the four outputs over the last eight cycles, and fails if any search is not done.

The script has four searches since commit becec49 and has not been run with them (about 75 CPU minutes). The only timed run is of the two-sensor design, in which one code set both outputs of a corrector. That run at tt with seed 1 (commit 6c175ac, schematic, 4506 s CPU) finished both searches and compares with the corrector bench's run of that design at the same corner and seed as follows.

| figure | timed search | short runs |
|---|---|---|
| code i / q | 26 / 23 | 25 / 23 |
| clk_i / clk_ib (%) | 50.54 / 48.81 | 50.17 / 49.27 |
| clk_q / clk_qb (%) | 50.37 / 48.60 | 50.37 / 48.60 |
| duty_i / duty_q (%) | 48.81 / 48.60 | 49.27 / 48.60 |
| quadrature error (ps) | 8.5 | 7.2 |

Q agrees. On I the searches part at one decision, code 26, where the short run's settled mean lay 0.18 mV above the reference (0.01 % of vdd, a tenth of a step) and its single decision read 1. A search that ends at 26 has read 0 at 26 and 1 at 27, so the timed search followed the short runs' path up to code 26. In the last 60 ns of the timed run, at code 26, hi_i was 1 at every edge. Which samples decided step 4 was not recorded: that run kept its event history only from the start of the 60 ns save window, so the code of each step was lost. The script now logs every clock edge from the logic itself (search_steps.txt) and prints the code of each step, which was checked on the logic alone but not yet on a full run. A margin of a tenth of a step is inside the sensor's own spread (0.6 mV σ), so a split there is expected and leaves both codes within one step of the crossing.

## Falling-edge corrector and Q delay trim

qdelay sits between each converter and its corrector and delays both edges of both outputs by a 5-bit code. The I channel's instance is held at code 16 (q4 at vdd, the other bits at vss) and the Q channel's takes the code from the controller, so the two channels match at code 16 and the Q code trims the quadrature. Each path is two equal inverters (4.1 µm nFET, 9.8 µm pFET) with a binary bank of switched MOS capacitors on both the inner node and the output. A set bit pulls the source and drain of its nFET capacitors low (code_inv) and those of its pFET capacitors high (code_buf), so the bank's added capacitance is roughly flat over the swing. Because each edge of the output crosses one rising and one falling loaded node, and the two inverters are equal, both edges move by nearly the same amount and the duty cycle stays put. A switched bank was chosen over a current-starved stage because its delay is linear in the code and does not depend on the n/p ratio, and MOS capacitors over MIM because the unit is about 0.5 fF (0.42 by 0.15 µm), below the smallest practical MIM. The most significant bit is 15.5 units instead of 16, because the full 16 made the step from 15 to 16 about a third larger than the others at tt. The code inverters are 1 µm and 2.4 µm: with minimum inverters the kickback of the banks on the code lines made the delay non-monotonic at tt.

| port | direction | meaning |
|---|---|---|
| in, inb | in | CMOS outputs of the converter |
| q4 .. q0 | in | delay code, offset binary, higher is later |
| out, outb | out | delayed pair, into the corrector's in and inb |
| vdd, vss | supply | |

The code inverters' outputs are code_inv4 .. code_inv0 and code_buf4 .. code_buf0. Both sets follow the code and must be left out of any .ic taken from an earlier run.

benches/blocks/qdelay.sp drives qdelay from the converter and the CML source of the other block benches and loads each output with a corrector at code 16 and 5 fF of wire. The code steps from 0 to 31 in one transient, 2 ns a code after 7 ns of settling, and each code is measured on its second cycle with a 1 ps maximum step. Delays are from the converter's output to qdelay's output at vdd/2. The figures below are `make block BLOCK=qdelay CORNER=<corner>` on the working tree on 5ed22e1, schematic, one run a corner.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rising delay at code 0 / 15 / 16 / 17 / 31 (ps) | 76.5 / 85.9 / 86.4 / 87.0 / 95.5 | 96.8 / 109.0 / 109.5 / 110.4 / 121.5 | 61.2 / 68.7 / 69.2 / 69.7 / 76.4 | 95.3 / 105.2 / 105.8 / 106.4 / 115.4 | 75.9 / 85.7 / 86.1 / 86.8 / 95.6 |
| rising step 15 to 16 / 16 to 17 (ps) | 0.55 / 0.62 | 0.56 / 0.84 | 0.49 / 0.50 | 0.62 / 0.67 | 0.43 / 0.67 |
| falling step 15 to 16 / 16 to 17 (ps) | 0.37 / 0.63 | 0.46 / 0.82 | 0.28 / 0.53 | 0.36 / 0.67 | 0.46 / 0.70 |
| smallest / largest rising step (ps) | 0.55 / 0.76 | 0.56 / 0.95 | 0.43 / 0.61 | 0.60 / 0.79 | 0.43 / 0.75 |
| range below / above code 16, out (ps) | 9.9 / 9.1 | 12.8 / 11.9 | 7.9 / 7.2 | 10.5 / 9.6 | 10.2 / 9.5 |
| range below / above code 16, outb (ps) | 9.4 / 8.9 | 12.2 / 11.7 | 7.6 / 7.1 | 10.2 / 9.5 | 9.6 / 9.3 |
| largest change of fall less rise delay (ps) | 0.24 | 0.14 | 0.27 | 0.26 | 0.63 |
| duty change of out over the code (%) | 0.05 | 0.05 | 0.06 | 0.06 | 0.24 |
| power at code 16, both paths and code inverters (mW) | 1.24 | 1.13 | 1.36 | 1.08 | 1.18 |
| CPU (s) | 69 | 71 | 65 | 64 | 62 |

Every edge is monotonic in the code at every corner, and the range is at least ±7.1 ps. The step at mid-code is 0.28 to 0.84 ps, so it is inside 0.4 to 0.7 ps at tt, ff and ss_cold but reaches 0.84 ps at ss and falls to 0.28 ps on one falling step at ff. The step follows the inverters' drive over the corners (1.6 times from ff to ss), and the range of ±7 ps at ff sets its floor, so a single sizing cannot keep 0.4 to 0.7 ps and ±7 ps at every corner. The duty change meets 0.1 % except at ff_hot (0.24 %), where the delay of the falling edge moves 0.63 ps more than that of the rising edge over the code. Part of the duty change in each run is the converter's own drift over the 71 ns transient, which the bench does not separate. The bench takes 62 to 71 CPU s a corner, a little over the 60 s aimed at, because of the 1 ps step. The delay at code 16 is 69 to 110 ps.

The corrector in ip/dcc.sp is the design with a header and a footer bank, whose code moves both edges of its own output. benches/blocks/dcc.sp now counts each code from 0 to 31 in one transient (2 ns a code after 7 ns of settling, 2 ps maximum step), once for trim with trimb at 16 and once for trimb with trim at 16. It measures each code on its second cycle and prints the duty cycle, its steps, the rising-edge delay from the converter's output over the codes and the other output's duty cycle. Each output carries a quadrature sensor's gates (a set stack and a reset inverter, 2.19 µm² in all) as well as the serializer input. The figures below are `make block BLOCK=dcc CORNER=<corner>` on the working tree on 5ed22e1, schematic, one run a corner, and they describe that netlist.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| duty of out, trim 0 / 16 / 31 (%) | 40.19 / 49.16 / 55.61 | 36.90 / 49.15 / 59.39 | 41.69 / 48.51 / 52.67 | 32.59 / 47.67 / 55.94 | 43.58 / 51.80 / 58.28 |
| step 15 to 16 / 16 to 17 (%) | 0.16 / 0.10 | 0.25 / 0.15 | 0.11 / 0.07 | 0.25 / 0.14 | 0.15 / 0.11 |
| largest step (%) | 2.67 | 3.74 | 1.98 | 4.71 | 2.58 |
| rising delay of out, least / most over the code (ps) | 165.9 / 209.3 | 212.6 / 267.9 | 130.2 / 164.5 | 204.4 / 270.6 | 162.3 / 202.2 |
| movement of the rising edge, out / outb (ps) | 43.3 / 43.4 | 55.4 / 55.4 | 34.3 / 34.4 | 66.2 / 66.4 | 39.9 / 40.0 |
| movement of the other output's duty (%) | 0.001 | 0.015 | 0.002 | 0.001 | 0.001 |
| power at code 16 (mW) | 1.75 | 1.60 | 1.91 | 1.52 | 1.64 |
| CPU (s) | 40 | 42 | 39 | 45 | 53 |

The range at tt (40.19 to 55.61 %) is a little narrower than in the earlier table (40.79 to 56.05 % at 2 GHz with the other code swept separately) because each output now also drives the sensor's gates. The rising edge moves by 34 to 66 ps over the code, which is what spoils the quadrature after trim.

A corrector that moves only the falling edge was built in three forms and is not in the netlist. The last of them is described first, because it came closest.

Two starved stages on the falling edge. The falling edge of out comes from the rise of the first inverter's output and the fall of the second's, and the rising edge from the other two transitions. A header bank on the first stage (fixed 3.6 µm, binary units from 1 µm) and a footer bank on the second (fixed 1.5 µm, binary units from 0.42 µm) therefore move only the falling edge, and the second stage's unstarved pull-up (3.15 µm) sets the duty cycle at code 0. The counting dcc bench (trial decks of this netlist, schematic, one run a corner) gave:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| duty of out, trim 0 / 16 / 31 (%) | 47.18 / 47.83 / 53.54 | 46.68 / 47.65 / 56.07 | 46.59 / 47.03 / 50.91 | 45.33 / 46.22 / 54.03 | 49.29 / 49.91 / 55.51 |
| step 15 to 16 / 16 to 17 (%) | 0.10 / 0.07 | 0.16 / 0.10 | 0.06 / 0.05 | 0.14 / 0.09 | 0.09 / 0.07 |
| largest step (%) | 1.35 | 1.93 | 0.92 | 1.77 | 1.42 |
| movement of the rising edge, out / outb (ps) | 0.72 / 0.69 | 1.15 / 1.17 | 0.77 / 0.77 | 0.44 / 0.43 | 0.74 / 0.71 |
| power at code 16 (mW) | 1.71 | 1.56 | 1.87 | 1.49 | 1.60 |

The rising edge held within 1.2 ps over the code, against 34 to 66 ps in the present design. But a starved stage's delay goes as one over its bank's strength, so almost all of the range lies in the top eight codes (at tt, codes 0 to 16 cover 0.65 % and codes 24 to 31 cover 4.6 %), and the corners' duty cycles at code 0 spread by 4 % (45.3 % at ss_cold to 49.3 % at ff_hot). The searches at ss_cold therefore ended at codes 25 to 29, where a step is 0.5 to 1.5 %, and at ff at codes 30 and 31, the end of the range. `python3 benches/dcc.py` with this corrector (seeds 1 to 4 at ss_cold and ff, before the reference change below) gave duty_q of 51.00 to 51.18 % at ss_cold in three of four samples, and quadrature after trim of 10.2 to 14.9 ps at ff and 11.0 to 21.1 ps at ss_cold. Larger fixed header and footer parts made the curve no straighter (the ratio of the largest to the smallest step stayed above 30) and shrank the range to 4 to 6 %. Long banks (1 to 6 µm) gave 2 to 5 % of range and a step back at the bit-4 transition.

A linear capacitor trim on one of two lines. The output rose with a NAND of the input and a fixed delayed copy, and fell with a NAND of a copy delayed through a binary MOS-capacitor bank and a guard copy, merged in a stack whose trimmed input only held the node. At tt it gave 43.75 / 48.70 / 52.37 % at codes 0, 16 and 31, at most 0.34 % a step, 0.03 ps of rising-edge movement and 4.5 mW. At ss_cold it gave 40.12 / 45.39 / 48.77 %, which does not reach 50 %. A shorter fixed delay to centre it, or a longer bank or guard for range, closed the window in which the two NAND outputs overlap at ss_cold, where the input is high for about 227 ps, and the top of the range saturated (34.69 / 41.08 / 42.29 % in one such variant).

The three-input candidate, the first form, is described in the paragraphs before this one.

A thick-oxide MOS capacitor bank on the second stage, with a low-threshold third stage so that the capacitor would be off on the rising edge, put the output at 76 to 80 % at code 0 and moved the rising edge by 10 to 12 ps, because the node must still charge the capacitor above its threshold before the next edge. With a larger bank the node no longer swung within the half period.

With each candidate, the quadrature after trim stayed far above 3 ps for a reason that lies outside the corrector. In the final runs read edge by edge (falling-edge corrector, ff and ss_cold, seed 1) the four rising-edge intervals from clk_i were 119.6, 120.2, 123.6 and 136.7 ps at ff and 116.3, 118.0, 119.6 and 146.1 ps at ss_cold. The Q trim had centred Q between I and IB, but I to IB was 239.7 and 234.3 ps and Q to QB 243.8 and 237.6 ps, against 250 ps, short in both channels. The Q trim cannot act on the spacing within a pair, and half of that shortfall stays in each interval. Which stage makes it was not traced: the correctors' own rising edges differ by about 3 ps between out and outb in the block bench at ss_cold, converter included. Meeting 3 ps would take a skew trim and sensor on each complementary pair as well, or a pair spacing within about 4 ps from the stages before the correctors.

## Q delay trim and the duty reference in the output path

ip/dcc.sp stays the header and footer design. qdelay sits between each converter and its corrector with the sizes above, and the controller searches its Q code on the quadrature sensor after the duty trims. The converter now drives qdelay's 13.9 µm of gate instead of the corrector's 3.4 µm, and the duty cycles that reach the correctors dropped: at ss_cold seed 1 the searches ended at codes 29, 24, 29 and 28, where the corrector's steps are large, and clk_qb ended at 51.02 %. A narrower first pFET in qdelay moved the codes but not in one direction over the corners (7 µm: codes 1 to 3 at ff_hot, duty_q 51.41 % at ss_cold; 8.5 µm: codes 25 to 29 at ff), so qdelay was left as it is. The outputs' means also lie further below their duty cycles than before, because each output now drives a quadrature sensor's gates as well, so the search, which ends at the highest code whose mean is not above the reference, left the outputs high: 50.95 to 51.30 % at ss_cold (seeds 1 to 3, with 8.5 µm). dsense's reference was then set 0.62 % of vdd below mid-supply (upper divider units 410 long against 400 below), with the earlier output inverter of 5 µm and 11.5 µm; both have changed since (Failures met and fixes, Trimmed outputs low at ff_hot). With it, `python3 benches/dcc.py --corner <corner> --seed <seed>` on the committed netlists gave:

| corner, seed | duty_i (%) | duty_q (%) | codes i / ib / q / qb / Q trim | quadrature before / after the Q trim (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt, 1 | 49.59 | 49.90 | 27 / 23 / 27 / 25 / 12 | 10.9 / 13.5 | 128 |
| ss, 1 | 49.91 | 49.94 | 25 / 18 / 24 / 23 / 13 | 12.4 / 14.7 | 142 |
| ff, 1 | 49.97 | 49.53 | 30 / 28 / 29 / 29 / 11 | 8.9 / 11.4 | 182 |
| ss_cold, 1 | 50.36 | 50.29 | 28 / 22 / 29 / 27 / 18 | 20.3 / 18.6 | 134 |
| ss_cold, 2 | 50.23 | 50.63 | 23 / 27 / 22 / 23 / 1 | 16.8 / 12.8 | 129 |
| ss_cold, 3 | 50.26 | 50.43 | 23 / 27 / 28 / 22 / 0 | 25.1 / 12.4 | 140 |
| ff_hot, 1 | 49.58 | 49.61 | 12 / 5 / 9 / 8 / 13 | 6.6 / 8.4 | 143 |
| ff_hot, 2 | 49.52 | 49.78 | 4 / 10 / 4 / 6 / 7 | 11.8 / 14.8 | 138 |

duty_i and duty_q are inside 49 to 51 % in every one of these runs. The Q trim lowered the quadrature error in the three ss_cold runs and raised it in the other five, because it centres Q between I and IB while the largest interval is set by the pair spacing above; at ss_cold seed 3 it ran to code 0, the end of its range. The runs cover three of eight seeds at ss_cold and one or two elsewhere; the sign-off run covers eight at every corner. A sample now takes 128 to 182 CPU s, against about 37 s before: the Q search adds five chain runs and their decisions, and the delay trims and the bias block add devices to every run.

The dcc bench measures the sensors alone in their own deck, with one draw capacitor for each mismatch draw of the chain before them, and finds that count from a probe capacitor after them. The bias block's bipolar transistors do not draw from the kit's sequence as the MOSFETs and capacitors do (a deck of one pnp followed by MIM capacitors, seed 1 at ff, gave none of the first 2000 values of a deck of MIM capacitors alone), so the chain deck now places the bias block after the probe. Before that change every sample stopped with the probe's value not among the first 16000 draws. The quadrature trials run 3.5 ns like the duty trials: at 3.0 ns the stored window held four rising edges after the first nanosecond, one fewer than the averages need.

### In the sign-off run

`signoff sim signoff/txpll.toml dcc` at commit 085e1f8 ran the corrector bench on all 40 samples (schematic). duty_i and duty_q were met in every sample: 49.60 to 50.31 % and 49.66 to 50.59 %, the lowest at ss and ff_hot and the highest at ss_cold. Rows duty_i_3sigma and duty_q_3sigma, the mean of each corner's eight samples less and plus three standard deviations, gave 49.50 to 50.54 % and 49.48 to 50.84 %, the upper ends at ss_cold. The searches ended on codes 14 to 26 at tt, 10 to 24 at ss, 18 to 27 at ff, 6 to 25 at ss_cold and 6 to 16 at ff_hot. quad_outputs was 10.6 to 26.7 ps, and the quadrature before the Q search, with the duty trims applied and Q at code 16, 6.4 to 38.5 ps. The search lowered the error in 6 samples (at ss_cold samples 1 and 2 from 36.0 and 38.5 to 23.1 and 26.7 ps) and raised it in 34, by 0.05 to 5.5 ps. It ended at code 0 in ss_cold samples 1 and 4 and at code 31 in sample 2.

That the search mostly raises the error follows from the pair spacing. Put I at 0 and IB at T/2 − s, Q at q and QB at q + T/2 − s. The four intervals are q, T/2 − s − q, q and T/2 + s − q, so centring Q between I and IB (q = T/4 − s/2) leaves an error of 1.5·s, while q = T/4 leaves s, and no Q position does better than s. The sensor does what row 33 of the design review asks, but once the pairs are short its balance point is not the best for the row. A sensor and trim for the spacing within each pair would remove s itself; that is outside the present architecture.

## Integration

- The qdiv loop is symmetric, so a noiseless simulation can hold it at its balance point. Every deck that contains qdiv must start it off balance with an .ic on one latch output pair.
- qdiv needs no particular clock common mode because the clock is AC coupled. The 300 fF coupling capacitors and the clock gates are the load on the oscillator buffer.
- ib_div sees a 200 fF capacitor to vss and the clock-bias resistors. ib_div and ib_c2c sink into nFET diodes at about 0.87 V (ib_div) and 0.96 V (ib_c2c) at tt, which leaves 0.84 V or more across the bias block's pFET mirrors at tt.
- ib_div is a V/R current. It follows res_high_po, so the CML swing holds over process and temperature, while the regeneration gain does not (see the failures below).
- Each code raises the duty cycle of its own output (trim of out, trimb of outb), so each search lowers its code when the hi of its output's sensor is 1. The assembled level names them trim_i, trim_ib, trim_q and trim_qb, with the sensor outputs dc_hi_i, dc_hi_ib, dc_hi_q and dc_hi_qb.
- hi changes shortly after the rising edge of clk and holds until the next one.

## Failures met and fixes

- qdiv stuck at balance when hot. The first design did not divide at ff, 1.71 V, 125 °C (low R and C): qdiv.sp (kit settings, first netlist) gave 49 to 56 mV of output swing from 3.5 to 5.2 GHz, with ip and in equal. Each latch had too little gain to hold a state. An operating-point probe of qdiv alone (both clock inputs at 1.2 V, 50 µA into ib_div) gave the gain of a hold pair at balance, gm of one hold device times the load, in the table below. Below about 1 the latches sit at balance and the outputs only follow the clock. gm falls by about 13 % from 27 to 125 °C and the load is 10 % lower at low R, which together took the gain from 1.02 at tt to 0.81. The other suspects were ruled out in the failing run. The tails had headroom (their drains stayed between 0.53 and 0.77 V through the cycle), and the clock arrived (0.46 V peak to peak at cp). The bias generator's ib_div, a V/R current, was 44.7 µA at tt, 1.71 V, 125 °C and 50.6 µA at ff, 1.71 V, 125 °C in an operating point of bias.sp (50.0 µA at tt). Such a current keeps the swing I·R but not gm·R, because gm grows more slowly than the current. The hold pairs were widened from 10 to 24 µm so that they run at lower overdrive, the loads lengthened from 2.0 to 3.4 µm (about 370 to 520 Ω at tt), and the tails narrowed from 16 to 12 µm to hold the power. qdiv.sp now divides from 3.5 to 5.2 GHz at all five corners, and a probe with the oscillator buffer as the clock source and the bias block (same sizes, devices not yet fingered) divided from 3.0 to 6.0 GHz at tt, at ff, 1.71 V, 125 °C, at ss, 1.71 V, -40 °C and at ff, 1.89 V, -40 °C.

| crossing | gain, first design | gain, present design |
|---|---|---|
| tt, 1.8 V, 27 °C | 1.02 | 1.59 |
| tt, 1.71 V, 125 °C | 0.93 | 1.37 |
| ff, 1.71 V, 125 °C, low R | 0.81 | 1.20 |
| ff, 1.89 V, 125 °C, low R | 0.85 | 1.28 |
| ss, 1.71 V, 125 °C, high R | 1.04 | 1.56 |
| ff, 1.89 V, -40 °C, low R | 1.38 | 1.70 |
| ss, 1.71 V, -40 °C, high R | 1.23 | 1.90 |

- Converter's first inverters too weak at ss_cold with mismatch. In the sign-off run at commit 32afd5e two of the eight ss_cold samples failed (Corrector bench). A rerun of that run's first deck (code 16 on every output, same cells and header) with the converter's inner nodes saved showed the cause in both. The AC-coupled first inverters (1 µm nFET, 2.5 µm pFET) followed the 2 GHz input only partly, and ap and an swung between about 0.35 and 1.2 V. The second inverters then switched about a trip point that mismatch moved against that small swing, and bp and bn did not reach the rails. In sample 7 bp swung from 0.005 to 1.34 V, and the I channel's outputs were 42.62 % (clk_i) and 61.03 % (clk_ib) at code 16, beyond what the trim can correct, so both searches ran to the end of the code. In sample 2 cmos_i swung only between 0.53 and 1.77 V, the corrector's input inverter never crossed its trip point, and clk_i stayed high. The first inverters were doubled to 2 µm and 5 µm. The same decks then gave ap from 0.10 to 1.42 V, bp and bn reaching both rails, and at code 16 47.82 / 50.05 % on clk_i and clk_ib in sample 7 and 50.36 / 48.53 % in sample 2, settled within 0.005 % over the last four cycles. Two other changes were tried on the sample 7 deck and dropped. Doubling the coupling capacitors as well slowed the first inverters' bias loop, so the start run of every ss_cold sample under signoff failed its settling check (the first output checked moved by 0.13 to 0.26 % over the last four cycles). Halving the feedback resistors with them restored the settling but gave a smaller swing on ap (0.21 to 1.31 V). Widening the second inverters to 3 µm and 7.2 µm as well as the first inverters and the capacitors changed the duty cycles at code 16 by 0.45 % or less. In the block benches without mismatch (`make block BLOCK=c2c CORNER=<corner>`, schematic) the larger first inverters move the converter's duty cycle down, to 48.27 and 48.72 % on out and outb at 2.0 GHz at ss_cold (50.30 and 50.60 % before) and 49.34 and 49.72 % at tt, and they shorten its delay at 2.0 GHz from 270 to 233 ps (rise) at ss_cold and from 194 to 165 ps at tt. The converter draws 1.33 mW at tt, 1.16 mW at ss_cold and 1.39 mW at ff_hot at 2.0 GHz (1.27, 1.10 and 1.26 mW before). The trim covers the lower duty cycle: dcc.sp at ss_cold gives 33.02 to 55.81 % on out over the code.
- c2c too slow at ss, 1.71 V, -40 °C with low R and C (fixed by the larger first inverters above). In the crossing sweep (Block benches at the crossings of the ranges, commit 4731554) c2c.sp gave 51.9 % duty with 322 ps of delay at 1.75 GHz, 30.8 % and 76.2 % on out and outb at 2.0 GHz, and no edges at 2.25 GHz. qdiv.sp and dcc.sp failed at the same crossing only because the converter in them stopped switching, while qdiv itself divided with 0.47 V of swing a side. At the locked ss_cold corner (high R and C) the converter gives 50.30 % with 270 ps of delay. Low R lowers the pair's swing into the AC-coupled inverters, whose gain is lowest at ss and cold. The bench feeds a fixed 25 µA, while the bias block's V/R current rises as R falls. At that crossing bias.sp gave 23.66 µA on ib_cp against 20.0 µA at tt, and a probe of c2c.sp there with 29.6 µA into ib_c2c (the same share) switched at all three frequencies, with out and outb at 51.3 and 51.5 % at 2.0 GHz and at 50.1 and 55.0 % at 2.25 GHz. So the failure comes mostly from the bench's fixed current, but the margin at 2.25 GHz is small. With the first inverters of commit c3d6fb4 the same crossing passes with the bench's 25 µA (`python3 benches/crossings.py --blocks c2c dcc --crossings ss_1.71v_-40c_rclow`, schematic). c2c.sp gives 49.20 and 49.44 % on out and outb at 2.0 GHz with 258 ps of delay and switches at 2.25 GHz (49.20 and 49.50 %), and dcc.sp gives 48.66 % at code 16. The sweep on the present netlists (commit ccf84a9, crossing notes) passed c2c, dcc and qdiv at every one of the 42 crossings.
- qdiv stuck at balance. The first qdiv.sp run at tt with a 0.55 V clock showed 78 mV of output swing, equal waveforms on ip and in, and a ratio of 0.80 at 3.5 GHz. The symmetric loop started at its DC balance point and nothing in a noiseless run moves it off. An .ic on ip, in, qp and qn in the bench fixed it. An earlier run had divided only because its bench clock was 0.88 V per side.
- qdiv current. With a 1.5 µm bias diode the tails drew 3.8 mA at tt with the oversized bench clock. A 1.6 µm diode and the corrected 0.55 V clock gave 2.96 mA at 4 GHz.
- c2c delay and duty. The first sizing (0.6 µm first inverters, 0.42 µm keepers, 8.75 µm output pFETs) gave 225 ps of delay and both outputs above 50 % (50.85 and 51.0 %) in c2c.sp at tt, because the small first inverters could not follow the sine-like input and the output pFETs were too strong. Larger first and second inverters and output pFETs at 2.33 times the nFET gave 190 ps and 50.2 and 50.5 %.
- dcc centring. An extra footer unit in path a and an extra header unit in path b, meant to make code 16 exactly neutral, broke the mirror between the paths. With a 0.6 µm fixed footer dcc.sp at tt gave outb 62.4 % against out 42.8 % at code 0. Equal fixed parts in both paths restored the complement, at the cost of half a step at code 16.
- dcc linearity. The starved stage changes its delay as one over the bank strength, so the steps are small at mid-code and large at the ends. Two alternatives were tried in the tt sweep and dropped. Banks between the signal devices and the output gave 42 % on out at code 16 and a step backwards at the bit 4 transition. A majority gate that ANDs or ORs two delayed copies, with a binary capacitor bank setting the delay difference, moved 26 % between codes 15 and 16, because the gate's pull-up and pull-down strengths change with its mode input.
- dcc output balance. With the output pFET at 2.4 times the nFET the duty cycles of out and outb summed to 100.44 % at code 16 in dcc.sp at tt, and at 2.1 times to 98.67 %. 2.3 times brought the sum to 99.88 %.
- dsense kept its last decision. In a probe of dsense alone at tt (DC input, no mismatch, netlist of commit 9ec9dac) hi stayed at its first value for inputs from -3 to +3 mV about the reference, at a 16 ns and a 4 ns clock. The latch outputs o1 and o2 drove the NAND set-reset latch directly, and the gate that held the decision loaded its latch output with an on channel while the other saw an off one. The heavier side fell more slowly, so each decision repeated the last. Each latch output now drives an equal inverter, which is in the same state on both sides at every decision, and the inverters set a NOR latch. The same probe then gave hi 0 at -0.2 mV and 1 at +0.2 mV at both clock periods.
- dsense offset. The first offset sweep (`--offset`, tt, seeds 1 to 8, the netlist of commit 9ec9dac with the latch inverters above, not committed) gave 3.2 mV σ, 0.18 % of vdd, against half a step of 0.055 to 0.095 %. Of this 2.9 mV came from the comparator and 1.6 mV from the reference divider. A larger preamplifier pair alone (16 µm by 4 µm) lowered the comparator's share only to about 2.4 mV σ (seeds 1 to 7), so the latch dominated through the preamplifier's gain of about 5. The latch input pair went from 4 by 0.3 µm to 8 by 0.5 µm, the cross-coupled devices from 1 by 0.15 µm to 2 by 0.3 µm, and the loads from 60 to 120 kΩ, which doubled the gain. The divider units went from 0.35 to 1.41 µm wide at the same resistance. That gave 0.80 mV σ at tt (commit a4ba69f), and the 32 µm pair of commit 6c175ac 0.63 mV.
- Trial runs biased by the chain's start-up. A trial that restarts the whole path from its initial conditions, with the averager set by .ic to the mean of an earlier run at the same code, sees the duty cycle converge over the first 6 ns (38 % in the first cycle at tt). The averager integrates that error: an RC model of it driven by the simulated clk_i at tt gave -1.0 mV at 3 ns and -1.9 mV at 5 ns on the averaged node, about one step. Each run now starts from the node voltages at the end of the run before, so the path is in steady state from the start of the decision run.
- A stale preamplifier in the decision run. The first decision runs set every sensor node from the settling run, where the averages sat at the previous code's level, and the preamplifier outputs (120 kΩ with about 60 fF) had not followed. At tt with seed 1 the first of three decisions read 0 with the average 18 mV above the reference. The decision run now sets only the averager and reference nodes and lets the operating point solve the rest.
- Final run not settled at ss_cold. The first ss_cold run (seed 1) failed its own check: clk_ib moved from 52.374 to 52.352 % over the 8 cycles of a 5 ns final run, against a limit of 0.02 %. The slow AC-coupled nodes of the path were still creeping. The final run is now 6 ns and the limit 0.05 %, still small against the 49 to 51 % window and the step.
- Trimmed outb missed 49 to 51 % with one code a corrector. In the first design one sensor on out set one code, path b took the opposite sense from the same bits, and keepers tied the paths into antiphase. Over the 17 runs of the corrector bench (the table below, `python3 benches/dcc.py --corner <corner> --seed <seed>`, schematic, commit 6c175ac) the duty cycles of out and outb of one corrector summed to 98.97 to 103.48 %. The sensor trims out, and the code moves outb by the opposite amount, so the whole departure of the sum from 100 % falls on outb. With a sum S no code does better than both outputs at 50 + (S - 100)/2 %, so a sum outside 98 to 102 % fails whatever the search does. Part of the sum is systematic and comes from the converter and the corrector's output stages, as the block benches without mismatch show (second table below, commit 9f848c2), and mismatch spreads it by about ±1.5 % (100.63 to 102.83 % over the ff_hot runs, 99.33 to 103.48 % over ss_cold). Every trimmed out lay between 50.04 and 50.69 %, while the worse of out and outb met 49 to 51 % on I in 6 of the 17 runs and on Q in 2, missing on outb every time. Stronger keepers did not help: twice and four times the keeper width moved the sum at code 16 in dcc.sp at ff_hot from 101.75 to 101.52 and 101.31 %. Each output now has its own sensor and code, and the same 17 runs give 49.73 to 50.83 % on every output (Corrector bench).

| corner, seed | code i / q | clk_i | clk_ib | clk_q | clk_qb | duty_i | duty_q | quadrature (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 25 / 23 | 50.17 | 49.27 | 50.37 | 48.60 | 49.27 | 48.60 | 7.2 | 60 |
| ss_cold, 1 | 27 / 23 | 50.20 | 52.35 | 50.58 | 49.57 | 52.35 | 50.58 | 24.3 | 51 |
| ss_cold, 2 | 23 / 15 | 50.35 | 50.44 | 50.47 | 53.00 | 50.44 | 53.00 | 17.7 | 47 |
| ss_cold, 3 | 7 / 25 | 50.66 | 51.23 | 50.34 | 51.92 | 51.23 | 51.92 | 31.5 | 53 |
| ss_cold, 4 | 25 / 11 | 50.42 | 50.15 | 50.58 | 51.09 | 50.42 | 51.09 | 14.7 | 59 |
| ss_cold, 5 | 22 / 24 | 50.49 | 50.61 | 50.52 | 48.81 | 50.61 | 48.81 | 18.7 | 56 |
| ss_cold, 6 | 12 / 26 | 50.65 | 50.80 | 50.38 | 52.84 | 50.80 | 52.84 | 9.8 | 59 |
| ss_cold, 7 | 8 / 23 | 50.65 | 52.26 | 50.47 | 50.96 | 52.26 | 50.96 | 15.7 | 55 |
| ss_cold, 8 | 14 / 12 | 50.59 | 49.16 | 50.54 | 51.35 | 49.16 | 51.35 | 21.2 | 57 |
| ff_hot, 1 | 19 / 11 | 50.10 | 51.60 | 50.05 | 51.25 | 51.60 | 51.25 | 11.0 | 56 |
| ff_hot, 2 | 14 / 7 | 50.13 | 51.39 | 50.04 | 52.79 | 51.39 | 52.79 | 12.2 | 53 |
| ff_hot, 3 | 7 / 16 | 50.12 | 52.14 | 50.16 | 51.74 | 52.14 | 51.74 | 13.0 | 60 |
| ff_hot, 4 | 12 / 11 | 50.06 | 51.57 | 50.13 | 51.04 | 51.57 | 51.04 | 10.6 | 61 |
| ff_hot, 5 | 12 / 14 | 50.17 | 51.81 | 50.08 | 51.04 | 51.81 | 51.04 | 13.3 | 57 |
| ff_hot, 6 | 10 / 18 | 50.16 | 51.19 | 50.14 | 51.76 | 51.19 | 51.76 | 10.7 | 55 |
| ff_hot, 7 | 10 / 10 | 50.17 | 52.25 | 50.12 | 51.66 | 52.25 | 51.66 | 12.5 | 60 |
| ff_hot, 8 | 19 / 8 | 50.13 | 50.51 | 50.18 | 51.28 | 50.51 | 51.28 | 9.9 | 55 |

| sum of the duty cycles of out and outb (%) | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| c2c.sp at 2.0 GHz | 100.58 | 102.22 | 99.27 | 100.90 | 102.20 |
| dcc.sp at code 16 | 99.56 | 98.80 | 98.39 | 99.88 | 101.75 |

- Quadrature after trim (open, stretch row). The two-sensor corrector bench gave 7.2 ps at tt and 9.8 to 31.5 ps at ss_cold and ff_hot against 3 ps. The corrector changes the duty cycle by moving the edges in its starved stage, so codes that differ between outputs shift their rising edges against each other. The worst run (ss_cold, seed 3) had codes 7 and 25. Separate codes for each output removed the outb duty error but not this spread: with four codes the bench gives 11.9 ps at tt, 15.9 to 34.5 ps at ss_cold and 8.5 to 12.6 ps at ff_hot (commit becec49), the worst again at ss_cold with seed 3, whose codes run from 4 to 25. A corrector that holds its rising edge and moves only the falling edge would keep the quadrature of the divider.
- Keepers fought the independent codes. With a code for each path, keepers of a quarter of the third inverter between az and bz (the first design's) took part of one path's trim onto the other output. In dcc.sp at tt (`make block BLOCK=dcc CORNER=tt` on the two-code netlist with the keepers still in, not committed) trim from 0 to 31 moved out from 41.91 to 54.94 % and outb the other way from 51.48 to 49.23 %, and trimb moved outb from 42.33 to 55.46 % and out from 51.05 to 48.70 %. That is 17 % of the own output's movement on the other one, and a fifth less range than without keepers (40.79 to 56.05 %). The keepers were removed. The other output now stays within 0.001 % over the whole range of a code.
- Sensors alone drew other mismatch. The first deck of the sensors alone, fed with the outputs of the tt run with seed 1 at commit 79365a8, decided differently in 2 of its 20 decisions (the third on i and the fifth on qb), although the averages at the clock edge agreed within 0.05 µV. The kit draws each device's mismatch from one random sequence in the order of expansion, so without the chain ahead of them the sensors drew other offsets (the threshold shift of xdsense_i's preamplifier device moved from 0.19 to -0.69 mV). Draw capacitors ahead of the sensors, one for each draw of the chain, restored the chain's draws, and then all 20 decisions agreed, with the preamplifier outputs at the edge within 0.2 µV. A probe capacitor after the sensors now checks the count in every run.
- Settling runs without the latch's input pair moved the reference. With all 25 latch transistors of each sensor left out, one settling run (the fifth of the same tt run, from the same state) ended with the preamplifier outputs up to 0.41 mV and the references up to 3.3 µV away from those of the whole sensors. The input pair's gates and its floating tail load the preamplifier outputs, and the preamplifier's gate-drain capacitance carries the difference onto the reference, whose state the decision runs take over. Keeping the input pair, its tail switch and the internal precharge brought both within 0.02 µV.
- Timed search without its steps. The first timed run (tt, seed 1, commit 6c175ac) ended correctly but its script stopped on an unknown code at 0.57 µs. The transient saved only its last 60 ns, to keep the run's memory small, and ngspice then printed the digital nodes' history only from that window. The logic now writes its inputs and outputs at every clock edge to a file, and the script reads the steps from there.
- Falling edge alone from the starved footer. Removing the header bank and tying the trim stage's pFET to vdd held the rising edge within 0.32 ps over the code in dcc.sp at tt, but the code then moved out only from 50.10 % (code 0) to 50.57 % (16) and 56.01 % (31), 0.04 to 0.06 % a step at mid-code, because a starved stage's delay goes as one over the bank's strength and is steep only at the weak end. Longer and weaker banks (6 µm trim nFET, 2.5 µm fixed footer and 0.42 µm units, all 1 µm long, 2.2 µm pull-up) gave 49.12 / 50.54 / 59.37 % with 0.15 to 0.19 % a step at mid-code, still no range below code 16, and a rising edge that moved 4.0 ps. Of that, 0.5 ps came over codes 0 to 15 and the rest over codes 24 to 31, where the trim node was still at 0.14 to 0.20 V when the next rising edge began. These were trial decks of the corrector with the counting dcc bench, not committed.
- Resistor chains in the footer. A series chain with binary bypass switches, in parallel with a fixed resistor, would give the missing curvature (steep at low codes), but res_high_po_0p35 measured 1.46 kΩ at 0.5 µm long (about 1 kΩ of it in the ends), so the chain came to tens of kΩ. The trim node then stayed at 0.6 to 0.75 V through the low phase, and the rising edge moved 24 to 48 ps. nFETs as the chain's resistors (0.42 by 2.4 µm for the largest) saturated at about 30 µA with 0.86 V across, so the trim node stalled near 0.9 V and out stayed high from code 16.
- A clamp on the trim node. A pair of 2 to 4 µm nFETs from the trim node to vss, gated by the third inverter's output and by the input, was meant to finish the slow fall once the output had switched. The rising edge still moved 4.2 to 14 ps, and the clamp's gates added 17 to 52 ps of delay.
- A capacitor bank that loaded the rising edge. In the three-input candidate the late branch's bank first hung on nFET switches, which pass the low part of the swing, so it slowed the late branch's rise (72 to 124 ps over the code at tt) and left its fall unchanged. pFET switches moved the load to the fall, but the rise still charged the bank above the pFET threshold, and its slow tail kept the NAND's bottom device partly on when the fixed input switched, so the output's rising edge moved 7.7 to 8.1 ps at tt. A series switch driven by the input, with the bank precharged to vdd while the input is high, removed the load from the rising edge, and the movement fell to 0.30 ps with the same branch timing.
- qdelay with nFET capacitors only. With the banks of nFET gate capacitors alone the falling delay moved 21.3 ps over the code against 16.0 ps for the rising delay at tt, about 1 % of duty cycle, because an nFET capacitor is off below its threshold. Adding an equal pFET capacitor to each unit brought the duty change to 0.05 %. With minimum code inverters (0.42 and 1 µm) the banks' kickback on the code lines made the delay step back by 1.08 ps from code 15 to 16 at tt, and 1 µm and 2.4 µm code inverters made it monotonic at every corner.
- Trimmed outputs low at ff_hot. With the reference 0.62 % of vdd below mid-supply and the output inverter at 5 µm and 11.5 µm, every trimmed output at ff_hot lay below 50 %: `signoff sim signoff/txpll.toml dcc --corner ff_hot --samples 16` (commit 08c9c4a, schematic) gave duty_i 49.02 to 49.71 % and duty_q 49.21 to 49.64 %, and the eight samples of the sign-off set gave a mean less three standard deviations of 48.67 % for duty_i. The reference allowed for the gap between an output's mean and its duty cycle at vdd/2, but that gap moves with the corner. On the assembled path (`python3 benches/dcc.py --corner <corner> --seed <seed>`, duty at the chosen code less the sensor's mean there) it was 0.74 to 0.79 % at tt and 1.03 to 1.31 % at ss_cold with seed 1, and 0.28 to 0.40 % at ff_hot over seeds 5 and 9 to 19, where the searches ended on codes 3 to 10, on which one step is 0.2 to 0.8 % in the block deck below. The search ends on the highest code whose mean is not above the reference, so at ff_hot the outputs balanced near 49.6 % and ended up to one step lower (49.10 % in seed 9). In the corrector's block deck (benches/blocks/dcc.sp with each output's mean measured over a cycle, every corner, schematic, decks not kept) the gap at code 16 follows the output's unequal edges, 20 to 80 %:

| output inverter | figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 5 and 11.5 µm | rise / fall (ps) | 55.6 / 41.2 | 66.6 / 53.7 | 46.9 / 32.1 | 69.5 / 42.8 | 54.6 / 51.1 |
| | gap at code 16 (%) | 0.99 | 0.91 | 0.88 | 1.42 | 0.54 |
| | duty at code 16 (%) | 49.16 | 49.15 | 48.51 | 47.67 | 51.80 |
| 7.5 and 17.25 µm | rise / fall (ps) | 42.8 / 34.3 | 53.1 / 44.3 | 35.1 / 27.8 | 50.8 / 36.0 | 43.9 / 37.0 |
| | gap at code 16 (%) | 0.57 | 0.50 | 0.50 | 0.85 | 0.40 |
| | duty at code 16 (%) | 49.81 | 49.47 | 49.71 | 49.51 | 51.41 |

  The wider output inverter halves the gap's spread from ss_cold to ff_hot (0.46 % against 0.89 %) and the spread of the duty cycle at code 16 (1.9 % against 4.1 %), so the searches end nearer mid-code, where the steps are finer. Three other changes were tried in the same deck and dropped. Twice the width gave the same gap spread (0.56 % at ss_cold, 0.11 % at ff_hot) and 2.5 % of spread at code 16. The wider inverter with the third inverter also 1.5 times wider brought the spread at code 16 back to 3.8 %. A fixed header of twice the width made the low codes' steps finer (0.21 to 0.40 % over codes 2 to 6 at ff_hot against 0.41 to 0.82 %) but left the gap as it was. A reference from an inverter's own trip point was also looked at, since a weak pFET both lowers the trip point and slows the rising edge: an operating point of shorted inverters at the five corners put the trip point 2.9 % of vdd lower at -40 °C than at 125 °C but only 0.5 % lower at ss than at ff, against a gap that moves as much with the process as with the temperature, so scaled to the temperature it would have left the balance about 0.3 % off at ss and ff. It was not built. With the wider inverter and a mid-supply reference the assembled path gave a gap of 0.34 to 0.39 % at tt (seeds 1 and 2), 0.21 to 0.35 % at ss, 0.40 to 0.41 % at ff, 0.40 to 0.54 % at ss_cold (seeds 1 and 2) and 0.19 to 0.24 % at ff_hot (seeds 1, 9, 12 and 19), and trimmed outputs of 49.82 to 50.66 %. The reference now sits 0.25 % below mid-supply to centre them (In the sign-off run). The code-step figures moved by at most 3.8 % at any corner (Code changes while the clocks run), and the corrector draws about 0.17 mW more at tt in its block deck (1.92 against 1.75 mW for both paths).

  Every duty figure assumes the load of the benches, one serializer clock input with 25 fF of wire, and the datasheet's Pins table names it. With two kit inverters of 4 and 8 µm and 80 fF of wire on each output instead (a copy of benches/divider.py, not kept), `python3 benches/dcc.py --corner ss_cold --seed <seed>` at commit 3bb77af put the mean 1.50 to 1.76 % below the duty cycle, and the worst trimmed output of each seed was 51.23, 51.20, 51.09 and 51.38 % (seeds 1, 2, 4 and 5); seed 3 stopped on its start run, whose operating point came from ngspice's transient fallback.

## Code changes while the clocks run

After the start-up search every duty trim and the Q delay trim track the die temperature, one code at a time, while the 2 GHz outputs run. benches/code_step.py checks that such a change leaves no runt pulse and moves a falling edge by no more than one step. It is a command bench for signoff (`python3 benches/code_step.py`) and runs outside signoff with `python3 benches/code_step.py --corner <corner>`, where `--skew` sets the spread of the bits' arrival in seconds.

### Deck

The circuit is that of benches/blocks/qdelay.sp with the load of benches/blocks/dcc.sp: the CML source at 2 GHz into c2c, c2c into qdelay, qdelay into dcc through 5 fF of wire, and on each corrector output a serializer input inverter, 25 fF and a quadrature sensor's gates. Every trim bit (trim, trimb and the Q code) comes from a PWL source that ramps linearly in 100 ps. One transient of 82 ns a corner runs with the kit's ngspice settings, trap and KLU, and a 2 ps largest step. After 6 ns of settling, the duty codes sit at 15 for four output periods and at 16 for four, and the last two periods at each code give the steady move of each output's falling edge. The changes of the duty codes follow, then the same reference windows and changes for the Q code. trim and trimb change together, because each moves its own output alone, and the Q code is held at 16 meanwhile. The duty codes are held at 16 during the Q changes.

Each change steps 15 to 16 or back, the two directions alternating. The changes of one case start at phases half a period apart in 8 steps for each direction. Because out and outb fall half a period apart, every change lands on the falling edge of out at one phase and on that of outb at the phase half a period later, so both halves of the sweep together cover the whole period of the path in steps of 31 ps, through both edges. Three cases of bit timing are run:

| case | bits | changes | spacing |
|---|---|---|---|
| together | all five at once | 8 phases in each direction | 2 periods |
| msb_first | bit 4, then bits 3 to 0 one skew later | 2 phases in each direction | 4 periods |
| msb_last | bits 3 to 0, then bit 4 one skew later | 2 phases in each direction | 4 periods |

Between the two groups the code is 31 or 0. The control logic flow notes give no arrival time of the trim outputs at the blocks, and the constraints of the routed logic hold each output only between 0 and 12 ns after clk (output delays of 0.0 ns min and 4.0 ns max in the 16 ns period), so the bits of one code may arrive up to 12 ns apart. The bench takes a skew of two output periods (1 ns). Beyond one period the intermediate code holds over whole cycles and the outputs settle to it, so any longer skew gives the same pulses and edge moves.

| figure | meaning |
|---|---|
| pulse_min_pct | narrowest high or low pulse of out and outb at vdd/2 over every case of both trims, as a share of the 500 ps period |
| edge_step_steps | largest cycle-to-cycle move of the falling edge of out or outb, measured from the converter's falling edge, while the duty codes change, over that output's steady move from 15 to 16 |
| q_edge_step_steps | the same while the Q code changes, over the Q code's steady move |
| duty_ and q_ figures by case | the same for each trim and case, the steady moves (duty_step_out_ps and so on), and the time from the start of the change to the falling edge that moved most (worst_lead_ps) |
| cpu_s | CPU seconds of the ngspice run |

Each output falling edge is paired with a converter falling edge by its count from the first, so a lost or extra edge shows as a move of a whole period. A missing edge, a window without edges, a steady move that is not later at code 16 or a failed simulation ends the bench with a non-zero exit. signoff/txpll.toml judges pulse_min_pct against 45 % (row code_step_pulse) and both edge figures against 1.0 step (code_step_edge and code_step_q_edge) at every corner. tests/test_code_step.py checks the schedule, the sources and the measures on hand-made clocks.

### Results

`taskset -c 5 python3 benches/code_step.py --corner <corner>` (or `-c 6`), schematic, on the working tree with ip/ as in commit 847b367, one run a corner:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| steady move of the falling edge, duty 15 to 16, out / outb (ps) | 0.342 / 0.340 | 0.708 / 0.684 | 0.155 / 0.157 | 0.477 / 0.475 | 0.361 / 0.359 |
| steady move of the falling edge, Q 15 to 16, out / outb (ps) | 0.409 / 0.316 | 0.501 / 0.323 | 0.328 / 0.244 | 0.484 / 0.423 | 0.446 / 0.351 |
| narrowest pulse, duty, together / skewed (%) | 43.95 / 39.86 | 42.05 / 36.61 | 45.15 / 41.44 | 36.83 / 31.71 | 44.51 / 41.74 |
| narrowest pulse, Q, together / skewed (%) | 47.75 / 47.13 | 47.35 / 46.67 | 47.58 / 46.84 | 45.94 / 45.48 | 46.98 / 46.29 |
| largest edge move, duty, together / skewed (steps) | 72.3 / 90.2 | 38.3 / 65.2 | 112.3 / 127.8 | 75.5 / 81.8 | 54.2 / 86.2 |
| largest edge move, Q, together / skewed (steps) | 17.6 / 36.8 | 25.9 / 43.6 | 15.4 / 39.0 | 14.1 / 27.8 | 15.9 / 35.9 |
| pulse_min_pct | 39.86 | 36.61 | 41.44 | 31.71 | 41.74 |
| edge_step_steps | 90.2 | 65.2 | 127.8 | 81.8 | 86.2 |
| q_edge_step_steps | 36.8 | 43.6 | 39.0 | 27.8 | 35.9 |
| CPU (s) | 48 | 57 | 54 | 58 | 59 |

All three rows fail at every corner, with the bits together as well as skewed. The same tt deck at a 1 ps largest step (110 s CPU) gave every figure within 1 % of these (72.4 against 72.3 steps, 43.95 % for both), and in that run the steady cycles at one code repeated their delay to 0.001 ps, so the moves are not numerical. `signoff sim signoff/txpll.toml code_step --corner tt` on the same tree printed the figures of the tt run to its digits at 57 s CPU and reported the three rows missed.

With the corrector's output inverter at 7.5 µm and 17.25 µm (commit 085e1f8; Failures met and fixes, Trimmed outputs low at ff_hot), `python3 benches/code_step.py --corner <corner>` on that tree's netlists, one run a corner, six runs at a time on six cores, gave:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| steady move of the falling edge, duty 15 to 16, out / outb (ps) | 0.343 / 0.339 | 0.727 / 0.697 | 0.156 / 0.156 | 0.470 / 0.468 | 0.370 / 0.368 |
| steady move of the falling edge, Q 15 to 16, out / outb (ps) | 0.411 / 0.312 | 0.502 / 0.326 | 0.328 / 0.244 | 0.483 / 0.420 | 0.445 / 0.351 |
| narrowest pulse, duty, together / skewed (%) | 44.43 / 39.85 | 41.96 / 35.75 | 46.16 / 42.08 | 38.43 / 32.76 | 44.79 / 41.72 |
| narrowest pulse, Q, together / skewed (%) | 48.40 / 47.78 | 47.65 / 46.98 | 48.79 / 48.05 | 47.78 / 47.34 | 47.36 / 46.68 |
| largest edge move, duty, together / skewed (steps) | 73.4 / 93.6 | 38.3 / 67.2 | 114.8 / 132.6 | 77.4 / 83.9 | 54.2 / 88.8 |
| largest edge move, Q, together / skewed (steps) | 17.8 / 37.4 | 25.9 / 43.3 | 15.5 / 39.1 | 14.1 / 27.8 | 15.9 / 35.9 |
| CPU (s) | 52 | 47 | 57 | 57 | 45 |

Against the table above, pulse_min_pct moved by -2.4 to +3.3 %, edge_step_steps rose by 2.6 to 3.8 % and q_edge_step_steps by at most 1.6 %, so the three rows stay failing at every corner by about as much as before.

### Failures met

- A change with all bits together moves the edge by tens of steps. Each trim bit of the corrector has a minimum inverter (0.42 and 1 µm) that drives its own header and footer units, 1.42 µm of gate for bit 0 and 22.7 µm for bit 4. In a probe of the same deck at tt with a single change (schematic, not committed), bits 0 to 3 crossed vdd/2 at their inverters 87 to 160 ps after the start of the ramp and bit 4 at 201 ps (15 to 16) and 237 ps (16 to 15). For that time the corrector sits at code 0 (all footers on) or 31 (all footers off), and a falling edge that passes then moves by up to 29 ps at tt. The Q delay trim's code lines are equal inverters (1 and 2.4 µm) on banks from 0.42 to 6.5 µm, and code_buf4 crossed at 264 and 353 ps against 116 to 127 ps for code_buf0. Moves above 1.05 steps were found at changes that start from 20 to 500 ps before the next falling edge, and at ss_cold every phase of a Q change moved the edge by 1.2 to 14 steps, so no fixed phase of the change is safe in the present blocks.
- A trial with each bit's driver scaled to its bank (corrector trim inverters at 2^k times 0.42 and 1 µm for bit k, Q code inverters and buffers at 0.42/1, 0.5/1.2, 1/2.4, 2/4.8 and 4/9.6 µm for bits 0 to 4), a patched copy of the netlist in the run folder, reduced the moves with the bits together to 11.7 steps (duty) and 6.7 steps (Q) at tt and to 17.9 and 6.6 steps at ss_cold, with the narrowest pulse at 47.64 and 46.42 %. The rows are still missed, so matched drivers are part of a fix but not all of it. The remaining moves are taken to come from code lines that are still moving when the next edge passes, the Q banks' lines coupling into ax and out through the capacitors' channels, but this was not traced.
- A skew of a period or more holds the code at 0 or 31 for whole cycles, which gives the steady duty cycle of code 0 (31.71 % at ss_cold) and a falling edge 30 ps away at tt. No timing inside the blocks can remove this, so the five bits of each code must reach the block together. A register beside each block, clocked by clk and loading the code one clk period after the logic launched it, would do that, because every output arrives within 12 ns. The change would then also need to start in a window of the output period that the blocks' code lines can finish within, and sized drivers that all bits of a bank share. Neither the register nor that window has been built or simulated.
- A second attempt gave each channel a register at the blocks, studied at block level and not taken into the product: the I channel's ten duty bits and the Q channel's ten duty bits and five Q delay bits load on the channel's own converter output (a 0.84/2 µm inverter, 3.8 fF on the clock at tt) only after a hold signal from the logic, synchronised by two TSPC flops, has fallen, so every bit of a stable code moves on one edge. The logic raises that hold over the clk cycle before and after every code change. The corrector's trim inverters were scaled 2^k and the Q delay trim's upper code drivers 2, 4 and 8 times, which moved the static duty by 0.011 % at most at tt. Run on the code-step deck with the logic's bits up to 12 ns apart, the narrowest pulse was 48.25, 46.23, 47.97 and 47.85 % at tt, ss, ff and ff_hot, but the edge moved 5.35, 35.3, 78.5 and 1.54 steps and the Q edge 19.5, 5.32, 2.21 and 7.62 steps. At ss_cold one corrector bit did not take its code and the run is not valid. The register's fixed delay of about 400 ps at tt, from its clock to the banks, scales with the corner while the 250 ps between a channel's edges does not, and a phase probe found the window in which a duty change moves the next edge by one step at most to be 180 to 305 ps after a falling edge of the converter's output at tt but only 22 to 85 ps at ss_cold. The two registers drew 1.02 mW at tt. A load timed by a replica of the path to the trim stage, bits that switch within about 20 ps of each other and faster Q code lines would be needed, and none of these has been built.

## Operating point of the start run

The start run is the only chain run of the corrector bench that starts from the chain's initial conditions alone. ngspice's first Newton attempt from its zero guess does not converge on that deck, and the operating point then comes from gmin stepping. In the 40 start runs of the clean-clone run at commit 6566b45, 37 ended with true gmin stepping after dynamic gmin stepping failed, and ss_cold samples 6 to 8 ended with dynamic gmin stepping. Every later chain run starts from a stored state and converges at the first attempt.

`.option noopiter` on the start deck alone skips the first attempt. Dynamic gmin stepping starts again from zero, so the operating point does not depend on the skipped attempt. The option saved about 100 of the operating point's 2000 to 2500 Newton iterations, under 1 CPU s in a start run of 33 to 46 s, which is smaller than the spread between runs of the same deck, so it was left out of the bench. The runs below were made with it on the working tree on commit 82bf40b.

### Check against the clean-clone run

The whole bench with the option ran on ff_hot sample 5 and tt sample 1 of the clean-clone run (schematic with the extracted qdiv that signoff's netlist holds, that run's header), through the bench's signoff mode, with the committed and the changed benches/dcc.py one after the other on the same cores (`taskset -c 2,7`, the kit's spinit, one thread). The committed bench reproduced the clean-clone run's log line for line. With the change, every line of the log (each decision's output means to five digits, hi and quad_hi), every stored column of all 21 runs, every deck after the start run, the printed operating point of the start run (551 nodes) and the figures were the same as without it.

| sample | codes i / ib / q / qb / qd | start run CPU (s), without / with | bench CPU (s), without / with |
|---|---|---|---|
| ff_hot 5 | 8 / 3 / 8 / 5 / 16 | 40 / 35 | 144.0 / 131.1 |
| tt 1 | 23 / 25 / 23 / 23 / 4 | 46 / 36 | 145.8 / 125.9 |

The start deck of ff_hot sample 5 alone, with ngspice's rusage, took 32.85 s without and 33.41 s with the option, at 9916 and 9815 Newton iterations, so the differences in the table are the machine's variance and not the option.

With the change, `python3 benches/dcc.py --corner tt` (schematic qdiv) ran without failure at seeds 1 to 5, through the same signoff mode with a run folder of its own, and took 617 CPU s. Seeds 6 to 8 and the same seeds without the change were not run.

### Other cuts tried

Each variant ran on the start deck of ff_hot sample 5 from the clean-clone run, stopped after 10 ps, so that the operating point dominates. Iterations are those of the operating point, and the operating point is compared node by node with the clean-clone run's.

| variant | iterations | analysis (s) | operating point |
|---|---|---|---|
| as committed | 2002 | 14.2 | |
| itl1 = 500 / 1000 | 2801 / 3801 | 23.4 / 32.2 | the same |
| noopiter | 1900 | 14.6 | the same |
| source stepping alone (gminsteps = 0) | 501 | 4.3 | quadrature sensor's off_b at 1.58 V instead of 0.18 V |
| nodeset of every node from the clean-clone operating point | 7 | 0.6 | |
| nodeset of the bias block alone, or of both sensors alone | 2003 | 16.4 / 17.7 | |
| nodeset of the sensors' latches in a decided state | 2002 | 15.7 | |
| nodeset of the bias block and the duty sensors' preamplifiers (nb, pt, pm, pp), 60 nodes | 31 | 0.6 | 27 latch nodes differ |

A guess converged at the first attempt only when it held both the bias block and the duty sensors' preamplifiers, and a guess for either alone did not help. Such a guess is not usable in the bench for two reasons. The 60 values of ff_hot sample 5 gave no first-attempt convergence on the start decks of tt sample 1 and ss_cold sample 1 (2510 and 2470 iterations), so every corner would need its own table. Gmin stepping also leaves many of the sensors' output latches, which are precharged and undecided in the start run, at their unstable midpoint (q and qb near 0.88 V at ff_hot, 111 of the 200 latches of the duty and quadrature sensors in the 40 start runs), and a converging guess resolves them, so that operating point is not the same. Source stepping fails at tt sample 1 and ss_cold sample 1 and falls back to ngspice's transient operating point, which the bench rejects.
