# Charge pump, loop filter and bias generator

## Design

The pump (cp) steers two always-on cascoded currents between vctrl and a dummy node. A rail-to-rail replica amplifier (an nFET and a pFET five-transistor half sharing one output, lvt input pairs) holds the dummy node at vctrl. The down current comes from an nFET bank of 5 µA units (24 base units and binary bits of 2, 4, 8 and 16 units), so Icp is 120 µA plus 10 µA per code step for 20 µA into ib_cp. A half-scale copy of the same bank feeds a wide-swing pFET mirror of ratio 2 for the up current. The code switches the bank gates, and cp_en low or force_en high grounds every bank gate and lifts the pFET mirror gate to vdd. The steering switches are lvt transmission gates, and half-size lvt devices with source and drain on vctrl, driven in antiphase, take back the output gates' channel charge. force_sel selects one of three lvt transmission gates from vforce_lo, vforce_mid or vforce_hi to vctrl while force_en is high (select 0 connects none).

The filter (lpf) is R1 of res_high_po_0p35 (15.0 kΩ) in series with C1 of 25 MIM units of 29.5 µm square (43.9 pF), and a 0.5 pF MIM unit for C2. A single MIM is limited to 30 µm on a side (1.8 pF), so C1 cannot be built from 2.75 pF units.

The bias generator forces a fifth of the supply, from a res_high_po divider, across a 17.8 kΩ res_high_po with a pFET-input amplifier and an nFET. The resulting 20 µA is mirrored by cascoded pFETs built from one 8 µm finger. A start-up branch pulls the mirror gate down while a copy of the core current is absent and draws under 1 µA once running. The force voltages come from a ladder of 36 equal 1 kΩ units (13, 4, 4, 15) and scale with the supply. en low opens both dividers and turns every output off.

## Ports

| block | ports, in order |
|---|---|
| cp | up upb dn dnb icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss |
| lpf | vctrl vss |
| bias | en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss |

## Results

All figures are from the schematic, run with `make block BLOCK=<name> CORNER=<corner>`. The cp bench feeds ib_cp from a 20 µA bench source, so its currents do not include the bias generator's corner spread.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| Icp at code 0, 8, 15 (up, vctrl 0.85 V) | cp | 121.6, 201.1, 269.3 µA | 122.0, 201.7, 270.4 µA | 121.2, 200.2, 268.2 µA |
| worst up/down mismatch, codes 0, 8, 15, vctrl 0.45 to 1.25 V | cp | 0.51 % | 0.56 % | 0.51 % |
| charge per cycle, 200 ps pulses at 125 MHz, vctrl 0.65, 0.85, 1.05 V | cp | 1.64, 0.66, -0.28 fC | 0.80, 1.77, 0.49 fC | 2.82, 1.07, -0.04 fC |
| leakage into vctrl, pump parked | cp | under 0.01 nA | -0.32 nA | under 0.01 nA |
| force switch resistance, lo, mid, hi | cp | 0.81, 0.92, 1.00 kΩ | 1.30, 1.40, 1.46 kΩ | 0.52, 0.60, 0.68 kΩ |
| pump supply power at code 8 | cp | 605 µW | 578 µW | 633 µW |
| R1, C1, C2 (MIM and R1 parasitics) | lpf | 15.0 kΩ, 43.9 pF, 0.52 pF | 17.5 kΩ, 49.2 pF, 0.58 pF | 12.9 kΩ, 38.8 pF, 0.46 pF |
| ib_cp, ib_buf, ib_div, ib_c2c1, ib_c2c0 | bias | 20.0, 50.0, 50.0, 25.0, 25.0 µA | 16.3, 40.6, 40.6, 20.3, 20.3 µA | 24.5, 61.2, 61.2, 30.6, 30.6 µA |
| output change, load at 0.5 V against 0.9 V | bias | under 0.05 % | under 0.05 % | under 0.1 % |
| vforce_lo, vforce_mid, vforce_hi | bias | 0.649, 0.848, 1.048 V | 0.616, 0.806, 0.995 V | 0.681, 0.891, 1.100 V |
| vforce_mid source resistance | bias | 8.96 kΩ | 10.4 kΩ | 7.71 kΩ |
| vctrl forced from 0.45 V to mid, 63 % and 1 % of the step | bias | 0.33, 4.3 µs | 0.61, 5.9 µs | 0.17, 3.2 µs |
| start-up, en high 4 µs after the supply, to 99 % | bias | 0.67 µs | 1.14 µs | 0.38 µs |
| bias supply power with all outputs loaded | bias | 477 µW | 369 µW | 614 µW |
| supply current with en low | bias | 5 nA | 81 nA | 1 nA |

The bias currents follow res_high_po and the supply (-19 % at ss, +22 % at ff), so Icp·R1 stays within the supply's ±5 %. The 1 % settling of a forced vctrl is set by R1·C1, not by the ladder. Mismatch is largest at code 15 with vctrl at 1.25 V, because the up current falls and the down current rises with vctrl (0.5 µA and 0.9 µA from 0.45 to 1.25 V at tt). The parked leakage at ss (125 °C) is 2.6 fC a cycle, which the loop returns as a static phase offset, so it adds to the charge error at that corner.

## Design failures

Normal-Vt steering gates dropped 200 mV at mid range. In the first cp-tt run with vctrl at 0.85 V, up_node sat at 1.05 V, because the nFET has little overdrive with its body effect and the pFET is near threshold there, and Iup fell 1.4 % at vctrl 1.25 V. The steering gates were changed to lvt devices of 0.35 µm length, which drop about 65 mV.

The pFET cascode bias diode (1/4 µm) was too weak. In cp-tt the up source had 0.52 V across it and left the cascode no headroom at high vctrl. A 1/1 µm diode puts 0.22 V across the source, and the nFET cascode diode was widened to 1.4 µm for 0.22 V on the bank.

Mirrors of single-finger devices of different widths did not ratio. In bias-tt the 80 µm outputs gave 48.8 µA against 19.8 µA from the 32 µm core (1.2 % low), and a test at tt put a 32 µm pFET 8 % off four 8 µm ones, because the kit's models are binned by finger width. Every mirror is now built from one finger width with nf, which also removed the 0.5 % up/down offset in the pump.

The pFET switches of the two dividers (1 µm and 4 µm) dropped 2 to 3 % of the supply. In bias-tt the currents came out 2.7 % low and vforce_lo 0.635 V. The switches were widened to 10 µm and 40 µm.

A 0.42/20 µm start-up pull-up fails the model's parameter check at ss (Pclm negative in that bin) and stopped bias-ss. It was replaced by 0.5/15 µm.

Charge per cycle was 4.5 fC at vctrl 1.05 V in cp-tt with plain steering gates. With an ideal buffer on the dummy node it grew to 6.4 fC, so the cause was the output gates' channel charge and feed-through, which shifts with vctrl as the pFET takes over. Half-size antiphase devices on vctrl brought it to -0.28 fC, and to under 2.9 fC at every corner over 0.65 to 1.05 V.

The cp bench first preset its three pulsed pumps with .ic on vctrl. The operating point failed to converge and the transient fallback left the replica amplifier's nFET half off and the dummy node at 0.23 V, which read as 48 fC a cycle. The bench now holds each vctrl with a bench source through a switch that opens at 1 ns.

## Steering switches and the detector

The steering gates first loaded each of up, upb, dn and dnb with about 44 µm of 0.35 µm gate, which the detector's small output stages could not drive (pulses 63 ps wide that never reached 90 % of the supply). The nFETs of the transmission gates are now lvt devices of 6/0.15 µm and the cancellation nFETs 3/0.15 µm, which cuts their gate area from 2.8 to 0.9 µm². The lvt pFET has no bin below 0.35 µm, and a narrower one costs up current at the top of the range. A probe of the switch section at ss with code 15 lost 0.7 % of the up current at vctrl 1.25 V with a 16 µm pFET, and a normal-Vt pFET of 12/0.15 µm dropped 250 mV at mid range, so the pFETs stay at 24 µm. The gate area is now 13.5 µm² on up and dn and 9.8 µm² on upb and dnb, against 15.4 and 12.6 µm² before. The switch drop at 0.45 V fell from 104 to 73 mV in that probe, which moves the down cascode from just out of saturation to just inside it.

With the new switches, cp.sp at tt gives a worst mismatch of 0.51 % (unchanged) and 2.06, 0.32 and -0.29 fC a cycle at 0.65, 0.85 and 1.05 V. cp.sp was not rerun at ss and ff. The pair's figures with the detector are in the divider notes, from pfdcp.sp.

### Gain lost on one-sided pulses

The pump delivers less than Icp times the difference of the pulse widths. In pfdcp.sp at code 8 (201 µA static) the mean current at ±100 ps of offset corresponds to 165 to 170 µA and at ±1 ns to 142 to 145 µA at every corner, and a probe at ±20 ps at tt gave 186 µA. While only one switch points at vctrl, the other current is steered into the dummy node, which the replica amplifier cannot hold. At 1 ns late the dummy node fell from 0.85 to 0.62 V at tt, and up_node and dn_node give back their charge to vctrl when they are switched over. A 1 pF MIM on the dummy node raised the figure for 1 ns late from 152 to 165 µA at tt and the ±20 ps figure only to 189 µA, so it was not kept. The loop model should take the pump gain from the pulsed figures rather than from the static Icp (0.83 of it at ±100 ps), or the amplifier needs an output stage that carries Icp.

The recovery is slow at ss. In the first pfdcp-ss run the operating point left one flip-flop set, up stayed on for 5 ns, the dummy node of the 0.85 V pump fell to 0.16 V and took about 40 ns to return, and the zero-offset charge read -67 fC a cycle. The bench now clears both flip-flops with a pair of edges at 1.5 ns. In the loop the same happens after every large phase step during acquisition.

## Class-AB replica amplifier

The dummy node is now held by a two-stage amplifier. The two five-transistor halves stay as the rail-to-rail input stage, with the inputs swapped so that the nFET half drives the gate of a pFET output device and the pFET half the gate of an nFET output device. A floating pair (one pFET and one nFET between the two gates, biased from two diode stacks) fixes the sum of the two gate voltages, so either half moves both gates and the stage keeps both sourcing and sinking at each end of the control range, where one input pair is off. The output devices idle at about 30 µA and source or sink over 300 µA. Two 0.5 pF Miller capacitors compensate the amplifier, and the dummy node carries 3.6 pF of MIM (two 30 µm units), which holds it during the first nanosecond of a one-sided pulse until the amplifier takes over. Every bias comes from the pump's own 5 µA unit gates (ib_cp and the helper diode), so no new reference branch is needed.

The amplifier draws about 45 µA more than the old one (81 µW at tt), which puts the pfd, cp and bias budget of 1.4 mW about 0.04 mW over.

### Results with the class-AB amplifier

All figures are from the schematic. They replace the rows for pump power and charge per cycle in the results table above.

| figure | bench | tt | ss | ff |
|---|---|---|---|---|
| pump gain from ±100 ps of offset, code 8, vctrl 0.65, 0.85, 1.05 V | pfdcp | 210.3, 210.3, 209.7 µA | 210.4, 210.5, 210.4 µA | 208.1, 208.5, 207.4 µA |
| pump gain from ±1 ns of offset | pfdcp | 199.2, 199.0, 199.0 µA | 199.0, 198.9, 198.9 µA | 198.3, 198.0, 197.9 µA |
| charge per cycle at zero offset, with the detector | pfdcp | -0.84, -1.32, -1.18 fC | -0.46, -0.48, -0.85 fC | -0.38, -0.54, -0.75 fC |
| dummy node excursion at ±100 ps, worst | pfdcp | -6.5, +10.1 mV | -5.7, +11.0 mV | -7.9, +14.7 mV |
| dummy node excursion at ±1 ns, worst | pfdcp | -47, +50 mV | -45, +51 mV | -51, +55 mV |
| charge per cycle, 200 ps pulses, vctrl 0.65, 0.85, 1.05 V | cp | 0.14, 0.02, 0.81 fC | -0.43, 0.94, 2.02 fC | 0.48, -0.09, 0.15 fC |
| worst up/down mismatch | cp | 0.51 % | 0.66 % | 0.51 % |
| static dummy offset, code 15, one switch on vctrl, vctrl 0.45 to 1.25 V | cp | -11.0 to +12.6 mV | -26.8 to +21.6 mV | -7.6 to +9.5 mV |
| pump supply power at code 8 | cp | 686 µW | 657 µW | 721 µW |
| dummy node, 5 ns one-sided pulse at code 15, lowest and highest | cp_recover | -151, +48 mV | -178, +48 mV | -129, +45 mV |
| back to -10 mV after the pulse, and the offset 14 ns after it | cp_recover | 2.3 ns, +31 mV | 4.1 ns, +46 mV | 1.3 ns, +13 mV |

The static Icp at code 8 is 201 µA, so the gain at ±1 ns is 0.99 of it. The ±100 ps figure is 4.5 % high at every corner, and an ideal buffer on the dummy node gave the same 210 µA at tt, so that excess comes from the detector and the switches, not from the amplifier. The loop model can take the static Icp for large offsets.

After a long one-sided pulse the dummy node returns within a few nanoseconds but then overshoots by about 50 mV, which decays over some 20 ns (longer at ss). The Miller capacitors must be recharged by the 10 µA input halves after the output gates have moved several hundred millivolts. Miller capacitors of 0.25 pF and 1 pF were tried in the same test at tt, and neither removed the tail. The old amplifier left the dummy node 0.78 V low and still 0.42 V low 14 ns after the same pulse.

### Failures

An output nFET of 6 µm (six fingers of 1 µm at 0.15 µm) stopped the first trial run at tt with a fatal parameter check (negative u0 and Pclm). The model picks its bin from the total width, and the 5 to 7 µm bin at 0.15 µm is broken. The device is now eight fingers of 1 µm.

With the 1 pF dummy capacitor alone, the class-AB stage raised the pump gain at ±1 ns of offset only to 0.95 of the static Icp in a trial deck of the detector and the 0.85 V pump at tt (averaged over three cycles), because the dummy node still swung -90 and +97 mV before the amplifier responded. With 3.6 pF it swings about -45 and +50 mV and the gain is 0.99. Smaller Miller capacitors (0.25 pF) changed nothing there.

The first pfdcp-tt run with the new pump read -174 µA at 1 ns late, because the operating point left the down flip-flop set, the first reference edge only cleared it, and the late feedback edge then started a 7 ns down pulse every cycle. Both clocks of the bench now rise together once at 1.5 ns, and the offset starts with the second cycle.
