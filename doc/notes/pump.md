# Detector, pump, filter and reference buffer

## Design

The detector (pfd) is a NAND-reset phase-frequency detector of two six-NAND flip-flops with a two-inverter reset delay, so both outputs stay high for about 400 ps at zero phase error (320 ps at ff). Each output drives the pump through a complementary driver whose true and inverted edges cross within about 5 ps.

The pump (cp) steers two always-on cascoded currents between an internal output node (out) and a dummy node. A rail-to-rail replica amplifier with a class-AB output stage, compensated by one 0.5 pF Miller capacitor on the gate of its nFET output device, holds the dummy node at out. The down current comes from an nFET bank of 5 µA units, 12 base units and binary bits of 2, 4, 8, 16 and 32 units, so Icp is 60 µA plus 10 µA per code step (60 to 370 µA) for 20 µA into ib_cp. A half-scale copy of the bank feeds a wide-swing pFET mirror of ratio 2 for the up current. Each code bit has its own switch subcircuit (cp_bit), which passes the enabled base gate to the bit's bank gates. cp_en low or force_en high grounds every bank gate and lifts the pFET mirror gate to vdd. The steering switches are lvt transmission gates, and half-size lvt devices on out, driven in antiphase, take back the output gates' channel charge. The output cascodes are 0.15 µm devices, which keeps the capacitance of the steering nodes low. force_sel selects one of three force gates (cp_force) from vforce_lo, vforce_mid or vforce_hi to vctrl while force_en is high (select 0 connects none).

out reaches vctrl through 800 Ω of res_high_po with 0.5 pF of MIM on out. This low-pass keeps the tank's 2f0 current on vctrl away from the steering nodes (see Gain near lock). It adds a pole near 700 MHz, far above the loop's 3 MHz, and its 0.5 pF counts in C2.

The filter (lpf) is R1 of res_high_po_0p35 (15.0 kΩ) in series with C1 of 25 MIM units of 29.5 µm square (43.9 pF), and a 0.25 pF MIM unit for C2. C2 counts everything on vctrl and out: the varactors and their wells (about 0.4 pF), the pump's 0.5 pF on out and the wires, about 1.2 pF in all.

The reference buffer (refbuf) is two inverters from the 50 Ω reference input to the detector, and a toggle flip-flop on the falling reference edge for the 62.5 MHz control clock.

Every MOSFET of pfd, cp and refbuf, and of their block benches, is instantiated through a small wrapper subcircuit (for example cp_nfet) that computes ad, as, pd and ps from w and nf, with shared drains between finger pairs. Devices wider than about 5 µm are fingered.

## Bias

ib_cp is not a pure V/R current. The bias block blends two 5 µA units of its V/R mirror with two of a ΔVbe PTAT core, 20 µA at tt and 27 °C, so Icp at a fixed code rises by about 19 % from -40 to 125 °C while Kvco at the lock point falls. The three force voltages take their span from the same blend through res_high_po around the ladder's vforce_mid. The figures and the band-hold cases are in the band and pump code notes (Band and pump code over temperature, sections Bias and Results).

## Ports

| block | ports, in order |
|---|---|
| pfd | ref fb up upb dn dnb vdd vss |
| cp | up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss |
| lpf | vctrl vss |
| refbuf | ref_in ref clk_ctl vdd vss |

## Pump bench

benches/pump.py is the sign-off bench of the detector and pump (`signoff sim signoff/txpll.toml pump --corner tt`, or `python3 benches/pump.py --corner tt` outside signoff with the kit's spinit). It sweeps the phase error, the feedback edge less the reference edge at the detector's pins, from -100 to +100 ps in 10 ps steps at codes 0, 16 and 31, one transient a code.

The reference and the feedback each reach the detector through 100 Ω into a kit inverter (Wn 2 µm, Wp 4 µm), the output stage of both the reference buffer and the static divider, with 100 ps edges at the source. The pins carry the top level's wire, 15 fF on the reference and 40 fF on the feedback. The buffer's toggle flip-flop is left out because it plays no part in the detector's timing and would cost a sixth of the CPU time. The feedback edges are fixed and the reference edges move. A short run of the clock paths and the detector first finds the skew of the two paths at the pins (33.6 ps at tt), and the sweep's reference edges are shifted by it, so the errors at the pins land on the 10 ps grid. The detector drives the pump, whose output goes through a 0 V meter to the lpf block, 20 fF of wire and two varactor devices like those of vco_var (pfet_01v8, 20 µm by 0.5 µm, wells on vctrl, gates at half the supply).

The tank's 2f0 current is a 0.84 mA peak sine at 8 GHz into vctrl, locked to the feedback edges. That current gave ±27 mV on vctrl with the earlier filter, whose 0.5 pF of C2 all sat on vctrl, close to the ±30 mV that the transistor loop showed in lock. With 0.5 pF of C2 now behind the pump's output filter the same current gives ±43 mV on vctrl. The pump's bias comes from DC sources at the values that ip/bias.sp gives at the corner in an operating point of the same run (ib_cp and the three force voltages), because these are DC quantities and the bias block's start-up would cost CPU time for nothing.

The run starts from .ic on both detector flip-flops, vctrl and C1. It holds the first error for one cycle, ramps through eight lead steps below -100 ps and then through the 21 measured errors, one reference cycle each. A ramp shifts every point's charge by about the same amount once it has run for a few steps, so the lead steps keep that shift out of the first measured gain. C1 is preset to where the ramp would leave it. The charge of each cycle is the meter's charge over one period centred on the feedback edge plus the charge that the pump's own output capacitance takes up in that period, because that capacitance (0.69 pF at tt, from an ac analysis at 2 MHz in the operating-point run) sits before the meter but belongs to the filter. Icp at each code for the gain share is the mean of the static up and down currents with vctrl held at the sweep's voltage (0.85 V scaled with the supply). The largest step is 6.25 ps with trap, and the relative tolerance is 1e-4, because the charge of a cycle is a small difference of large switching charges.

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
| 15 | 40 fF instead of 15 fF on the reference pin, so that both clock paths are equal | the offset at code 0 went from about 12 to 28 ps, because the detector's decision point depends on the edge rates at its pins; the bench keeps the top level's loads and aligns the grid with a skew run |
| 16 | relative tolerance 1e-4 instead of 1e-3, code 0 | less scatter at the same CPU time |
| 17 | the dummy node's 3.6 pF taken to out instead of vss, codes 0 and 16 | the amplifier then lets the dummy follow out's steps, but the pump's output capacitance at 10 MHz rose to 1.41 pF and the charge of a pulse reached vctrl over several cycles, and the gains swung from 36 to 103 µA at code 0; not kept |
| 18 | a 2 kΩ res_high_po in series with each Miller capacitor, ss_cold, code 0, without the 2f0 current | 39 to 86 µA against 36 to 90 µA before; not kept |
| 19 | Miller capacitors of 1 pF, then of 0.25 pF, same run | 14 to 83 µA with a period about twice as long, then 29 to 83 µA; not kept |
| 20 | ac response of the dummy node to vctrl at the operating point, every corner | peak of 19.5 at 10 MHz at ss_cold, 1.44 at 20 MHz at tt, 1.50 at 25 MHz at ff |
| 21 | Miller capacitor on gate_n only, the one on gate_p removed | peak of 1.02 to 1.23 at every corner, and at ss_cold code 0's gains 49 to 59 µA against 53.8 µA static, with the 2f0 current |

The cause was the tank's 2f0 current on vctrl. Each steering node (a cascode drain with its two switches) follows vctrl while its switch is on, and is left at the voltage of the instant at which the reset opens the switch. That charge then goes to the dummy node. The reset edge moves with the later of the two clock edges, so the charge depends on the ripple's phase at the reset, and the pump's gain swung with a period of 125 ps of error (run 1). The closed loop, in which the feedback edge and the ripple both come from the oscillator, balanced where that swing and the pump's own charge cancel. The pump now drives vctrl through the output filter, which leaves about 1/20 of the ripple on the steering nodes.

A smaller loss of about 10 % at code 0 and 14 % at code 31 remains with or without the ripple (runs 3, 5 and 7). It comes from the same steering nodes, which carry charge between out and the dummy node at every switch-over, in proportion to the difference of the two nodes' voltages at that instant, and that difference grows with the pulse's net charge. Short cascodes cut it (run 9), and the remaining capacitance is mostly the steering gates' own channels.

## Results

Sign-off runs (`signoff sim signoff/txpll.toml pump --corner NAME`), schematic, with the bench and the pump of this note.

| corner | gain_min_share (row pump_gain, at least 0.85) | static_offset_ps (row pump_offset, at most 20) | Icp at code 0, 16, 31, pulsed | static Icp at code 0, 16, 31 | cpu_s |
|---|---|---|---|---|---|
| tt | 0.805, unmet | 10.8 | 57.3, 195.9, 318.1 µA | 60.9, 218.4, 361.8 µA | 193 |
| ss | 0.841, unmet | 15.4 | 46.9, 163.7, 266.7 µA | 49.6, 177.8 µA, code 31 not recorded | 196 |
| ff | 0.622, unmet | 5.2 | 63.3, 222.4, 358.9 µA | 74.7, 268.2 µA, code 31 not recorded | 198 |
| ss_cold | 0.843, unmet | 22.1, unmet | 52.7, 186.9, 297.8 µA | 53.8, 192.0 µA, code 31 not recorded | 176 |
| ff_hot | 0.704, unmet | 21.3, unmet | 53.3, 189.4, 302.9 µA | 61.9, 221.9, 367.3 µA | 211 |

The offset row is met at tt, ss and ff, and missed at ss_cold (22.1 ps) and ff_hot (21.3 ps). The parked leakage into vctrl at 125 °C is -0.23 nA at ss and ff_hot, about -0.002 fC in an 8 ns cycle, and it is part of each sweep's charge at zero error. ib_cp from the bias generator is 20.0, 16.3, 24.5, 17.8 and 20.2 µA at tt, ss, ff, ss_cold and ff_hot.

The gain row is unmet at every corner. The smallest gains sit at the positive end of the sweep (feedback late, up pulse first), where the gain falls from about 0.95 of the static Icp at zero error to about 0.82 at +100 ps, and at the negative end at the highest code. What remains is the loss through the steering nodes described above, which grows with the one-sided part of the pulse. An earlier pump with Miller capacitors on both output gates gave 0.828, 0.848, 0.648, -0.079 and 0.722 for the gain row and 13.5, 10.5, 3.3, 19.0 and 19.3 ps for the offset row at tt, ss, ff, ss_cold and ff_hot (same bench). Its amplifier rang at ss_cold (runs 18 to 21), which is a fault of the circuit and not of the bench, so the single capacitor was kept although it costs 2 to 5 ps of offset at ss, ss_cold and ff_hot. The attempts on the gain are runs 4, 9, 10, 11, 17, 18, 19 and 21. At ff the gains at code 0 still swing from 47 to 83 µA against 74.7 µA static with a period of about ten points, much as before run 21. The same swing appeared without the 2f0 current (run pump-ff-rc2n), and the amplifier's peak at ff is now 1.08, so its cause at ff is not found. A smaller steering node is the way that remains (a shorter pFET steering gate than the lvt device's 0.35 µm, or switches that see less than the cascode drain), and was not tried.

### On the PTAT-blended reference

The pump bench takes ib_cp from an operating point of ip/bias.sp at the corner, so the PTAT blend moved its figures. In the clean-clone runs of .ci/run at commit 7e5da20 on eight cores and at commit 6566b45 pinned to two cores, which gave the same figures (schematic, under signoff; the pump and its bench unchanged, only the bias block changed since the table above; cpu_s of the first run):

| corner | gain_min_share | static_offset_ps | Icp at code 0, 16, 31, pulsed | cpu_s |
|---|---|---|---|---|
| tt | 0.805, unmet | 10.8 | 57.3, 195.9, 318.2 µA | 224 |
| ss | 0.798, unmet | 16.7 | 55.4, 193.3, 311.3 µA | 224 |
| ff | 0.520, unmet | 4.8 | 56.0, 197.7, 320.6 µA | 226 |
| ss_cold | 0.857 | 25.4, unmet | 48.2, 170.4, 273.0 µA | 203 |
| ff_hot | 0.715, unmet | 21.1, unmet | 63.0, 219.8, 346.0 µA | 201 |

The blend lowers the current cold and raises it hot against the V/R reference. At ff (-40 °C) code 0 fell from 63.3 to 56.0 µA and the gain from 0.622 to 0.520. At ss_cold the current fell by about 8 %, the offset rose from 22.1 to 25.4 ps, and the gain rose to 0.857, which meets its row there. At ss (125 °C) the current rose by about 18 %, the gain fell from 0.841 to 0.798 and the offset rose from 15.4 to 16.7 ps. Which part of the pump makes each change was not traced. Both rows stay in signoff/pending with these figures.

## CPU

The bench runs five ngspice sessions a corner: the clock skew, the static run and one sweep for each code. Runs of `python3 benches/pump.py --corner C` on the schematic, outside signoff with the kit's spinit, gave the CPU seconds below. Before is commit 79365a8 in its own worktree, after is the working tree of /work/main while it went from commit 16f839d to 56736a8, in which pump.py is the same as at 79365a8. Every printed figure other than cpu_s was the same to the last digit (at tt icp_code0_ua 57.2868, gain_min_share 0.80505, static_offset_ps 10.7575; at ss_cold 52.7361, 0.842998 and 22.0508).

| corner | skew (s) | static (s) | sweeps at codes 0, 16, 31 (s) | cpu_s |
|---|---|---|---|---|
| tt, before | 6 | 9 | 124, 119, 116 | 375.2 |
| tt, after | 6 | 10 | 135, 125, 152 | 428.1 |
| ss_cold, before | 5 | 9 | 137, 146, 139 | 436.0 |
| ss_cold, after | 6 | 10 | 125, 124, 134 | 399.2 |

The two runs at each corner are the same decks, so the difference (14 % more at tt, 8 % less at ss_cold) is the load of the shared machine, whose load average was about 11 on 8 cores. Copies of the tt decks of 79365a8 that stop three steps into the transient show where the time goes. A sweep's netlist loading, subcircuit expansion, parsing and operating point take 2.8 s of CPU, and the static run's seven operating points 8.8 s, each of them after true gmin stepping. The rest, about 94 % of the bench, is the three 240 ns transients of the sweeps at a largest step of 6.25 ps and a relative tolerance of 1e-4.

The bench was left as it is, because no cheaper form of it was found that keeps every printed figure to its sixth digit. Each sweep is a different circuit from its first step (the code and the preset of C1), and each of its 30 cycles carries either a measured point or the settling and lead steps that keep the ramp's shift out of the first gain, so no run repeats the start of another, as the spur bench's settled runs do. One session for the three sweeps would save at most the netlist work of two of them, about 4 s, and only if ngspice's reset rebuilt each circuit exactly as a new session does, which was not shown. Anything that changes a sweep's trajectory (a longer step, a looser tolerance, fewer lead steps or a start from another run's state) changes every cycle's charge, and the gains are printed to six digits.

The sweep's .ic names xpfd.xflop_up.q and xpfd.xflop_dn.q, which ngspice ignores with a warning, because a flip-flop's q is a port and takes the detector's node name (qup, qdn). Only the qn nodes are held, and the first cycle of each sweep is not measured. Naming the q nodes as the loop setup does would change the operating point and so every figure, and it is left for the next change that moves the pump's figures anyway.

## Crossings

The shortest block benches, lpf and refbuf, were run once at the crossings with the kit's spinit (header from benches/corner.py, sf and fs with nominal resistors and capacitors). Both work at every crossing. The pump's block bench cp.sp passed at 25 of the 42 crossings in the sweep on the present netlists (commit ccf84a9, crossing notes), and was not run at the other 17. The block benches cp_recover, pfd and pfdcp were run at tt only after the pump was changed.

| crossing | R1, C1, C2 (MIM) | reference delay, rise and fall | control clock, duty |
|---|---|---|---|
| ss, 1.71 V, -40 °C, high R and C | 16.1 kΩ, 49.2 pF, 0.31 pF | 129, 147 ps | 62.5 MHz, 0.500 |
| ff, 1.71 V, 125 °C, low R and C | 14.0 kΩ, 38.8 pF, 0.25 pF | 103, 113 ps | 62.5 MHz, 0.501 |
| sf, 1.71 V, -40 °C | 14.6 kΩ, 43.9 pF, 0.28 pF | 115, 137 ps | 62.5 MHz, 0.500 |
| sf, 1.71 V, 125 °C | 15.9 kΩ, 43.9 pF, 0.28 pF | 116, 128 ps | 62.5 MHz, 0.500 |
| fs, 1.71 V, -40 °C | 14.6 kΩ, 43.9 pF, 0.28 pF | 113, 124 ps | 62.5 MHz, 0.501 |
| fs, 1.71 V, 125 °C | 15.9 kΩ, 43.9 pF, 0.28 pF | 120, 123 ps | 62.5 MHz, 0.501 |

## Block benches

The cp block bench (`make block BLOCK=cp CORNER=tt`, kit spinit, schematic) was run at tt once with the final pump. It holds vctrl with a source and switches one branch to it continuously, so all of that branch's current flows through the output filter's 800 Ω.

| figure | tt |
|---|---|
| up and down current at code 0, 16, 31, vctrl 0.85 V | 60.9 and 60.9, 218.1 and 218.5, 361.5 and 362.0 µA |
| worst up/down mismatch at vctrl 0.85 V | 0.19 % (code 16) |
| worst up/down mismatch over 0.45 to 1.25 V | 7.2 % (code 31, vctrl 0.45 V) |
| parked leakage into vctrl, 0.45, 0.85, 1.25 V | 0.008, 0.001, -0.006 nA |
| charge per cycle, 200 ps aligned pulses at code 16, vctrl 0.65, 0.85, 1.05 V | 0.36, 0.35, 1.30 fC |
| force switch resistance, lo, mid, hi | 0.81, 0.92, 1.00 kΩ |
| pump supply power at code 16 | 725 µW |

The detector and pump block benches were run once at tt as well (kit spinit, schematic). The cp, pfd and pfdcp runs were made with the earlier Miller capacitors on both output gates, and cp_recover with both versions. The single capacitor slows the dummy node's recovery from a long one-sided pulse tenfold, which acquisition sees and a locked loop does not.

| figure | bench | tt |
|---|---|---|
| up less down pulse width for feedback 100 ps and 1 ns late | pfd | 105.0, 1006.4 ps |
| detector gain around zero from ±50 and ±200 ps | pfd | 1.054, 1.023 |
| skew of upb against up, rising and falling | pfd | 5.6, -3.7 ps |
| pump current seen through ±100 ps and ±1 ns of offset, code 16, vctrl held at 0.65, 0.85, 1.05 V | pfdcp | 190.7, 187.7, 187.0 µA and 197.1, 195.3, 195.1 µA (218 µA static) |
| charge per cycle at zero offset with the detector, same vctrl | pfdcp | -0.51, -1.20, -1.21 fC |
| dummy node after a 5 ns one-sided pulse at code 31, lowest and highest, against vctrl | cp_recover | -64, +193 mV (-194, +71 mV with both Miller capacitors) |
| back to -10 mV, and the offset at 30 ns | cp_recover | 21.6 ns, -30 mV (2.1 ns, +45 mV with both Miller capacitors) |

The mismatch at the ends of the range is a cost of the output filter. A branch held on out for a long time moves out by its current times 800 Ω (0.29 V at code 31), so at vctrl 0.45 V the down cascode and at 1.25 V the up cascode leave saturation, and the current falls by 5 to 7 % at code 31 (1.4 % at code 0). Near lock a one-sided pulse of 100 ps moves out by about 70 mV at code 31, and the long pulses of acquisition only slow it. The static headroom of the earlier pump at the ends of the range is not kept at the highest codes.

## Design failures

At ss_cold the pump's output admittance has a narrow feature at 10 MHz, where the replica amplifier's loop is poorly damped: the capacitance read 0.377 pF at exactly 10 MHz against 0.71 pF at 5.6 and 17.8 MHz, with a small negative conductance between (acprobe run at ss_cold, outside signoff). The sweep's charge correction took that value, and code 0's incremental gains swung from -3 to 100 µA (sign-off run at ss_cold). The capacitance is now read at 2 MHz, which left the swing much as it was (-4 to 113 µA), so the swing itself came from the amplifier (runs 18 to 21).

Normal-Vt steering gates dropped 200 mV at mid range. In the first cp-tt run with vctrl at 0.85 V, up_node sat at 1.05 V, because the nFET has little overdrive with its body effect and the pFET is near threshold there, and Iup fell 1.4 % at vctrl 1.25 V. The steering gates were changed to lvt transmission gates (nFETs of 6/0.15 µm and pFETs of 24/0.35 µm), which drop about 65 mV.

Mirrors of single-finger devices of different widths did not ratio, because the kit's models are binned by finger width. Every mirror is built from one finger width with nf.

An output nFET of 6 µm (six fingers of 1 µm at 0.15 µm) stopped a trial run at tt with a fatal parameter check (negative u0 and Pclm). The model picks its bin from the total width, and the 5 to 7 µm bin at 0.15 µm is broken. The device is eight fingers of 1 µm.

The first pfdcp-tt run read -174 µA at 1 ns late, because the operating point left the down flip-flop set. Block benches clear both flip-flops with a pair of edges, and the pump bench starts with .ic on both flip-flops.

The 2f0 current was once gated to bursts of whole periods around each feedback edge, sampled every 5 ps in a PWL source, so that the simulator could take long steps between the edges. Every sample became a breakpoint, the steps after each breakpoint were cut tenfold, and the sweep's CPU time doubled (154 s for 30 cycles at code 0, against 53 s). The current now runs as a continuous sine.
