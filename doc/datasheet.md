# TXPLL datasheet

The TXPLL multiplies a 125 MHz reference by 32 to 4.0 GHz and delivers four 2 GHz CMOS clock phases for a quarter-rate serializer. The oscillator is a tail-less complementary LC core with a res_high_po resistor in series with each drain, tuned by a 5-bit switched MIM bank and pfet_01v8 accumulation varactors. The coil is a separate cell, connected at tp and tn.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| junction temperature | -40 to 125 °C |
| reference | 125 MHz CMOS, 0 to vdd |
| output frequency | 2.0 GHz (oscillator 4.0 GHz) |

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 125 MHz reference |
| clk_ctl | out | reference divided by two (62.5 MHz), clock of the control logic and the duty sensors |
| clk_fb | out | oscillator divided by 32, to the control logic's counter |
| tp, tn | inout | coil terminals |
| vctrl | inout | control voltage, for test and for a bench that holds it |
| band4 to band0 | in | oscillator band; code 0 is the highest frequency |
| icp3 to icp0 | in | pump current, 120 µA + 10 µA × code |
| bias_en | in | bias generator enable |
| cp_en | in | pump enable |
| force_en, force_sel1, force_sel0 | in | connect vctrl to the force voltage 0.65 V (1), 0.85 V (2) or 1.05 V (3); the pump is off while force_en is high |
| trim_i4 to trim_i0, trim_q4 to trim_q0 | in | duty trim of each channel, offset binary, 16 neutral; a higher code raises the duty cycle of clk_i or clk_q |
| dc_hi_i, dc_hi_q | out | duty sensor decisions, 1 when the output's duty cycle is above 50 %, updated on the rising edge of clk_ctl |
| clk_i, clk_ib, clk_q, clk_qb | out | 2 GHz output phases |
| vdd, vss | supply | 1.8 V and ground |

## Characteristics

Block figures come from the block benches in benches/blocks/, run once at each corner with `make block BLOCK=<bench> CORNER=<corner>` on the schematic with estimated wire loads. Bias pins were fed from bench sources at their tt values. Loop figures come from the lock bench and are listed in the README's results.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| oscillator, band 31 at 0.45 V to band 0 at 1.25 V (GHz) | 3.536 to 4.718 | 3.366 to 4.538 | 3.722 to 4.862 | vco |
| band 16 at 0.85 V (GHz) | 4.004 | 3.855 | 4.167 | vco |
| step from band 16 to 17 (MHz) | 28.9 | 30.3 | 27.5 | vco |
| Kvco of band 16, below and above 0.85 V (MHz/V) | 286, 256 | 306, 117 | 261, 299 | vco |
| smallest reach from 0.85 V, bands 0, 15, 16, 17, 31 (MHz) | 77.8 | 30.8 | 81.3 | vco |
| tank amplitude, band 16, differential peak (V) | 0.95 | 0.71 | 1.20 | vco |
| oscillator core and buffer power (mW) | 7.75 | 6.65 | 9.18 | vco |
| quadrature divider, I to Q error at 4 GHz, no mismatch (ps) | 0.51 | 0.55 | 0.37 | qdiv |
| quadrature divider power at 4 GHz (mW) | 5.32 | 4.69 | 7.18 | qdiv |
| corrector duty, out and outb at code 16 (%) | 49.78, 50.11 | 49.40, 49.89 | 49.27, 49.41 | dcc |
| corrector duty of out, code 0 to 31 (%) | 41.26 to 56.73 | 37.31 to 59.94 | 42.89 to 53.95 | dcc |
| divider chain ratio from 1.7 to 2.3 GHz | 16 | 16 | 16 | div4 |
| divider chain delay, div4_tspc in to div4_static out (ps) | 753 | 976 | 596 | div4 |
| reference buffer delay, rise (ps) | 107 | 133 | 87 | refbuf |
| detector pulse width at zero offset (ps) | 396 | 531 | 310 | pfdcp |
| pump current at code 0, 8, 15, vctrl 0.85 V (uA) | 121.6, 201.1, 269.3 | 122.0, 201.7, 270.4 | 121.2, 200.2, 268.2 | cp |
| pump current with feedback 1 ns early or late, code 8 (uA) | 199.0 to 199.2 | 198.9 to 199.0 | 197.9 to 198.3 | pfdcp |
| pump charge per cycle at zero offset, vctrl 0.65 to 1.05 V (fC) | -1.32 to -0.84 | -0.85 to -0.46 | -0.75 to -0.38 | pfdcp |
| bias currents ib_cp, ib_buf (uA) | 20.0, 50.0 | 16.3, 40.6 | 24.5, 61.2 | bias |
| force voltages lo, mid, hi (V) | 0.649, 0.848, 1.048 | 0.616, 0.806, 0.995 | 0.681, 0.891, 1.100 | bias |
| filter R1, C1, C2 | 15.0 kΩ, 43.9 pF, 0.52 pF | 17.5 kΩ, 49.2 pF, 0.58 pF | 12.9 kΩ, 38.8 pF, 0.46 pF | lpf |

None of these was run with mismatch, and none at the crossings of the ranges (slow and cold, fast and hot at low supply).
