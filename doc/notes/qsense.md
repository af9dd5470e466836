# Quadrature sensor design notes

qsense decides whether clk_q lies nearer clk_ib than clk_i, from the rising edges of the four CMOS outputs alone. It drives the search of the Q channel's delay trim (the architecture, Beyond the specification, Clocks that keep their quadrature after trim). Every figure below comes from the schematic with estimated wire loads, simulated with the kit's ngspice settings. No layout has been drawn.

## Design

Two matched set-reset latches time the two intervals. Latch a is set by the rising edge of clk_i and reset by the rising edge of clk_q, and latch b is set by the rising edge of clk_q and reset by the rising edge of clk_ib. A latch is set through an nFET stack whose upper device takes the set clock directly. The lower device is gated by en, the set clock inverted by a weak inverter, so the stack conducts only for 52 to 74 ps after the set edge (ff, tt and ss) and is open long before the reset arrives a quarter period later. The reset clock, inverted once, drives a wide pFET that pulls the latch back up. A weak, long keeper holds both states. The falling edges of the clocks only end the set window and release the reset, so they do not time either interval as long as every duty cycle lies well inside 25 to 75 %. Because both latches are the same circuit fed one quarter period apart, their delays and edge shapes cancel in the difference.

Latches c and d are dummies of the same circuit, set by clk_ib and clk_qb and reset by clk_qb and clk_i. Every clock then drives exactly one set input and one reset input, with the same gate area (2.19 µm²) and the same switching, so the four outputs see equal loads.

The latch output off_a (off_b) is high outside its interval and is the node that is averaged. Its mean is about 0.69 of vdd (1.24 V at tt), which keeps the nFET preamplifier in saturation. The complementary node on_a, high during the interval, averages near 0.3 of vdd, where that preamplifier would be cut off. Each average comes from two RC sections of 100 kΩ (res_high_po_0p35) and 300 fF (MIM), as in dsense.

The comparator follows dsense. A resistively loaded nFET preamplifier drives a clocked latch that evaluates while clk is high, and two equal inverters set a NOR set-reset latch that holds the decision through the precharge. Its offset is made small by area. The preamplifier pair is 128 by 4 µm (four times dsense's), the loads are 120 kΩ of res_high_po_1p41, the latch input pair is 16 by 1 µm and the cross-coupled pairs are 4 by 0.5 µm. avg_b drives the side that raises quad_hi, so quad_hi is 1 when avg_b is above avg_a. That is the case when the interval of latch a is the longer one, so quad_hi is 1 when clk_q is late. quad_hi changes shortly after the rising edge of clk and holds until the next one.

A skew s of clk_q lengthens one interval by s and shortens the other by s. The interval difference is therefore 2s, and the averages part by 2s·vdd/T, 7.2 mV per ps of skew at 1.8 V. The block bench measures 6.1 to 8.0 mV per ps over the corners.

The sensor has 73 MOSFETs, 7 resistors, 4 MIM capacitors and 8 wire-load capacitors.

## Ports

| port | direction | function |
|---|---|---|
| clk_i | in | sets latch a, resets dummy d |
| clk_q | in | resets latch a, sets latch b |
| clk_ib | in | resets latch b, sets dummy c |
| clk_qb | in | resets dummy c, sets dummy d |
| clk | in | comparator clock, evaluates while high |
| quad_hi | out | 1 when clk_q lies nearer clk_ib than clk_i (clk_q late) |
| vdd, vss | supply | |

| internal node | meaning |
|---|---|
| off_a, off_b | latch outputs, low from the set edge to the reset edge |
| on_a, on_b | their complements, high during the interval |
| rb_a, rb_b | reset clock inverted, gate of the reset pull-up |
| en_a, en_b | set clock inverted, closes the set stack |
| a1_a, avg_a, a1_b, avg_b | first node and average of each averager |
| pm, pp | preamplifier outputs (pm on the avg_b device) |
| o1, o2, q, qb | comparator latch outputs and the held decision |

## Block bench

benches/blocks/qsense.sp (`make block BLOCK=qsense CORNER=<corner>`) drives the sensor from four kit inverters (4.6 µm nFET, 14 µm pFET), each loaded by a serializer input inverter (4 and 8 µm) and 25 fF. At tt they give clk_q 42 ps rising and 33 ps falling, 20 to 80 %. clk_q is moved by the parameter skew. The duty cycles are 49 % on clk_i and clk_qb and 51 % on clk_q and clk_ib, and two further runs at ±1 ps set all four to 50 %. The averagers start at vdd·(0.75 − skew/T − 0.061) on side a and vdd·(0.75 + skew/T − 0.061) on side b, near the tt steady state, because their 30 ns sections would need about 200 ns to settle. The comparator clock rises at 8 and 24 ns from a kit inverter. The bench prints the averaged difference at 23.9 ns, the difference of the latch output means over four periods (the steady state that the averagers approach), both decisions and the sensor's power from 8 to 24 ns. decides is 1 when every decision is right.

The figures are from `make block BLOCK=qsense CORNER=<corner>` on the working tree on ebaa3db (tt) and 5ed22e1 (the other corners), which differ only in the control logic and its documents.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| mean_b − mean_a at −3 / −1 / +1 / +3 ps (mV) | −22.98 / −7.82 / 7.43 / 22.73 | −17.50 / −5.39 / 6.80 / 19.01 | −24.80 / −8.94 / 7.11 / 23.01 | −20.28 / −6.23 / 8.00 / 22.13 | −19.65 / −6.72 / 6.33 / 19.39 |
| avg_b − avg_a at the second decision, −3 / −1 / +1 / +3 ps (mV) | −21.27 / −7.14 / 7.18 / 21.31 | −20.43 / −6.82 / 6.87 / 20.48 | −22.09 / −7.41 / 7.44 / 22.12 | −20.16 / −6.77 / 6.84 / 20.23 | −20.30 / −6.79 / 6.83 / 20.34 |
| quad_hi at −3 / −1 / +1 / +3 ps, both decisions | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 |
| mean_b − mean_a at ±1 ps, all duty cycles 50 % (mV) | −8.23 / 7.10 | −6.71 / 5.82 | −8.15 / 7.60 | −7.96 / 6.28 | −7.01 / 6.24 |
| quad_hi at ±1 ps, all duty cycles 50 % | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| slope from ±3 ps (mV/ps) | 7.62 | 6.09 | 7.97 | 7.07 | 6.51 |
| systematic offset, 49/51 % duty cycles (ps) | −0.03 | +0.12 | −0.12 | +0.13 | −0.03 |
| systematic offset, 50 % duty cycles (ps) | −0.07 | −0.07 | −0.04 | −0.12 | −0.06 |
| clk_q rise / fall, 20 to 80 % (ps) | 42.3 / 33.1 | 46.5 / 44.3 | 37.6 / 23.9 | 52.7 / 33.5 | 40.5 / 39.6 |
| power (µW) | 1653 | 1536 | 1802 | 1389 | 1539 |
| CPU (s) | 38 | 35 | 31 | 36 | 37 |

Every decision is right at every corner. The systematic offset is the skew at which the means cross, from the ±1 ps runs and the slope. The 2 % duty differences move it by 0.03 to 0.24 ps (ss_cold), against 2.5 ps for each percent with an XOR of I and Q, so the decision follows the rising edges but not perfectly at the slow corners. The averaged differences at the decisions are mostly those of the initial conditions, and they lie within 3 mV of the steady-state means.

Most of the power is the switching of the four latches at 2 GHz, of which the two dummies are half. dsense, with the same comparator bias, draws about 50 µW.

The sensor loads each output with 2.19 µm² of gate. With the corrector's output stage (5 µm nFET, 11.5 µm pFET) in the block bench's place, clk_q rose in 51.7 ps and fell in 30.5 ps at tt with the sensor, and in 34.7 and 23.6 ps without it (a probe of the same deck, one run, not kept). The corrector's output stage is now a 7.5 µm nFET and a 17.25 µm pFET, sized with this load on its output (output-path notes).

## Offset

benches/qsense.py (`python3 benches/qsense.py --corner tt,ss_cold,ff_hot --seeds 1-8`) finds the skew of clk_q at which the majority of three decisions flips, for each mismatch sample (`.option seed=N` with the kit's mismatch switched on). The clocks are ideal ramps of 43 ps rising and 33 ps falling (20 to 80 %), so no driver's mismatch enters. The sensor is the first device of every deck, so the kit draws the same mismatch for it in each of the two decks of a sample (the bias node agreed to the last printed digit in both decks of tt, seed 1).

The first deck runs the whole sensor with the comparator precharged, at −2 and +2 ps, and takes the means of off_a and off_b over four periods. These give the latches' offset and slope. The second deck holds the clocks still and feeds both averagers, through their own resistors, from sources at the steady state that those means give for a trial skew (the netlist is ip/qsense.sp with the averager inputs moved to two ports, so the device order is kept). It bisects the skew over ±2 ps to 0.01 ps in one deck, each trial deciding by the majority of three edges of a 62.5 MHz clock, as the controller does. The latches' share is the skew at which their means cross, and the comparator's share is the rest. The ripple of the averages after two sections is left out of the second deck.

The figures are from that command on the working tree on ebaa3db. They are skews of clk_q. The interval difference is twice the skew.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset, mean / σ (ps of skew) | 0.16 / 0.33 | 0.15 / 0.55 | 0.15 / 0.39 |
| largest offset over 8 seeds (ps of skew) | 0.71 | 1.12 | 0.74 |
| same, as interval difference (ps) | 1.43 | 2.24 | 1.48 |
| comparator's share, mean / σ (ps of skew) | −0.014 / 0.037 | −0.012 / 0.037 | −0.016 / 0.052 |
| latches' share, σ (ps of skew) | 0.33 | 0.56 | 0.41 |
| slope (mV per ps of skew) | 7.70 to 7.73 | 7.02 to 7.12 | 6.98 to 7.06 |
| CPU for 8 seeds (s) | 196 | 192 | 213 |

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| tt (ps of skew) | 0.17 | 0.25 | 0.04 | −0.07 | 0.43 | 0.15 | −0.38 | 0.71 |
| ss_cold (ps of skew) | −0.09 | 0.13 | 0.02 | −0.03 | 0.61 | 0.22 | −0.79 | 1.12 |
| ff_hot (ps of skew) | 0.18 | 0.16 | 0.00 | −0.04 | 0.58 | 0.09 | −0.55 | 0.74 |

The requirement is not met. The offset must stay under half the trim step. A step of about 0.5 ps moves Q by 0.5 ps and the interval difference by 1 ps, so half a step is 0.25 ps of skew, or 0.5 ps referred to the interval difference. The comparator meets it with margin: its σ of 0.037 to 0.052 ps of skew is 0.07 to 0.10 ps of interval difference (0.26 to 0.37 mV). The latches do not. Their σ of 0.33 to 0.56 ps of skew, 0.66 to 1.12 ps of interval difference, is 1.3 to 2.2 times the target, and the largest sample reaches 1.12 ps of skew (ss_cold, seed 8), more than two trim steps.

The cause is the threshold mismatch of the devices that take the clock edges, divided by the edge's slope of about 25 mV/ps. In a sensitivity probe at tt (10 mV on one gate at a time, the front deck of the bench, not kept) the set device moved the crossing by 0.28 ps of skew, the reset inverter's nFET by 0.21 ps and the reset pull-up by 0.14 ps, while the other devices probed (the stack's lower device, the enable inverter and the output inverter) moved it by 0.03 ps or less. A 2 % wider device moved it by 0.12 to 0.16 ps for the set stack, the reset inverter and the pull-up. The threshold spread falls only with the square root of gate area, so halving the latches' share needs about four times the clock-facing gate area, and the load it puts on the outputs. The present 2.19 µm² per output already slows the rise of the corrector's output stage from 35 to 52 ps (above). A sensor that reads the intervals with this accuracy needs its own offset removed, for example by exchanging the two latches' roles between two searches and taking the mean, which needs a control input that the port list does not have.

## CPU

| run | CPU (s) |
|---|---|
| block bench, one corner (six transients of 26 ns) | 31 to 38 |
| offset, one corner of 8 seeds | 192 to 213 |
| offset, one seed: latch deck / comparator deck | 2 to 3 / 22 to 24 |
| tests/test_qsense.py (two skews, two decks each) | 6 |

## Failures met and fixes

- Set pulse longer than the interval. The first latches were NAND-style with a three-inverter pulse generator on each input and a cross-coupled keeper. At tt the set pulse lasted 116 ps against the 125 ps to the reset, the off node rose through the 1 µm keeper in about 100 ps, and the sensor drew 1.7 mW. The latch was rebuilt around a direct reset pull-up.
- Reset fought the set stack. The next latch cut its set stack with the inverted reset clock. At 4 µm it worked but gave 0.83 ps σ of skew (tt, seeds 1 to 6). Widening it to 8 µm made the inverted reset slower, and the stack and the pull-up then fought at every reset, so the stack's lower device moved the crossing by 0.60 ps for 10 mV (0.03 ps before). The stack is now opened by the set clock's own inverter well before the reset.
- Set window too long with three inverters. A three-inverter enable gave 119 ps at tt and 159 ps at ss, past the reset, and still 103 ps at tt with its inverters widened. One weak inverter (0.6 µm nFET against the 8 µm stack gate) gives 64 ps at tt, 74 ps at ss and 52 ps at ff.
- Bench edges slowed by the sensor. With the corrector's output stage as the bench's driver the larger sensor slowed clk_q to 51 ps rising. The bench's drivers were widened to 4.6 and 14 µm to give 42 and 33 ps (see the load figures above).
- Offset over the mismatch run not met (open). See Offset.
- Duty cycles leak into the decision at the slow corners (open). 2 % duty differences move the crossing by 0.24 ps at ss_cold and 0.19 ps at ss. A keeper of 0.15 µm length instead of 1 µm reduced this to 0.16 ps at ss_cold in one probe and was not adopted, because the offset runs were made on the 1 µm keeper.

## In the corrector bench

The corrector bench (output-path notes, Corrector bench) simulates the whole sensor in every chain run, the start run and the duty trials included, because the sensor's clock-facing gates are part of the load on the four outputs that the duty search trims. A front of the sensor for the start run and the duty trials, built like the duty sensors' front, was tried and is not used. It moved the outputs' means by about two codes of the duty trim and saved no CPU that stands out from the machine's variance.

Two fronts were tried, each a copy of ip/qsense.sp in which the other transistors became draw capacitors (a MIM capacitor on ground, one mismatch draw) in their own places, so the probe after the sensors took the whole sensor's value in every deck.

| front | kept | replaced by draw capacitors | added |
|---|---|---|---|
| clock-facing devices | Xrn, Xrp, Xen, Xep and Xss of each latch (20 transistors), the averagers, the bias and load resistors | the other 53 transistors, and the wire loads Cwo1 and Cwo2, whose nodes had no device left | 1 GΩ from quad_hi to vss, from each off node to vdd and from each stack node m to vss |
| stacks and pull-ups | as above, and Xse and Xu of each latch (28 transistors) | the keepers and the comparator (45 transistors), Cwo1 and Cwo2 | 1 GΩ from quad_hi to vss |

The decks were the start run and the second duty trial of ff_hot sample 5 from the clean-clone run at commit 6566b45, as signoff wrote them (schematic, with the extracted divider that signoff's netlist holds), with only the qsense subcircuit changed or its card left out. They ran with `ngspice -b` pinned to one core, with the kit's spinit and one thread, on the working tree at commit 9cd7859. The trial decks of every variant start from the whole sensor's state at the end of the start run. The whole deck gave the clean-clone run's means of all four outputs to the printed digit. Duty cycles are over the last four cycles at vdd/2, in percent.

| deck | figure | whole sensor | clock-facing front | stacks and pull-ups | no sensor |
|---|---|---|---|---|---|
| start run (10 ns, code 16) | clk_i / clk_ib / clk_q / clk_qb | 50.82 / 52.21 / 50.91 / 51.42 | 50.59 / 52.00 / 50.74 / 51.07 | 50.80 / 52.20 / 50.90 / 51.41 | 50.47 / 51.91 / 50.64 / 50.95 |
| start run | largest change of a duty cycle / of a mean | | 0.354 % / 6.02 mV | 0.017 % / 0.25 mV | 0.474 % / 5.61 mV |
| start run | quadrature error (ps) | 11.67 | 11.77 | 11.68 | 11.69 |
| start run | time points / Newton iterations | 2008 / 9916 | 2008 / 9818 | 2008 / 9884 | 2008 / 9783 |
| start run | CPU (s), each run | 26.9, 32.3, 33.0, 40.0, 42.8 | 37.3, 38.8 | 30.8, 36.5, 39.9 | 24.9, 29.7 |
| second duty trial (3.5 ns) | clk_i / clk_ib / clk_q / clk_qb | 49.71 / 51.09 / 49.76 / 50.35 | 49.42 / 50.84 / 49.60 / 49.92 | 49.69 / 51.07 / 49.75 / 50.34 | 49.27 / 50.70 / 49.47 / 49.80 |
| second duty trial | largest change of a duty cycle / of a mean | | 0.430 % / 7.18 mV | 0.018 % / 0.24 mV | 0.550 % / 6.52 mV |
| second duty trial | Newton iterations | 2822 | 2786 | 2811 | 2772 |
| second duty trial | CPU (s), each run | 5.8, 7.0, 7.2 | 6.5, 6.5 | 5.8, 6.5 | 5.1, 5.4, 7.0 |

In that sample one code of the trim moved clk_i's mean by about 3 mV at ff_hot (0.84713 V at code 9 and 0.84409 V at code 8 in the clean-clone run's decisions), so the clock-facing front would have chosen codes for a lighter load than the final run and the serializer see, by about two codes. The set device's channel charge depends on its off and stack nodes, and the reset and enable inverters lose the 8 µm gates that they drive, so no holding of those nodes by resistors gives the real load. The front that keeps the stacks and the pull-ups gives the load within 0.02 %, but it still carries every fast node of the latches and saved nothing measurable.

The time step stays at its 5 ps limit in every variant, so the sensor costs only its device evaluations, not time points. The same deck took 26.9 to 42.8 CPU s over five runs, so only runs made side by side compare. In the two side-by-side pairs the start run took 2.0 and 2.7 s less with no sensor at all, and in the duty trial the pairs differ by -0.1 to 1.9 s. Leaving the sensor out of the start run and the four duty trials would therefore save at most about 10 CPU s a sample (about 400 over the 40 samples), and it moves the duty cycles by up to 0.55 %. The start run's operating point takes about 2000 Newton iterations in every variant, with or without the sensor, and 41 to 51 % of the start run's analysis time by ngspice's rusage.

The full bench was not run at ff_hot or tt with either front, because the start and trial decks already showed the clock-facing front moving the means by about two codes.

Failures met:

- Floating wire loads in the front. Replacing the comparator left Cwo1 and Cwo2 on nodes with no device, and the operating point failed ("Transient solution failed", no time point). The front drops the wire loads of nodes left without a device.
- A deck with the sensor's card commented out but cw_quad_hi kept leaves quad_hi with a capacitor alone, and its operating point fails in the same way after 13.8 to 19.2 CPU s with no transient. A valid deck without the sensor must leave out cw_quad_hi and the sensor's nodes in .ic and wrdata as well. The figures of 17.2 and 21.2 s for the start run without the sensor (TXPLL, CPU ledger) lie in that range, well below the 24.9 and 29.7 s of the valid deck, and are likely of such failed runs.
- Clock-facing front moved the load (not adopted). Cause and figures above. The whole sensor stays in every chain run.
