# Quadrature divider layout

qdiv is the one drawn block of the TXPLL. layout/qdiv.tcl places sky130A's Magic device generators (nfet_01v8, res_high_po_0p35, res_high_po_5p73 and cap_mim_m3_1) with every size of ip/qdiv.sp and draws the wiring with paint commands. `make layout` runs it in Magic and writes build/layout/qdiv.mag and build/gds/qdiv.gds, and `make layout-plot` draws doc/plots/qdiv_layout.png from the GDS.

![qdiv layout](../plots/qdiv_layout.png)

The plot comes from `make layout-plot` on commit d9b4a6d.

## Floorplan

The cell is 35.05 µm wide and 53.88 µm tall (1888.5 µm²). From the bottom it holds:

| rows | contents |
|---|---|
| -8.05 to 9.85 µm | coupling caps Xccp (left) and Xccn (right), 8.5 by 17.5 µm, ib_div decoupling cap Xbiasdec between them (0.2 to 10.6 µm) |
| 10.4 to 12.6 µm | vss rail on metal1 and metal2 over a substrate tap strip |
| 13.0 to 14.2 µm | clock gate buses cpg and cng on metal2 |
| 14.7 to 19.35 µm | tails, with the bias diode on the centre line |
| 20.25 to 25.05 µm | track and hold pairs |
| 25.55 to 30.75 µm | output buses ip, in, qp and qn between three vss shields, second tap strip under the lowest shield |
| 31.17 to 43.41 µm | load resistors |
| 43.63 to 45.83 µm | vdd rail, with ib_div on metal4 above it |

The master latch is drawn left of the centre line and the slave is its mirror image, devices flipped as well. Each tail sits under its own pair, so the tail drain reaches the pair sources through two short metal3 risers. The hold pairs are nearer the centre and the track pairs outside them. Metal1 is used inside devices and for the rails, metal2 runs horizontally, metal3 vertically and metal4 carries ib_div and the cap top plates.

The generator alternates the gate contacts of a multi-finger device between the top and bottom of the fingers. Its finger pitch is 0.48 µm at l = 0.15 µm and 0.5 µm at l = 0.21 µm, and the gate bars and straps take the pitch as an argument. A poly bar across the finger ends on one side ties every finger together, and a metal1 bar over each side's contacts carries the gate. The sources and drains are joined by 0.5 µm metal2 straps over the diffusion columns.

Symmetry of the sensitive nets:

- cpg and cng are mirror images of each other. Each bus runs from its bias resistor at one edge to the far tail of the other latch, and the two swap tracks at the centre line (cpg on metal3, cng on a metal2 jog), so that neither is always the one nearer the vss rail. Every tail riser reaches down to the lower track and both cap risers up to the upper one.
- ip, in, qp and qn run on buses of the same length and width. Every output has two drain risers, two gate risers and one load riser, and every riser crosses all four tracks whichever it lands on. Each differential pair lies between two vss shields, so every output has vss on one side and its own complement on the other, and no I bus is next to a Q bus.
- Each load is 5.73 µm wide, so its head spans several risers. The load risers stay where the narrower loads had them, 4.45 and 7.8 µm from the centre line between the pair risers, and leave the resistors (centred at 3.4 and 10.0 µm) off centre.
- The outer ends of the tail and pair rows hold dummy nFETs (4.25 by 0.21 µm and 2.5 by 0.15 µm fingers, two each, like their rows) with gate, drain and source on vss. LVS drops them as shorted devices.
- Two tap strips, under the vss rail and under the lowest shield, keep every transistor within about 6 µm of a substrate tap. The resistors have no guard rings.
- The rails are 2.2 µm of metal1 and metal2 in parallel. With the whole 1.7 mA of the tails and bias in one cross-section that is under 0.4 mA/µm per layer, against an estimate of 0.65 mA/µm for these layers (the kit gives no electromigration limit). Each tail source strap and metal1 drop carries half a tail current, 0.2 mA, in 0.5 µm and 0.36 µm. The vias in the signal paths are single cuts.

## Ports

| port | layer | place |
|---|---|---|
| cp, cn | metal4 | top plates of Xccp and Xccn |
| ip, in | metal2 | left ends of their buses |
| qp, qn | metal2 | right ends of their buses |
| ib_div | metal4 | top of the centre line |
| vdd | metal2 | left end of the vdd rail |
| vss | metal2 | left end of the vss rail |

The order in signoff/qdiv.toml is that of the schematic: cp cn ip in qp qn ib_div vdd vss.

## Sign-off

signoff/qdiv.toml is of kind analog. It includes the locked signoff/qdiv.limits.toml, extracts capacitance only, and runs benches/qdiv.py as the bench of row quad_spacing. `signoff run signoff/qdiv.toml -j 3` on commit d9b4a6d gave SIGNOFF PASS:

| check | result | time |
|---|---|---|
| lock | pass | 0 s |
| drc | no violation in the kit's KLayout deck or in Magic's full rules | 5 s |
| lvs | 22 devices and 9 ports match, port order as configured | 1 s |
| pex | 185.7 fF of wiring (qdiv.wiring_fF) | 1 s |
| spec | quad_spacing met: 0.24 to 2.38 ps over 40 runs, worst at ss sample 3 | 428 s |
| faults | qdiv_clock_track caught by lvs | 3 s |

The whole run took 7 min 12 s. The 40 bench runs took 26.0 to 35.8 CPU seconds each, 1200 s in all. The values of every run are in the quadrature notes (Sizing for matching). The first layout (commit 9ec9dac, 12 by 0.15 µm tails and 2.85 µm loads) failed the same row with 0.56 to 3.46 ps. `make layout` takes about 1 s, `make layout-plot` 3 s and `signoff extract signoff/qdiv.toml qdiv` 1.3 s.

Wiring capacitance of the main nets in build/extracted/qdiv.spice, each the sum of its coupling to every other net:

| net | fF | net | fF |
|---|---|---|---|
| ip | 24.17 | cpg | 29.86 |
| in | 24.43 | cng | 29.83 |
| qp | 23.93 | mtrack, strack | 9.43 |
| qn | 24.29 | mhold, shold | 14.81 |
| ib_div | 21.43 | cp, cn | 15.50 |

The largest parts of an output's figure are 7.1 to 7.7 fF to vss, 5.35 fF to its complement and 4.85 fF to the source node of its own hold pair, whose drain columns run beside that node's columns over 4 µm. The couplings between an I and a Q output lie between 1.87 and 2.08 fF. The outputs carry 0.5 to 0.7 fF more than with the 2.85 µm loads. Of cp's figure, 14.3 fF lies between the coupling cap's own plates (cp to cpg), beside the device, and adds to its coupling.

The planted fault (tests/faults/qdiv_clock_track.patch) places the via on the riser from the cn coupling cap at the height of the cpg track, where on the slave side no track runs. LVS finds the cap's bottom plate on a net of its own and cng without a cap.

## Extracted against schematic

The block bench (benches/blocks/qdiv.sp, clock from a CML stage, two c2c loads) was run by hand at tt and ff_hot on ip/qdiv.sp and on build/extracted/qdiv.spice of commit d9b4a6d, in build/run/qm_blk-*. The last column is ff at 1.89 V and 125 °C, a crossing outside the locked corners, run from the ff_hot header with its supply changed, where the first qdiv design stopped dividing (output path notes). ip/qdiv.sp no longer holds its estimated wire loads, so the schematic columns have none.

| figure at 4.0 / 5.2 GHz | tt schematic | tt extracted | ff_hot schematic | ff_hot extracted | ff, 1.89 V, 125 °C extracted |
|---|---|---|---|---|---|
| divides at 3.5 to 5.2 GHz | yes | yes | yes | yes | yes |
| swing per side (V) | 0.63 / 0.57 | 0.56 / 0.48 | 0.44 / 0.41 | 0.40 / 0.34 | 0.42 / 0.37 |
| I to Q error (ps) | 0.55 / 0.39 | 0.72 / 0.51 | 0.53 / 0.37 | 0.67 / 0.44 | 0.70 / 0.45 |
| clock swing at cp (V) | 0.50 / 0.47 | 0.48 / 0.43 | 0.44 / 0.42 | 0.42 / 0.39 | 0.42 / 0.39 |
| current with the bias (mA) | 2.22 / 2.10 | 2.09 / 1.96 | 1.93 / 1.85 | 1.87 / 1.79 | 1.95 / 1.87 |
| CPU seconds | 3.6 | 6.1 | 3.6 | 7.9 | 7.7 |

With the extraction the swing falls by 11 % at tt and 10 % at ff_hot at 4.0 GHz, and by 16 % at both at 5.2 GHz. The first sizing's extraction gave 0.55 / 0.50 V at tt and 0.42 / 0.38 V at ff_hot, with 0.53 / 0.51 V and 0.46 / 0.44 V of clock at cp. The doubled coupling caps take about 10 % off the clock at cp, and qdiv draws 3.76 mW at tt with the bias current (3.82 mW before). The sign-off bench without mismatch (`signoff sim signoff/qdiv.toml qdiv --corner tt --samples 0`, with and without `--schematic`, commit d9b4a6d) gave a quadrature error of 0.079 ps on the schematic and 0.210 ps on the extraction, with a swing of 0.747 V against 0.685 V. Both errors have the +, -, +, - pattern of a clock high-time error, and the buffer's high-time error was -0.059 ps in both runs.

## Failures met and fixes

- Ideal elements. The first LVS run refused ip/qdiv.sp because its estimated wire loads (Cwcpg and nine more) cannot be drawn. They were removed, since the extraction now supplies the wiring.
- Metal1 area. The generator's gate contact pads are 0.067 µm², under the 0.083 µm² of m1.6, and were flagged on the side without a gate bar (33 in the KLayout deck, 99 in Magic's rules). Every device now has a metal1 bar on both sides.
- Metal1 spacing. The via pads on the outer source columns came 0.125 µm from the metal1 drops of the tails and of the tail dummy, and the bias diode's source drop 0.065 µm from its own drain column. The drops were moved out to 1.47 µm from the device centre (1.52 µm for the present 0.21 µm tails, whose finger pitch is 0.5 µm), and the diode's to 0.6 µm from the centre line.
- Metal3 area. The metal3 pads of the via stacks up to metal4 and of the dummies' gate stacks were under 0.24 µm². The metal4 stacks got 0.5 µm pads, and the dummy gates now stop on metal2.
- Unequal I and Q coupling. With the buses in the order ip, in, qp, qn the first extraction gave 3.64 fF between in and qp against 1.90 to 1.96 fF between the other I and Q pairs. A vss shield between the pairs removed it, but left in and qp, beside the shield, with 2.1 and 0.7 fF more to vss than their complements. Shields on the outer sides as well left 0.7 fF between the highest and the lowest output, and moving the shields' drop to vss from 13.4 to 14.3 µm, away from the outermost drain risers, took 0.2 fF off in and qn. The outputs now lie within 0.53 fF of each other.
- Unequal clock buses. With cpg always in the lower track the extraction gave 19.28 fF on cpg and 18.51 fF on cng. Crossing the tracks at the centre line gave 19.33 and 19.29 fF.
- Fault description. The planted via was first described as tying both coupling caps to cpg. LVS showed that the cpg track ends short of that riser on the slave side, so the via lands on bare metal2, and the description was corrected.
- Quadrature spacing with mismatch. Row quad_spacing failed on the extraction of the first sizing: 3.46 ps at ss and 3.38 ps at ff_hot for sample 8, and 2.24 to 2.90 ps for sample 4 at every corner (mean 1.58 ps, σ 0.87 ps over the 40 runs). The schematic gave 0.38 to 1.33 ps over the 16 runs at ss and ff_hot and 0.17 to 2.16 ps over 24 runs at tt (`signoff sim ... --schematic --samples 24`). Two things raise the extracted figure. The lower swing and slower edges turn each offset into more time. And Magic extracts every finger as its own device of width w/nf. The kit's threshold expression scales both the mismatch and the corner shift by geometry factors in w and w·l, which for a 3 µm finger are 16 % larger than for the schematic's single 12 µm, four-finger device. A copy of the schematic with every finger written as its own device gave 0.29 to 2.67 ps over 24 runs at tt (mean 1.11 ps against 0.99 ps). Per sample the layout and schematic draws differ, because the two netlists hold different numbers of devices. The tails were made 17 by 0.21 µm, the loads res_high_po_5p73 of the same value and the coupling caps 300 fF (quadrature notes, Sizing for matching), and the layout of commit d9b4a6d meets the row with 0.24 to 2.38 ps over the 40 runs. The cell grew from 1391.5 to 1888.5 µm², taller by 14.2 µm, of which the coupling caps take 9 µm, the loads 4.7 µm and the tails 1.25 µm.
