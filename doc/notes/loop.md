# Closing the loop

The loop was closed first around behavioural stand-ins and then with each part swapped for its transistors. Every run below is the lock bench (benches/txpll_bench.py) at tt on the schematic, started with `make loop STAGE=<stage> CORNER=tt`: open-loop runs find the band and the preset, and the closed loop runs 1.5 µs from pump enable with the reference 0.5 ns late.

| stage | oscillator | dividers and output path | detector, pump, filter, bias, reference buffer | phase error, last 20 cycles | settle | closed-loop CPU |
|---|---|---|---|---|---|---|
| osc | behavioural, 150 MHz/V | behavioural divide-by-32 | transistors | 10.1 ps | 450 ns | 786 s |
| div | transistors | event-driven divide-by-32 | transistors | 11.1 ps | 211 ns | 1006 s |
| transistor | transistors | transistors | transistors | TRANSISTOR_ROW |

The swap of the dividers and the output path to transistors broke the loop twice, and the two earlier swaps showed two more findings.

## Start error lost on the way from the open loop

The first transistor run started with 60 ps of error instead of 500 ps (lock bench, tt, first transistor run). The open-loop runs held vctrl through the bench, while the closed loop started vctrl and the filter's zero node from initial conditions and let them float. When the oscillator starts, the tank's common mode rises by about 40 mV, the varactors couple that step onto vctrl (+45 mV at 4 ns), and vctrl relaxes through R1 with a time constant of about 33 ns. The oscillator ran up to 10 MHz fast before the pump was enabled, and the divider's first edge also landed about two oscillator cycles later than in the open loop. The closed loop is now preceded by a held run of its own deck with the pump off for 132 ns. The reference is aligned on a feedback edge of that run after 120 ns, when the filter has settled, and the pump is enabled 2 ns before that edge. The frequency error at enable is printed from the held run (start_freq_error_mhz).

## Divider power-up state differed between the held and the closed run

At ff the closed loop started with the reference 4 ns early instead of 0.5 ns late, slipped a cycle with vctrl down to 0.14 V, and relocked only after 1 us (lock bench, ff, first run with the held deck). The held run had driven the pump enable from a plain source and the closed run through a resistor, and the reference had another delay from t=0. The operating point then resolved the static divider's latches to the other state, so its output moved by half a period. Both runs now have exactly the same deck until 60 ns: the reference is a PWL clock whose edges from 60 ns on are shifted by the alignment, and the held run's pump enable comes after its end. At tt the remaining difference between the held and the closed feedback edge is about 35 ps, because the detector still toggles the pump switches while the pump is off and their charge moves vctrl by a different amount when the reference phase changes.

## Static phase offset of 54 ps

With every block on transistors the loop locked in frequency but held the reference 54 ps late (lock bench, tt, two runs with the first and the refitted detector drivers), above the 50 ps of the lock_typical row. At the lowest pump code a 54 ps offset means about 6.5 fC a cycle of net charge from the pump while both switches conduct. The pump's replica amplifier could not hold the dummy node while only one switch pointed at vctrl, so the dummy wandered by up to 0.23 V and the steering branches shared charge with vctrl at every switching edge. The amplifier was given an output stage that sources and sinks the full pump current (pump notes).

## Control voltage ripple at twice the oscillator frequency

In the div stage the loop settled 8 mV below the preset that the open-loop runs had found, about 2.5 MHz of tuning. The varactor wells sit on vctrl, so the tank's common-mode current at 2f0 flows into the filter, and vctrl carried about ±30 mV at 8 GHz in lock (C2 is 40 Ω there). The varactor's C-V is not linear over that swing, so the mean capacitance differs from the one at a clean vctrl. The open-loop runs held vctrl with an ideal source, which shorted the ripple. The bench now holds vctrl through 1 kΩ with the filter in place and its zero node started at the same voltage, so the filter loads vctrl at 2f0 exactly as in lock.

## Loop gain above the window at tt

The transistor oscillator's Kvco at the lock point is about 310 MHz/V at tt, against the 150 MHz/V of the plan. The lowest pump code (120 µA) then gives a loop gain 1.26 times nominal, above the +22 % of the plan's window, and the div stage's phase error undershot to -250 ps after a 590 ps start. The loop settles, but the bandwidth row (model, not built yet) will see this. The fix belongs to the oscillator (a smaller varactor or one with a flatter C-V at ss) or to the pump's lowest code, and is open.

## Operating point stalled at ff

Under the kit's ngspice settings (ngbehavior hsa, which signoff applies to every run), one open-loop deck at ff (band 22, vctrl 0.809 V) failed iteration, gmin stepping and source stepping at the operating point, and ngspice's fallback, a 10 µs transient in 100 ns steps, ran for more than 15 CPU minutes without finishing (first sign-off run in CI). Every deck now bounds that fallback to 1 ns in 10 ps steps (`optran 1 1 1 10p 1n 0`), which finished the same deck's operating point in about 30 s. In the next sign-off run the ff open-loop runs converged, but the held run needed the same fallback, and the oscillator then stood 77 MHz below the preset at pump enable (3.923 GHz against 4.002 GHz open loop). The loop was still pulling in after 1.5 µs, with 89.6 ps of error and 199 ppm of frequency error. A 1 ns transient is probably too short for the bank's switch bias nodes, which are fed through large resistors, to reach their operating point. The fix is open, and lock_corners stands in signoff/pending. Runs outside signoff take the kit's own spinit (ngbehavior hsa, ng_nomodcheck), so they see the same models as the sign-off runs. The block benches in benches/blocks/ were run without those settings.
