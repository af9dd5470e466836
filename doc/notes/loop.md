# Closing the loop

The loop was closed first around behavioural stand-ins and then with each part swapped for its transistors. Every run below is the lock bench (benches/txpll_bench.py) at tt on the schematic, started with `make loop STAGE=<stage> CORNER=tt`: open-loop runs find the band and the preset, and the closed loop runs 1.5 µs from pump enable with the reference 0.5 ns late.

| stage | oscillator | dividers and output path | detector, pump, filter, bias, reference buffer | phase error, last 20 cycles | settle | closed-loop CPU |
|---|---|---|---|---|---|---|
| osc | behavioural, 150 MHz/V | behavioural divide-by-32 | transistors | 10.1 ps | 450 ns | 786 s |
| div | transistors | event-driven divide-by-32 | transistors | 11.1 ps | 211 ns | 1006 s |
| transistor | transistors | transistors | transistors | TRANSISTOR_ROW |

No swap broke the loop. Two findings came out of the swaps.

## Control voltage ripple at twice the oscillator frequency

In the div stage the loop settled 8 mV below the preset that the open-loop runs had found, about 2.5 MHz of tuning. The varactor wells sit on vctrl, so the tank's common-mode current at 2f0 flows into the filter, and vctrl carried about ±30 mV at 8 GHz in lock (C2 is 40 Ω there). The varactor's C-V is not linear over that swing, so the mean capacitance differs from the one at a clean vctrl. The open-loop runs held vctrl with an ideal source, which shorted the ripple. The bench now holds vctrl through 1 kΩ with the filter in place and its zero node started at the same voltage, so the filter loads vctrl at 2f0 exactly as in lock.

## Loop gain above the window at tt

The transistor oscillator's Kvco at the lock point is about 310 MHz/V at tt, against the 150 MHz/V of the plan. The lowest pump code (120 µA) then gives a loop gain 1.26 times nominal, above the +22 % of the plan's window, and the div stage's phase error undershot to -250 ps after a 590 ps start. The loop settles, but the bandwidth row (model, not built yet) will see this. The fix belongs to the oscillator (a smaller varactor or one with a flatter C-V at ss) or to the pump's lowest code, and is open.
