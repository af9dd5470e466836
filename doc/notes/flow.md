# Control logic flow

pll_ctrl is taken from rtl/*.sv to a routed block by the stock OpenROAD flow scripts of the kit ($FLOW_HOME) on sky130hd. flow/run.sh runs the flow's `finish` target with flow/config.mk in a work folder of its own, and benches/flow.py runs that script and then times the routed block. Work files go to build/flow, or to $SIGNOFF_DIR/flow under signoff, and are never committed.

## Flow

| setting | value | reason |
|---|---|---|
| front end | slang, `SYNTH_ARGS = -noabc` | the flow's own ABC pass still maps the logic |
| corners | slow (ss_100C_1v60) and fast (ff_n40C_1v95) | both are repaired, so hold is fixed at the fast corner |
| core utilisation, placement density | 30 %, 0.50 | run 1 at 40 % and 0.60 also routed clean, with 0.14 ns less setup slack at the slow corner |
| cell padding | one site on either side, in global and detailed placement | pin access costs half and the detailed router starts from fewer violations (Router cost) |
| slack margins | 0.1 ns setup and hold | margin against the extracted timing, which differs from the flow's estimate |
| timing repair after the clock tree | flow/post_cts.tcl | the port budgets follow the tree, so the SDC is read again first |
| antenna repair after global routing | flow/post_global_route.tcl, to 40 % of each ratio limit | a violation left to the post-route repair costs a third pin access and a second routing pass (Router cost) |
| cores | `NUM_CORES`, 2 by default in the bench | sign-off runs other benches beside it |

The flow unsets SDC_FILE before flow/post_cts.tcl runs, so config.mk also passes the SDC's path as PLL_CTRL_SDC. The make runs in $FLOW_HOME, so run.sh makes the work folder absolute before it is handed over as WORK_HOME.

## Constraints

flow/pll_ctrl.sdc is read by the flow and by each timing session. It sources /opt/signoff/sdc.tcl, so the port delays count from the mean clock arrival at the registers once the tree is built.

| item | value | reason |
|---|---|---|
| clk | 16.0 ns (62.5 MHz) | the reference divided by two |
| clk_fb | 6.66 ns (150 MHz) | the oscillator's highest frequency, 4.654 GHz at ff_hot in band 0 (row tuning_high of the clean-clone sign-off run at commit 3a2895c, schematic), divided by 32 is 145.5 MHz |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |
| derate | 0.95 early, 1.05 late | on cells and nets |
| register inputs | 4.0 ns max, 0.5 ns min against clk | reg_addr, reg_wdata, reg_we |
| outputs | 4.0 ns max, 0.0 ns min against clk | every output |
| drive and load | sky130_fd_sc_hd__buf_4 on every input, 20 fF on every output | |
| maximum transition | 1.0 ns | |

The crossings follow the scheme of the control logic notes. rst_n, the four duty sensor decisions and the quadrature sensor decision are asynchronous and land on two-flop synchronisers, so each keeps a 4.0 ns bound (`set_max_delay -ignore_clock_latency`) and loses its hold check. Every path between clk and clk_fb is bounded by one clk_fb period in both directions, which keeps the skew across the Gray count's bits under one count, and the hold checks between the two clocks are removed. Those paths are the Gray count and the watchdog flag into the clk domain, the heartbeat into the clk_fb domain, and the watchdog flag's gating of locked, ready and the status read-back.

## Bench

`python3 benches/flow.py` runs flow/run.sh and reads the detailed router's log. It then opens one OpenROAD session for each corner, with only that corner's Liberty loaded. Each session extracts the routed block with the kit's OpenRCX rules (max for slow, min for fast), reads the SDC with the tree marked as built, propagates the clocks and reads the extracted parasitics back in after the SDC. The worst setup and hold slacks of all path groups, recovery and removal included, are printed with the router's count.

| figure | source |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns | worst slack at ss_100C_1v60 with max RC |
| setup_slack_fast_ns, hold_slack_fast_ns | worst slack at ff_n40C_1v95 with min RC |
| route_violations | the last "Number of violations" before the detailed router's last "Complete detail routing" |

A failing flow step, a missing layout or log, a slack line that is missing, repeated or unreadable, an unconstrained design (a slack beyond 1000 ns) or any line from `check_setup -verbose` ends the bench with a non-zero exit and no figures. tests/test_flow.py tests the parsing of the session's lines and of the router's log.

## Results

| run | RTL | setup slow (ns) | hold slow (ns) | setup fast (ns) | hold fast (ns) | route violations | wall, CPU |
|---|---|---|---|---|---|---|---|
| 1 | commit 20fc23a, at 40 % and 0.60 | -1.947 | 0.364 | 1.875 | 0.104 | 0 | 929 s, 1600 CPU s |
| 2 | commit 20fc23a | -1.804 | 0.353 | 1.852 | 0.101 | 0 | 1508 s, 2047 CPU s beside run 3 |
| 3 | commit 20fc23a with a register on the converted count | 0.312 | 0.269 | 1.868 | 0.086 | 0 | 1050 s, 1310 CPU s beside run 2 |
| 4 | commit 20fc23a | -1.804 | 0.353 | 1.852 | 0.101 | 0 | 1142 s, 1964 CPU s |
| 5 | as run 3 | 0.312 | 0.269 | 1.868 | 0.086 | 0 | 770 s, 1334 CPU s |
| 6 | commit 2c024e5, register on the converted count and synchronised status read-back | 0.689 | 0.345 | 1.989 | 0.099 | 0 | 675 s, 1139 CPU s |
| 7 | commit 7cf6096, bank search started from one task in the sequencer | 0.689 | 0.345 | 1.989 | 0.099 | 0 | 1370 s, 1649 CPU s |

Every run used two cores (`NUM_CORES=2`) on the shared machine. Runs 1 to 3 and 5 went through flow/run.sh or the same make command and were timed with flow/timing.tcl, and runs 4, 6 and 7 are `python3 benches/flow.py` outside signoff. All slacks come from the extracted routed layout. Run 4 repeats run 2 to the picosecond, because the flow is deterministic. Its wall time is spent mostly in the router, which computes pin access three times (in global routing, in detailed routing and again after one antenna diode was inserted) for 157 to 184 s each (520 s in all), and in the iterations of detailed routing. Run 5 needed no antenna diode, so it routed once, and its wall time is the one to expect once the RTL closes timing. `signoff sim signoff/txpll.toml flow` was not run, because the bench is not in the configuration yet.

Run 7 printed setup_slack_slow_ns = 0.6885, hold_slack_slow_ns = 0.3447, setup_slack_fast_ns = 1.989, hold_slack_fast_ns = 0.0989 and route_violations = 0, the figures of run 6 and of the clean-clone sign-off run at commit 3a2895c to the printed digit. The sequencer's logic is the same as before (control logic notes, Results), and its synthesised netlist holds no latch cell. The machine carried other benches during the run, so its wall time and CPU seconds lie above those of run 6.

## Router cost

Most of the flow's CPU time is spent in the router, although the block holds only about 4200 instances. Pin access and the iterations of detailed routing dominate, and neither shrinks much with the block's size.

Pin access is first computed for every unique instance (a master in one orientation), whatever the number of its copies. The sky130hd cells carry their pins on li1, and one instance analysed alone took 9 to 12 s of one thread for each flip-flop master and 39 s for fa_1 (pin_access on the placed block of run 7 with every other instance removed, one session for each master). The access points of every group of abutting cells in a row are then checked against each other. The flow runs pin access in global routing, again at the start of detailed routing, and a third time when a diode is inserted after detailed routing.

The detailed router starts from about one violation for every three cells, mostly shorts and spacing violations on met1, the layer of the access vias' landing pads and of the rails. It needs five to eight iterations over the whole die to reach zero, and a last single violation can cost a stubborn-tiles pass of two CPU minutes.

A free site on either side of every cell (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` of 1) keeps the cells apart, so no two cells abut and the access points of neighbouring cells lie at least two sites apart. At the same machine load (runs 11 and 12) it halved each pin access, lowered the router's first count from 1396 to 1030 and cut detailed routing from 10.7 to 6.4 CPU minutes. The bench took 1117 CPU s and 652 s against 1661 CPU s and 973 s, a third less, although this layout needed one diode after routing and so one more pin access. Every slack stayed within 0.01 ns of run 12.

| run | command, commit | change from run 12 | setup slow, hold slow, setup fast, hold fast (ns) | route violations | wall, CPU |
|---|---|---|---|---|---|
| 8 | `NUM_CORES=2 SIGNOFF_DIR=/tmp/flow-run1 python3 benches/flow.py`, 5b6f97d | `-no_pin_access` in DETAILED_ROUTE_ARGS | 0.6885, 0.3447, 1.989, 0.0989 | 0 | 1224 s, 1302 CPU s |
| 9 | the same with /tmp/flow-run2, 21d5886 | as run 8, and ADDER_MAP_FILE empty | 0.6734, 0.2888, 1.9824, 0.0964 | 0 | 970 s, 1370 CPU s |
| 10 | the same with /tmp/flow-run3, 2c1eb19 | as run 8, and one site of padding | none, the flow stopped (Failures met) | none | 508 s, 843 CPU s to the stop |
| 11 | the same with /tmp/flow-run4, 9167b44 | one site of padding (commit 149f667) | 0.6947, 0.3529, 1.9896, 0.0974 | 0 | 652 s, 1117 CPU s |
| 12 | the same with /tmp/flow-run5, de939fc | none, a repeat of run 7 | 0.6885, 0.3447, 1.989, 0.0989 | 0 | 973 s, 1661 CPU s |
| 13 | the same with /tmp/flow-run6, on an export of af01527 | two sites of padding and a placement density of 0.60 | 0.6507, 0.3286, 1.9766, 0.0899 | 0 | 592 s, 970 CPU s |
| 14 | `NUM_CORES=2 SIGNOFF_DIR=/tmp/flow-helper-1 taskset -c 6,7 python3 benches/flow.py`, 7662f1a | one site of padding, and antenna repair after global routing with `-ratio_margin 60` | 0.6722, 0.3508, 1.9886, 0.0965 | 0 | 290 s, 469 CPU s |
| 15 | the same with /tmp/flow-helper-2, 7662f1a | one site of padding, a repeat of run 11 | 0.6947, 0.3529, 1.9896, 0.0974 | 0 | 326 s, 547 CPU s |
| 16 | the same with /tmp/flow-helper-3, 7662f1a | as run 14, a repeat | 0.6722, 0.3508, 1.9886, 0.0965 | 0 | 296 s, 479 CPU s |

Every run used `NUM_CORES=2`, one at a time, and went through `python3 benches/flow.py` outside signoff. rtl/, flow/pll_ctrl.sdc and the bench are those of commit 7cf6096 in every run, and the commit given is the one checked out, with the change in flow/config.mk on top (run 12 ran on an export of de939fc). Runs 8 to 10 ran while the machine's load average lay between about 6 and 12, runs 11 and 12 between about 2 and 6 and run 13 below 2, so only runs 11 and 12 compare the padding at the same load. Runs 14 to 16 ran on two cores of their own (`taskset -c 6,7`) at a load average of about 2, so they compare only with each other, and runs 14 and 16 also have the new flow/post_global_route.tcl on top. A one-thread pin access session ran beside the start of run 8's global routing.

| run | pin access in global routing | pin access in detailed routing | router's first count | iterations to zero | detailed routing |
|---|---|---|---|---|---|
| 7 | 4.6 CPU min | 5.7 CPU min | 1396 | 7 | 12.6 CPU min |
| 8 | 5.1 CPU min | reused | 1396 | 7 | 12.0 CPU min |
| 9 | 4.2 CPU min | reused | 1665 | 8 | 15.0 CPU min |
| 10 | 3.5 CPU min | reused | 1030 | 5 | 7.1 CPU min |
| 11 | 3.1 CPU min | 2.9 CPU min, and 2.5 after the diode | 1030 | 5, and 1 after the diode | 6.0 CPU min, and 0.4 after the diode |
| 12 | 6.0 CPU min | 6.2 CPU min | 1396 | 7 | 10.7 CPU min |
| 13 | 3.8 CPU min | 3.4 CPU min | 982 | 5 | 4.4 CPU min |
| 14 | 1.2 CPU min | 1.3 CPU min | 1067 | 5 | 2.9 CPU min |
| 15 | 1.2 CPU min | 1.3 CPU min, and 1.4 after the diode | 1030 | 5, and 1 after the diode | 2.8 CPU min, and 0.2 after the diode |

Three other settings were tried and left out. Reusing the global route's pin access in detailed routing (`-no_pin_access`, run 8) routes exactly the wires of run 7 and saves one pin access. The routing that follows a post-route diode then has no pin access for the diode, and the flow stops with DRT-0218 (run 10). Antenna repair must stay, so the router computes its own pin access. An empty ADDER_MAP_FILE (run 9) removes fa_1 and ha_1 and made pin access 0.4 CPU minutes cheaper than in run 7, but the router started from more violations and took longer. Two sites of padding at a placement density of 0.60 (run 13) needed no diode and ran on an idle machine, but each pin access cost more than with one site, and the hold slack at the fast corner fell to 0.090 ns, so one site is kept.

The stock antenna repair on the global routes finds nothing in run 15, yet net349 fails the check after detailed routing, although its worst ratio on the global routes is 42 % of its limit. Its diode costs a third pin access and a second routing pass, so flow/post_global_route.tcl runs the repair once more after global routing with `-ratio_margin 60`, which repairs every net above 40 % of a limit. In run 14 it added 23 jumpers and 5 diodes, the post-route check found nothing and the bench took 469 CPU s against 547 CPU s in run 15. Run 16 repeated run 14 to the same layout in 479 CPU s. The setup slack at the slow corner fell by 0.022 ns and every other slack by less than 0.003 ns.

## Setup failure at the slow corner

Every failing endpoint at ss_100C_1v60 starts at the Gray count's synchroniser (fb_counter.gray_sync_flops). The Gray-to-binary conversion is mapped as a chain of about ten XOR gates (4.6 ns at the slow corner), and its result feeds the window count's subtraction, the distance to the target, the nearer-neighbour choice and the next state and timer of the sequencer, as well as the slip detector, within one clk cycle. In run 1 the worst path arrives at 18.9 ns against a required time of 16.9 ns. Timing repair after the clock tree gained 0.54 ns of the 2.4 ns it started from, and the lower density of run 2 gained 0.14 ns more.

A register on the converted count in pll_ctrl_fb_counter removes the conversion from these paths. It delays fb_count by one clk cycle, which the window counts and the slip sum see equally. With that register, the logic bench (`python3 tb/run.py` on a patched copy of commit 20fc23a) printed `failures = 0` and `unknown_outputs = 0` in 235 CPU seconds, and the flow closed at both corners (run 3). The register is in the RTL from commit 2c024e5. With it the logic bench (`python3 tb/run.py`) printed `failures = 0` and `unknown_outputs = 0` in 210 CPU seconds, and the flow met every row (run 6).

The next worst paths in run 3 are the watchdog flag's gating of ready and locked (0.31 ns at the slow corner), which must arrive within the clk_fb period less the 4.0 ns output budget (2.66 ns).

## Status read-back of the watchdog flag

The status register reads locked and ready after the watchdog flag's gating, so the flag reaches reg_rdata's flops from the clk_fb domain without a synchroniser. The SDC bounds the path with the other crossings, but a flag that changes near a clk edge can leave reg_rdata metastable. From commit 2c024e5 the status register reads locked and ready gated by the synchronised flag, so reg_rdata has no path from clk_fb.

## Failures met

| failure | cause | fix |
|---|---|---|
| the first run wrote its work files into $FLOW_HOME | a relative WORK_HOME is taken from the folder where the flow's make runs | run.sh makes the work folder absolute |
| detailed routing stopped with DRT-0218 (guide not connected to design) on a net with a new diode (run 10) | with `-no_pin_access` the routing after the post-route antenna repair has no access point for the inserted diode | the router computes its own pin access, as the stock flow does |
| setup slack of -1.95 ns at the slow corner | the Gray-to-binary conversion and the sequencer's decisions in one clk cycle | a register on the converted count, applied at commit 2c024e5 (run 6) |
