# Output path design notes

The output path takes the buffered 4 GHz oscillator through the CML quadrature divider (qdiv) into a CML-to-CMOS converter (c2c), a duty-cycle corrector (dcc) and a duty sensor (dsense) on each of the I and Q channels. Every figure comes from the schematic with estimated wire loads, simulated by the block benches in benches/blocks with `make block BLOCK=<name> CORNER=<corner>`.

## Design

qdiv is a master-slave pair of CML latches with res_high_po loads of about 520 Ω at tt. The clock is AC coupled through 150 fF MIM capacitors onto the gates of the tail devices. A 20 kΩ resistor biases each clock gate from the ib_div diode (1.6 µm), so each 12 µm tail carries 7.5 times the diode current (375 µA at tt) with no clock. A conventional tail below a clock pair was not used, because with a 0.7 V threshold and the clock common mode near vdd-0.3 V the clock pair would sit in triode. The track pairs are 10 µm and the hold pairs 24 µm. The wide hold pairs run at low overdrive, so each latch keeps a regeneration gain (gm of a hold device times the load) of 1.2 or more at the hot, low-resistance crossings where the first design stopped dividing. The master gives I and the slave Q, so Q lags I by a quarter of the output period. Every device wider than 5 µm is split into fingers of 2.5 to 4 µm.

c2c is an nFET pair with a tail mirrored eight times from ib_c2c and 3 kΩ loads, AC coupled into two inverters that are held at their own trip point by 40 kΩ feedback resistors. Two inverter stages with cross-coupled keepers follow. out follows inp.

dcc has one path from in to out and a mirror path from inb to outb. Each path has an input inverter, a trim stage whose nFET is starved by a footer bank and whose pFET is starved by a header bank, a third inverter and the output inverter. Keepers tie the two third-inverter outputs into antiphase. The duty cycle of out rises with the code. Path b uses the opposite sense from the same bits, so outb moves as the complement of out.

dsense averages the output through two RC sections of 100 kΩ and 300 fF (30 ns each) and builds the mid-supply reference from the same resistor units and capacitors, so both sides see the same source resistance. A resistively loaded nFET preamplifier (8 µm by 2 µm pair, 10 µA tail from a 200 kΩ bias resistor) drives a clocked latch that evaluates while clk is high, and a NAND set-reset latch holds the decision through the precharge. hi is 1 when the average of out is above mid-supply.

## Ports

| block | ports, in order |
|---|---|
| qdiv | cp cn ip in qp qn ib_div vdd vss |
| c2c | inp inn out outb ib_c2c vdd vss |
| dcc | in inb trim4 trim3 trim2 trim1 trim0 out outb vdd vss |
| dsense | out clk hi vdd vss |

## Results

The benches feed ib_div with 50 µA and ib_c2c with 25 µA at every corner, so the currents do not follow res_high_po as the bias block makes them. Power counts the bias current. The dcc figures include the charging of its output loads (a kit inverter of 4 µm and 8 µm plus 25 fF on each output). The figures below come from one run of each block bench at each corner on the netlists of commit 9f848c2, `make block BLOCK=<bench> CORNER=<corner>` with the kit's ngspice settings.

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

dcc (benches/blocks/dcc.sp, c2c into dcc at 2 GHz):

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| duty of out, code 0 / 16 / 31 (%) | 40.57 / 49.62 / 56.78 | 36.41 / 49.14 / 60.01 | 42.27 / 49.07 / 53.93 | 35.65 / 49.62 / 59.22 | 42.33 / 50.86 / 58.01 |
| duty of outb, code 0 / 16 / 31 (%) | 57.28 / 49.94 / 40.98 | 60.90 / 49.66 / 37.50 | 54.29 / 49.32 / 42.53 | 60.18 / 50.26 / 36.69 | 58.22 / 50.89 / 42.40 |
| delay from c2c out to dcc out at code 16 (ps) | 167 | 218 | 130 | 206 | 164 |
| power at code 16 (mW) | 1.57 | 1.45 | 1.70 | 1.36 | 1.48 |

The step is not uniform. A sweep of the same bench at tt (first netlist, before the devices were fingered) gave 0.11 to 0.19 % a code between codes 8 and 24, about 0.4 % between 4 and 8 and between 24 and 28, and about 1.4 % over the last four codes at each end. The sum of the duty cycles of out and outb stayed within 0.27 % of 100 % for codes 8 to 24 and drifted to 98.4 % at codes 0 and 31.

dsense (benches/blocks/dsense.sp, averages started from their steady state):

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| average less reference at 49.5 / 50.5 % (mV) | -8.26 / 9.74 | -8.04 / 9.06 | -8.43 / 10.46 | -7.98 / 9.11 | -7.69 / 9.41 |
| hi at 49.5 / 50.5 % | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| disturbance after the clock edge (mV) | 0.22 | 0.18 | 0.28 | 0.17 | 0.29 |
| power (µW) | 42 | 37 | 53 | 34 | 41 |

The offset was not simulated with mismatch. From the kit's threshold mismatch the preamplifier pair gives about 1.2 mV σ and the latch pair, divided by the preamplifier gain, about 0.5 mV. The mismatch of the res_high_po units in the reference divider adds to this and has not been estimated.

Each of these benches prints a verdict line for the crossing sweep: divides (qdiv), switches (c2c, both duty cycles within 40 to 60 %), trims (dcc, out rising and outb falling with the code) and decides (dsense, both decisions right at 49.5 and 50.5 %).

## Integration

- The qdiv loop is symmetric, so a noiseless simulation can hold it at its balance point. Every deck that contains qdiv must start it off balance with an .ic on one latch output pair.
- qdiv needs no particular clock common mode because the clock is AC coupled. The 150 fF coupling capacitors and the clock gates are the load on the oscillator buffer.
- ib_div sees a 200 fF capacitor to vss and the clock-bias resistors. ib_div and ib_c2c sink into nFET diodes at about 0.87 V (ib_div) and 0.96 V (ib_c2c) at tt, which leaves 0.84 V or more across the bias block's pFET mirrors at tt.
- ib_div is a V/R current. It follows res_high_po, so the CML swing holds over process and temperature, while the regeneration gain does not (see the failures below).
- The trim code raises the duty cycle of out, so the search lowers the code when hi is 1.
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

- c2c too slow at ss, 1.71 V, -40 °C with low R and C (open). In the crossing sweep (Block benches at the crossings of the ranges, commit 4731554) c2c.sp gave 51.9 % duty with 322 ps of delay at 1.75 GHz, 30.8 % and 76.2 % on out and outb at 2.0 GHz, and no edges at 2.25 GHz. qdiv.sp and dcc.sp failed at the same crossing only because the converter in them stopped switching, while qdiv itself divided with 0.47 V of swing a side. At the locked ss_cold corner (high R and C) the converter gives 50.30 % with 270 ps of delay. Low R lowers the pair's swing into the AC-coupled inverters, whose gain is lowest at ss and cold. The bench feeds a fixed 25 µA, while the bias block's V/R current rises as R falls. At that crossing bias.sp gave 23.66 µA on ib_cp against 20.0 µA at tt, and a probe of c2c.sp there with 29.6 µA into ib_c2c (the same share) switched at all three frequencies, with out and outb at 51.3 and 51.5 % at 2.0 GHz and at 50.1 and 55.0 % at 2.25 GHz. So the failure comes mostly from the bench's fixed current, but the margin at 2.25 GHz is small. It is not mended, and the case stays a failure of the sweep. A larger pair tail or load, or stronger first inverters, are the candidates.
- qdiv stuck at balance. The first qdiv.sp run at tt with a 0.55 V clock showed 78 mV of output swing, equal waveforms on ip and in, and a ratio of 0.80 at 3.5 GHz. The symmetric loop started at its DC balance point and nothing in a noiseless run moves it off. An .ic on ip, in, qp and qn in the bench fixed it. An earlier run had divided only because its bench clock was 0.88 V per side.
- qdiv current. With a 1.5 µm bias diode the tails drew 3.8 mA at tt with the oversized bench clock. A 1.6 µm diode and the corrected 0.55 V clock gave 2.96 mA at 4 GHz.
- c2c delay and duty. The first sizing (0.6 µm first inverters, 0.42 µm keepers, 8.75 µm output pFETs) gave 225 ps of delay and both outputs above 50 % (50.85 and 51.0 %) in c2c.sp at tt, because the small first inverters could not follow the sine-like input and the output pFETs were too strong. Larger first and second inverters and output pFETs at 2.33 times the nFET gave 190 ps and 50.2 and 50.5 %.
- dcc centring. An extra footer unit in path a and an extra header unit in path b, meant to make code 16 exactly neutral, broke the mirror between the paths. With a 0.6 µm fixed footer dcc.sp at tt gave outb 62.4 % against out 42.8 % at code 0. Equal fixed parts in both paths restored the complement, at the cost of half a step at code 16.
- dcc linearity. The starved stage changes its delay as one over the bank strength, so the steps are small at mid-code and large at the ends. Two alternatives were tried in the tt sweep and dropped. Banks between the signal devices and the output gave 42 % on out at code 16 and a step backwards at the bit 4 transition. A majority gate that ANDs or ORs two delayed copies, with a binary capacitor bank setting the delay difference, moved 26 % between codes 15 and 16, because the gate's pull-up and pull-down strengths change with its mode input.
- dcc output balance. With the output pFET at 2.4 times the nFET the duty cycles of out and outb summed to 100.44 % at code 16 in dcc.sp at tt, and at 2.1 times to 98.67 %. 2.3 times brought the sum to 99.88 %.
