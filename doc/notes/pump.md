# Detector, pump, filter and reference buffer

## Design

The detector (pfd) is a NAND-reset phase-frequency detector of two six-NAND flip-flops with a two-inverter reset delay, so both outputs stay high for about 400 ps at zero phase error (320 ps at ff). Each output drives the pump through a complementary driver whose true and inverted edges cross within about 5 ps.

The pump (cp) steers two always-on cascoded currents between an internal output node (out) and a dummy node. A rail-to-rail replica amplifier with a class-AB output stage holds the dummy node at out. The down current comes from an nFET bank of 5 µA units, 12 base units and binary bits of 2, 4, 8, 16 and 32 units, so Icp is 60 µA plus 10 µA per code step (60 to 370 µA) for 20 µA into ib_cp. A half-scale copy of the bank feeds a wide-swing pFET mirror of ratio 2 for the up current. Each code bit has its own switch subcircuit (cp_bit), which passes the enabled base gate to the bit's bank gates. cp_en low or force_en high grounds every bank gate and lifts the pFET mirror gate to vdd. The steering switches are lvt transmission gates, and half-size lvt devices on out, driven in antiphase, take back the output gates' channel charge. force_sel selects one of three force gates (cp_force) from vforce_lo, vforce_mid or vforce_hi to vctrl while force_en is high (select 0 connects none).

out reaches vctrl through 400 Ω of res_high_po with 0.5 pF of MIM on out. This low-pass keeps the tank's 2f0 current on vctrl away from the steering nodes (the gain near lock section below). Its time constant of about 0.2 ns is short beside the 320 to 400 ps for which both switches stay on, and it adds a pole near 800 MHz, far above the loop's 3 MHz. The 0.5 pF counts in C2.

Every MOSFET of pfd, cp and refbuf is instantiated through a small wrapper subcircuit (for example cp_nfet) that computes ad, as, pd and ps from w and nf, with shared drains between finger pairs.

The filter (lpf) is R1 of res_high_po_0p35 (15.0 kΩ) in series with C1 of 25 MIM units of 29.5 µm square (43.9 pF), and a 0.25 pF MIM unit for C2. C2 counts everything on vctrl and out: the varactors and their wells (about 0.4 pF), the pump's 0.5 pF on out and the wires, about 1.2 pF in all.

The reference buffer (refbuf) is two inverters from the 50 Ω reference input to the detector, and a toggle flip-flop on the falling reference edge for the 62.5 MHz control clock.

## Ports

| block | ports, in order |
|---|---|
| pfd | ref fb up upb dn dnb vdd vss |
| cp | up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss |
| lpf | vctrl vss |
| refbuf | ref_in ref clk_ctl vdd vss |

## Gain near lock

In the closed loop at tt (code 0 of the earlier 4-bit pump, 121.6 µA) the mean current into C1 rose only 6 to 9 nA per ps of error against 15.2 nA/ps, with a standing +0.21 µA at zero error. The cause was found with the pump bench (benches/pump.py), changing one thing at a time. Every run below is at tt, outside signoff with the kit's spinit, on the schematic, with the reference stepped from -100 to +100 ps in 10 ps steps against a fixed feedback edge to which the 2f0 current is locked.

| run | pump | 2f0 current on vctrl | largest step | result |
|---|---|---|---|---|
| 1 | earlier pump, code 0 (121.6 µA static) | 1.5 mA peak (±53 mV) | 5 ps | incremental gain swung from -194 to +331 µA with a period of about 125 ps of error, one period of 8 GHz; static offset 29 ps |
| 2 | new bank, code 0 (61.4 µA), no output filter | 0.84 mA | 5 ps | gain 18 to 44 µA over ±60 ps (0.29 to 0.72) |
| 3 | as run 2 with 2 kΩ and 0.25 pF on out | 0.84 mA | 5 ps | 18 to 44 µA |
| 4 | as run 3 | none | 5 ps | 21 to 54 µA: the loss is not the ripple alone |
| 5 | 400 Ω and 0.5 pF on out, short cascodes | 0.84 mA | 5 ps | 34 then 57 to 71 µA; the negative side swings with the ripple's phase |
| 6 | as run 5 | none | 5 ps | 49 then 53 to 62 µA, smooth |
| 7 | as run 5 | 0.84 mA | 10 ps | 34 then 50 to 74 µA, noisier than run 5 |

The tank's 2f0 current makes vctrl swing at 8 GHz. Each steering node (the cascode drain with its switches) follows out while its switch is on and is left at out's voltage of that instant when the reset opens the switch, and that charge then goes to the dummy node. The reset edge moves with the later of the two clock edges, so the charge depends on the ripple's phase at the reset, which is why the gain in run 1 swung with a period of 125 ps of error. The same mechanism returns part of every pulse's own charge to the dummy node, since out has not settled back by the reset: that loss remains without the ripple (runs 4 and 6). The pump now drives vctrl through the output filter, which cuts the ripple at the steering nodes tenfold, and the output cascodes are short devices with a third of the drain capacitance. In the sweep the charge is read at vctrl and corrected for the charge that the pump's own output capacitance takes up in each cycle, because that capacitance is part of the filter.

## Design failures

Normal-Vt steering gates dropped 200 mV at mid range. In the first cp-tt run with vctrl at 0.85 V, up_node sat at 1.05 V, because the nFET has little overdrive with its body effect and the pFET is near threshold there, and Iup fell 1.4 % at vctrl 1.25 V. The steering gates were changed to lvt devices of 0.35 µm length, which drop about 65 mV.

Mirrors of single-finger devices of different widths did not ratio, because the kit's models are binned by finger width. Every mirror is built from one finger width with nf.

An output nFET of 6 µm (six fingers of 1 µm at 0.15 µm) stopped a trial run at tt with a fatal parameter check (negative u0 and Pclm). The model picks its bin from the total width, and the 5 to 7 µm bin at 0.15 µm is broken. The device is eight fingers of 1 µm.

The first pfdcp-tt run read -174 µA at 1 ns late, because the operating point left the down flip-flop set. Block benches clear both flip-flops with a pair of edges, and the pump bench starts with .ic on both flip-flops and on the reference buffer's toggle.
