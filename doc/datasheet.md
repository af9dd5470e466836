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

DATASHEET_TABLE
