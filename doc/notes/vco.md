# Oscillator design notes

The oscillator is a tail-less complementary cross-coupled pair (nFET 80 µm, pFET 160 µm, both at 0.15 µm) with a res_high_po resistor in series with every drain (100 Ω on the nFET side, 50 Ω on the pFET side). The tank is the external 1.5 nH coil with a fixed MIM capacitor, a 5-bit binary bank of 31 switched MIM units (15 fF differential a unit), and five pfet_01v8 varactor units. A CML buffer, AC-coupled to the tank and biased at 1.26 V, drives the divider. Band code 0 is the highest frequency, since a set bit switches its capacitance in.

All figures below are schematic figures from benches/blocks/vco.sp and benches/blocks/vco_start.sp, run with `make block` at the corner named.

## Results

Frequency in GHz, trap with a 5 ps maximum step, mean period over 40 cycles after 15 ns.

| corner | band | 0.45 V | 0.85 V | 1.25 V |
|---|---|---|---|---|
| tt | 0 | 4.413 | 4.573 | 4.718 |
| tt | 15 | 3.917 | 4.034 | 4.138 |
| tt | 16 | 3.890 | 4.004 | 4.107 |
| tt | 17 | 3.863 | 3.975 | 4.076 |
| tt | 31 | 3.536 | 3.627 | 3.704 |
| ss | 0 | 4.292 | 4.462 | 4.538 |
| ss | 16 | 3.733 | 3.855 | 3.902 |
| ss | 31 | 3.366 | 3.463 | 3.494 |
| ff | 0 | 4.553 | 4.698 | 4.862 |
| ff | 16 | 4.063 | 4.167 | 4.287 |
| ff | 31 | 3.722 | 3.803 | 3.898 |

| figure | tt | ss | ff |
|---|---|---|---|
| core current, band 16 at 0.85 V (mA) | 2.27 | 1.95 | 2.75 |
| buffer current with its bias divider (mA) | 2.04 | 1.94 | 2.10 |
| oscillator power (mW) | 7.75 | 6.65 | 9.18 |
| tank amplitude, differential peak, band 16 (V) | 0.95 | 0.71 | 1.20 |
| smallest tank amplitude of the 15 cases (V) | 0.80 | 0.52 | 1.09 |
| buffer output, peak to peak per side, smallest (V) | 0.70 | 0.62 | 0.68 |
| Kvco of band 16, 0.45 to 0.85 V (MHz/V) | 286 | 306 | 261 |
| Kvco of band 16, 0.85 to 1.25 V (MHz/V) | 256 | 117 | 299 |
| step from band 16 to 17 (MHz) | 28.9 | 30.3 | 27.5 |
| smallest reach from 0.85 V, bands 0, 15, 16, 17, 31 (MHz) | 77.8 | 30.8 | 81.3 |
| smallest overlap of bands 15, 16, 17 (steps) | 6.4 | 4.5 | 7.0 |

The start-up bench kicks every one of the 32 bands with 20 fC at vctrl 0.45 V. Every band reaches at least 0.80 V (tt), 0.52 V (ss) and 1.09 V (ff) of differential peak by 15 ns.

The tank common mode sits near 0.95 V at tt. Kvco at tt is above the 150 to 200 MHz/V of the plan, and at ss it falls to about 120 MHz/V above 0.85 V. This is the price of keeping one step of reach at ss (see the varactor note below). A smaller varactor would bring tt into range but would leave band 31 at ss with less than 28 MHz of reach above 0.85 V.

## Design notes

### Drain resistance sets the amplitude

With 257 Ω and 129 Ω drain resistors the tank reached only 0.91 V differential peak, and widening the pair from 40 µm to 60 µm did not raise it. The resistors, not the device width, limit the current peaks. A scratch core bench with an ideal tank capacitor at tt gave 1.68 V with the resistors shorted, 1.34 V at 100 Ω and 0.68 V at 400 Ω. The first value is 100 Ω, the largest round value that keeps band 31 above 0.5 V at ss. Saturation at balance does not bind, since the nFET has 0.57 V of Vds above Vdsat at ss with 70 mV across its resistor.

### Buffer input common mode

The tank common mode near 0.9 V is too low for a DC-coupled nFET pair. A 16 µm pair needs its source at 0.21 V to carry 1 mA with its gate at 1.15 V, which leaves no room for the tail. The buffer is therefore AC-coupled through 100 fF and biased at 1.26 V from a res_high_po divider, which leaves the tail 0.33 V at tt and 0.26 V at ss.

### Varactor reach collapses at ss

The first tank (tank common mode 0.88 V, six varactor units) reached only 27 MHz above 0.85 V in band 16 and 17 MHz in band 31 at ss (vco bench, ss). The C-V minimum of the pfet_01v8 varactor moves from a gate-to-well voltage of -0.45 V at tt to -0.3 V at 125 °C, so the top of the control range runs into the inversion side, where the capacitance rises again. Frequency then peaks near 1.1 V at ss and falls beyond it.

Three ways to raise the tank common mode were tried. A longer nFET moved it only 25 mV because the pair runs close to threshold. An lvt pFET raised the balance point by 0.14 V, but the oscillating common mode stayed at 0.92 V. The C-V of an hvt device showed the same inversion side. What worked is a supply return resistance ten times the feed (129 Ω against 10.8 Ω), which lifts the core's local ground to about 0.18 V and the tank common mode to 0.95 V at tt. Together with the wider pair this gives 31 MHz of reach in band 31 at ss with five varactor units.

### Start-up at ss in band 31

With the raised local ground and a 48 µm nFET, band 31 at ss and 0.45 V had grown to only 0.05 V differential peak by 15 ns (vco bench, ss). Widening the pair to 80 µm and 160 µm brought it to 0.52 V. The core still draws 4.1 mW at tt against its 6.3 mW budget.

### Measures that fail

A failed measure in this ngspice leaves no vector in the new plot, and an expression that names it then aborts. Both benches set every measured vector to an impossible value before the measure and test it afterwards. A failed case prints an error line and the deck exits with status 1.
