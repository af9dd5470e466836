# Output path design notes

These notes cover the CML quadrature divider (qdiv), the CML-to-CMOS converter (c2c), the duty-cycle corrector (dcc) and the duty sensor (dsense). Every figure comes from the schematic with estimated wire loads, simulated by the block benches in benches/blocks with `make block BLOCK=<name> CORNER=<corner>`.

## Design

qdiv is a master-slave pair of CML latches with res_high_po loads (about 370 Ω). The clock is AC coupled through 150 fF MIM capacitors onto the gates of the tail devices, which are biased from the ib_div diode through 20 kΩ resistors at ten times its current. A conventional tail below a clock pair was not used, because with a 0.7 V threshold and the clock common mode near vdd-0.3 V the clock pair would sit in triode. The master gives I and the slave Q, so Q lags I by a quarter of the output period.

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

The benches feed ib_div with 50 µA and ib_c2c with 25 µA at every corner, so the ss and ff currents do not follow res_high_po as the bias block will. Power counts the bias current. The dcc figures include the charging of its output loads (a kit inverter of 4 µm and 8 µm plus 25 fF on each output).

qdiv (benches/blocks/qdiv.sp, clock from a CML stage at 0.55 V per side, loaded by two c2c):

| corner | clock (GHz) | ratio | I to Q error (ps) | swing per side (V) | power (mW) |
|---|---|---|---|---|---|
| tt | 3.5 / 4.0 / 4.5 | 2.000 | 0.58 / 0.51 / 0.45 | 0.53 / 0.51 / 0.49 | 5.40 / 5.32 / 5.25 |
| ss | 3.5 / 4.0 / 4.5 | 2.000 | 0.65 / 0.55 / 0.48 | 0.54 / 0.52 / 0.50 | 4.76 / 4.69 / 4.62 |
| ff | 3.5 / 4.0 / 4.5 | 2.000 | 0.43 / 0.37 / 0.34 | 0.63 / 0.63 / 0.62 | 7.24 / 7.18 / 7.12 |

c2c (benches/blocks/c2c.sp, 1.75 / 2.0 / 2.25 GHz):

| corner | duty out (%) | duty outb (%) | delay rise / fall at 2 GHz (ps) | power (mW) |
|---|---|---|---|---|
| tt | 50.01 / 50.22 / 50.40 | 50.40 / 50.46 / 50.58 | 190 / 191 | 1.22 / 1.31 / 1.40 |
| ss | 50.56 / 50.85 / 51.11 | 51.40 / 51.43 / 51.61 | 226 / 230 | 1.14 / 1.22 / 1.30 |
| ff | 49.50 / 49.62 / 49.74 | 49.61 / 49.72 / 49.83 | 151 / 149 | 1.32 / 1.43 / 1.53 |

dcc (benches/blocks/dcc.sp, c2c into dcc at 2 GHz):

| corner | code | duty out (%) | duty outb (%) | delay c2c out to dcc out (ps) | power (mW) |
|---|---|---|---|---|---|
| tt | 16 / 0 / 31 | 49.78 / 41.26 / 56.73 | 50.11 / 57.27 / 41.70 | 167 / 205 / 164 | 1.58 |
| ss | 16 / 0 / 31 | 49.40 / 37.31 / 59.94 | 49.89 / 60.86 / 38.41 | 217 / 266 / 211 | 1.45 |
| ff | 16 / 0 / 31 | 49.27 / 42.89 / 53.95 | 49.41 / 54.29 / 43.14 | 129 / 159 / 127 | 1.71 |

The step is not uniform. A sweep of the same bench at tt gives 0.11 to 0.19 % a code between codes 8 and 24, about 0.4 % between 4 and 8 and between 24 and 28, and about 1.4 % over the last four codes at each end. The sum of the duty cycles of out and outb stays within 0.27 % of 100 % for codes 8 to 24 and drifts to 98.4 % at codes 0 and 31. At code 18, where out reaches 50.01 % at tt, outb is 49.86 %.

dsense (benches/blocks/dsense.sp, averages started from their steady state):

| corner | average minus reference at 49.5 / 50.5 % (mV) | hi at 49.5 / 50.5 % | disturbance after the clock edge (mV) | power (µW) |
|---|---|---|---|---|
| tt | -8.26 / 9.74 | 0 / 1 | 0.19 | 45 |
| ss | -8.04 / 9.06 | 0 / 1 | 0.16 | 36 |
| ff | -8.43 / 10.47 | 0 / 1 | 0.25 | 54 |

The offset was not simulated with mismatch. From the kit's threshold mismatch the preamplifier pair gives about 1.2 mV σ and the latch pair, divided by the preamplifier gain, about 0.5 mV. The mismatch of the res_high_po units in the reference divider adds to this and has not been estimated.

## Integration

- The qdiv loop is symmetric, so a noiseless simulation can hold it at its balance point. Every deck that contains qdiv must start it off balance with an .ic on one latch output pair.
- qdiv needs no particular clock common mode because the clock is AC coupled. The 150 fF coupling capacitors and the clock gates are the load on the oscillator buffer.
- ib_div sees a 200 fF capacitor to vss and the clock-bias resistors. ib_div and ib_c2c sink into nFET diodes at about 0.87 V (ib_div) and 0.96 V (ib_c2c) at tt, which leaves 0.84 V or more across the bias block's pFET mirrors at tt.
- The trim code raises the duty cycle of out, so the search lowers the code when hi is 1.
- hi changes shortly after the rising edge of clk and holds until the next one.

## Failures met and fixes

- qdiv stuck at balance. The first qdiv.sp run at tt with a 0.55 V clock showed 78 mV of output swing, equal waveforms on ip and in, and a ratio of 0.80 at 3.5 GHz. The symmetric loop started at its DC balance point and nothing in a noiseless run moves it off. An .ic on ip, in, qp and qn in the bench fixed it. An earlier run had divided only because its bench clock was 0.88 V per side.
- qdiv current. With a 1.5 µm bias diode the tails drew 3.8 mA at tt with the oversized bench clock. A 1.6 µm diode and the corrected 0.55 V clock gave 2.96 mA at 4 GHz.
- c2c delay and duty. The first sizing (0.6 µm first inverters, 0.42 µm keepers, 8.75 µm output pFETs) gave 225 ps of delay and both outputs above 50 % (50.85 and 51.0 %) in c2c.sp at tt, because the small first inverters could not follow the sine-like input and the output pFETs were too strong. Larger first and second inverters and output pFETs at 2.33 times the nFET gave 190 ps and 50.2 and 50.5 %.
- dcc centring. An extra footer unit in path a and an extra header unit in path b, meant to make code 16 exactly neutral, broke the mirror between the paths. With a 0.6 µm fixed footer dcc.sp at tt gave outb 62.4 % against out 42.8 % at code 0. Equal fixed parts in both paths restored the complement, at the cost of half a step at code 16.
- dcc linearity. The starved stage changes its delay as one over the bank strength, so the steps are small at mid-code and large at the ends. Two alternatives were tried in the tt sweep and dropped. Banks between the signal devices and the output gave 42 % on out at code 16 and a step backwards at the bit 4 transition. A majority gate that ANDs or ORs two delayed copies, with a binary capacitor bank setting the delay difference, moved 26 % between codes 15 and 16, because the gate's pull-up and pull-down strengths change with its mode input.
- dcc output balance. With the output pFET at 2.4 times the nFET the duty cycles of out and outb summed to 100.44 % at code 16 in dcc.sp at tt, and at 2.1 times to 98.67 %. 2.3 times brought the sum to 99.88 %.
