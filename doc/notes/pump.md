# Detector, pump, filter and reference buffer

## Design

The detector (pfd) is a NAND-reset phase-frequency detector of two six-NAND flip-flops with a two-inverter reset delay, so both outputs stay high for about 400 ps at zero phase error (320 ps at ff). Each output drives the pump through a complementary driver whose true and inverted edges cross within about 5 ps.

The pump (cp) steers two always-on cascoded currents between an internal output node (out) and a dummy node. A rail-to-rail replica amplifier with a class-AB output stage holds the dummy node at out. The down current comes from an nFET bank of 5 µA units, 12 base units and binary bits of 2, 4, 8, 16 and 32 units, so Icp is 60 µA plus 10 µA per code step (60 to 370 µA) for 20 µA into ib_cp. A half-scale copy of the bank feeds a wide-swing pFET mirror of ratio 2 for the up current. Each code bit has its own switch subcircuit (cp_bit), which passes the enabled base gate to the bit's bank gates. cp_en low or force_en high grounds every bank gate and lifts the pFET mirror gate to vdd. The steering switches are lvt transmission gates, and half-size lvt devices on out, driven in antiphase, take back the output gates' channel charge. The output cascodes are 0.15 µm devices, which keeps the capacitance of the steering nodes low. force_sel selects one of three force gates (cp_force) from vforce_lo, vforce_mid or vforce_hi to vctrl while force_en is high (select 0 connects none).

out reaches vctrl through 800 Ω of res_high_po with 0.5 pF of MIM on out. This low-pass keeps the tank's 2f0 current on vctrl away from the steering nodes (see Gain near lock). It adds a pole near 700 MHz, far above the loop's 3 MHz, and its 0.5 pF counts in C2.

The filter (lpf) is R1 of res_high_po_0p35 (15.0 kΩ) in series with C1 of 25 MIM units of 29.5 µm square (43.9 pF), and a 0.25 pF MIM unit for C2. C2 counts everything on vctrl and out: the varactors and their wells (about 0.4 pF), the pump's 0.5 pF on out and the wires, about 1.2 pF in all.

The reference buffer (refbuf) is two inverters from the 50 Ω reference input to the detector, and a toggle flip-flop on the falling reference edge for the 62.5 MHz control clock.

Every MOSFET of pfd, cp and refbuf, and of their block benches, is instantiated through a small wrapper subcircuit (for example cp_nfet) that computes ad, as, pd and ps from w and nf, with shared drains between finger pairs. Devices wider than about 5 µm are fingered.

## Ports

| block | ports, in order |
|---|---|
| pfd | ref fb up upb dn dnb vdd vss |
| cp | up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss |
| lpf | vctrl vss |
| refbuf | ref_in ref clk_ctl vdd vss |

## Pump bench

benches/pump.py is the sign-off bench of the detector and pump (`signoff sim signoff/txpll.toml pump --corner tt`, or `python3 benches/pump.py --corner tt` outside signoff with the kit's spinit). It sweeps the phase error, the feedback edge less the reference edge at the detector's pins, from -100 to +100 ps in 10 ps steps at codes 0, 16 and 31, one transient a code.

The reference and the feedback each reach the detector through 100 Ω into a kit inverter (Wn 2 µm, Wp 4 µm), the output stage of both the reference buffer and the static divider, with 100 ps edges at the source and 40 fF of wire on each pin. The buffer's toggle flip-flop is left out because it plays no part in the detector's timing and would cost a sixth of the CPU time. With equal paths the errors at the pins land on the sweep's grid. A first version loaded the reference pin with 15 fF, and at ss its edge then led by 38 ps, which moved the whole sweep to -62 to +138 ps. The feedback edges are fixed and the reference edges move. The detector drives the pump, whose output goes through a 0 V meter to the lpf block, 20 fF of wire and two varactor devices like those of vco_var (pfet_01v8, 20 µm by 0.5 µm, wells on vctrl, gates at half the supply).

The tank's 2f0 current is a 0.84 mA peak sine at 8 GHz into vctrl, locked to the feedback edges. That current gave ±27 mV on vctrl with the earlier filter, whose 0.5 pF of C2 all sat on vctrl, close to the ±30 mV that the transistor loop showed in lock. With 0.5 pF of C2 now behind the pump's output filter the same current gives ±43 mV on vctrl. The pump's bias comes from DC sources at the values that ip/bias.sp gives at the corner in an operating point of the same run (ib_cp and the three force voltages), because these are DC quantities and the bias block's start-up would cost CPU time for nothing.

The run starts from .ic on both detector flip-flops, vctrl and C1. It holds the first error for one cycle, ramps through six lead steps below -100 ps and then through the 21 measured errors, one reference cycle each. A ramp shifts every point's charge by about the same amount once it has run for a few steps, so the lead steps keep that shift out of the first measured gain. C1 is preset to where the ramp would leave it. The charge of each cycle is the meter's charge over one period centred on the feedback edge plus the charge that the pump's own output capacitance takes up in that period, because that capacitance (0.69 pF at tt, from an ac analysis at 10 MHz in the operating-point run) sits before the meter but belongs to the filter. Icp at each code for the gain share is the mean of the static up and down currents with vctrl held at the sweep's voltage (0.85 V scaled with the supply). The largest step is 6.25 ps with trap.

| figure | meaning |
|---|---|
| gain_min_share | smallest incremental gain (charge difference over error difference of adjacent points) over the three codes, as a share of the static Icp at the code |
| static_offset_ps | largest of charge at zero error over the pulsed Icp, over the three codes |
| icp_code0_ua, icp_code16_ua, icp_code31_ua | least-squares slope of charge against error |
| cpu_s | CPU seconds of the bench's ngspice runs |

`pulsed_current(site, code)` runs the operating point and a shorter sweep (-40 to +40 ps in 20 ps steps) at one code and returns the pulsed Icp and the charge per cycle at zero error, for the loop bench's model fit.

## Gain near lock

In the closed loop at tt (code 0 of the earlier 4-bit pump, 121.6 µA) the mean current into C1 rose only 6 to 9 nA per ps of error against 15.2 nA/ps, with a standing +0.21 µA at zero error. The runs below changed one thing at a time. All are at tt outside signoff with the kit's spinit, on the schematic, with the 2f0 current locked to the feedback edge. The gains are the incremental gains of adjacent points.

| run | what changed | result |
|---|---|---|
| 1 | earlier pump at code 0 (121.6 µA static), 1.5 mA of 2f0 current (±53 mV), 5 ps steps | gain swung from -194 to +331 µA with a period of about 125 ps of error, one period of 8 GHz, and the static offset was 29 ps |
| 2 | 5-bit bank at code 0 (61.4 µA), 2 kΩ and 0.25 pF between the switches and vctrl, 0.84 mA, ±60 ps | 18 to 44 µA |
| 3 | as run 2 without the 2f0 current | 21 to 54 µA, so a loss remains without the ripple |
| 4 | switches moved between the banks and the cascodes, cascode drains on vctrl | smooth, 42 to 49 µA, but 5 fC of standing charge (104 ps), because the cascode sources cannot settle in a 400 ps pulse at 60 µA; dropped |
| 5 | as run 2 with 400 Ω and 0.5 pF, then with the filter shorted, both without the 2f0 current | pulsed Icp 54.7 and 54.5 µA, so the filter is not the loss |
| 6 | as run 5 with the earlier detector (single-finger drivers) | 54.0 µA, so the detector is not the loss |
| 7 | the pump alone, ideal pulses, vctrl held, meters inside a copy of cp | 54.5 µA; a 100 ps longer up pulse gave 5.86 fC through the up switch while the down switch took 0.31 fC more |
| 8 | meter charge per cycle, with and without the pump's output capacitance | without it each step's charge drifted over several cycles as R1 and C2 settled; the correction makes the cycles after a step agree within 0.02 fC |
| 9 | 0.15 µm output cascodes (a third of the drain capacitance) | 56.1 µA in the run 7 deck |
| 10 | 10.8 pF instead of 3.6 pF on the dummy node, code 31 | no change on the positive side (306 to 312 µA), slower start; not kept |
| 11 | smaller steering gates (16 and 4 µm), code 31 | 1 % more gain, less headroom at 1.25 V; not kept |
| 12 | largest step 10 ps, 7.8 ps, 6.25 ps and 5 ps, code 0 and 31 | ±10 % point-to-point scatter at 10 and 7.8 ps with or without the 2f0 current, smooth at 5 ps, and within 1.5 % of the 5 ps gains at 6.25 ps |
| 13 | 2f0 current on and off, 400 Ω, 5 ps, code 0 | with it the negative side (reference late) rose to 71 µA and fell back, following the ripple's phase at the reset edge, without it 53 to 62 µA |
| 14 | sweep ascending and descending, code 16 | the first two gains read 10 to 20 % low at whichever end the sweep started, so that was the start and not the error |

The cause was the tank's 2f0 current on vctrl. Each steering node (a cascode drain with its two switches) follows vctrl while its switch is on, and is left at the voltage of the instant at which the reset opens the switch. That charge then goes to the dummy node. The reset edge moves with the later of the two clock edges, so the charge depends on the ripple's phase at the reset, and the pump's gain swung with a period of 125 ps of error (run 1). The closed loop, in which the feedback edge and the ripple both come from the oscillator, balanced where that swing and the pump's own charge cancel. The pump now drives vctrl through the output filter, which leaves about 1/20 of the ripple on the steering nodes.

A smaller loss of about 10 % at code 0 and 14 % at code 31 remains with or without the ripple (runs 3, 5 and 7). It comes from the same steering nodes, which carry charge between out and the dummy node at every switch-over, in proportion to the difference of the two nodes' voltages at that instant, and that difference grows with the pulse's net charge. Short cascodes cut it (run 9), and the remaining capacitance is mostly the steering gates' own channels.

## Results

Sign-off runs (`signoff sim signoff/txpll.toml pump --corner NAME`), schematic.

| corner | gain_min_share | static_offset_ps | Icp at code 0, 16, 31 (pulsed) | cpu_s |
|---|---|---|---|---|
| tt | 0.852 | 12.6 | 57.2, 198.8, 325.3 µA | 184 |

## Design failures

Normal-Vt steering gates dropped 200 mV at mid range. In the first cp-tt run with vctrl at 0.85 V, up_node sat at 1.05 V, because the nFET has little overdrive with its body effect and the pFET is near threshold there, and Iup fell 1.4 % at vctrl 1.25 V. The steering gates were changed to lvt devices of 0.35 µm length, which drop about 65 mV.

Mirrors of single-finger devices of different widths did not ratio, because the kit's models are binned by finger width. Every mirror is built from one finger width with nf.

An output nFET of 6 µm (six fingers of 1 µm at 0.15 µm) stopped a trial run at tt with a fatal parameter check (negative u0 and Pclm). The model picks its bin from the total width, and the 5 to 7 µm bin at 0.15 µm is broken. The device is eight fingers of 1 µm.

The first pfdcp-tt run read -174 µA at 1 ns late, because the operating point left the down flip-flop set. Block benches clear both flip-flops with a pair of edges, and the pump bench starts with .ic on both flip-flops.

The 2f0 current was once gated to bursts of whole periods around each feedback edge, sampled every 5 ps in a PWL source, so that the simulator could take long steps between the edges. Every sample became a breakpoint, the steps after each breakpoint were cut tenfold, and the sweep's CPU time doubled (154 s for 30 cycles at code 0, against 53 s). The current now runs as a continuous sine.
