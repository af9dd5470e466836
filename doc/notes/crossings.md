# Block benches at the crossings of the ranges

Before the corners count as closed, the shortest bench of every block runs once, outside CI, at every crossing that the specification's ranges of process, supply and temperature allow. These are the five processes (ss, tt, ff, sf and fs), both supplies (1.71 and 1.89 V) and three temperatures (-40, 27 and 125 °C), with two passive corners at ss and ff, 42 crossings in all. Each run uses the header that `make block` writes (benches/corner.py) and is judged by the verdict line that its bench prints, 1 when the block worked.

| block | bench | verdict line |
|---|---|---|
| qdiv | qdiv | divides |
| c2c | c2c | switches |
| dcc | dcc | trims |
| dsense | dsense | decides |
| div4 | div4_start | starts |
| bias | bias | starts |
| refbuf | refbuf | divides |
| pump | cp | pumps |
| lpf | lpf | filters |
| vco | vco_start | startup_failures (0 passes) |

## Running the sweep

`make crossings` runs every block at every crossing. The script takes these options:

| option | effect |
|---|---|
| --blocks | only these blocks |
| --crossings | only these crossings, named as in the table |
| --jobs | ngspice runs at a time, 3 by default |
| --from-logs | no runs, the table is rebuilt from the runs' logs |

Each run leaves a status file with its exit status, its wall and CPU seconds, the commit it ran at and the command that started it. A commit is marked +local when ip/, benches/blocks/, benches/corner.py or coil/ differ from it. The script rewrites only the text between the table markers below, so a table rebuilt from the logs of several invocations names all of them, and the notes around it are kept.

The pump and oscillator benches dominate the cost. In the present run (below) cp.sp took 52 to 88 CPU s a crossing and vco_start.sp 61 to 76 CPU s, and the 420 runs took 108 CPU minutes of ngspice in all, on an otherwise idle 8-core machine.

## Results

<!-- begin table: written by benches/crossings.py from the runs' logs -->

Runs: 336 of `python3 benches/crossings.py --blocks qdiv c2c dcc dsense div4 bias refbuf lpf --jobs 3` at commit ccf84a9, 50 of `python3 benches/crossings.py --blocks pump vco --crossings NAMES --jobs 3` at commit ccf84a9, 34 of `python3 benches/crossings.py --blocks pump vco --crossings NAMES --jobs 2` at commit ccf84a9. NAMES stands for the crossings that the command was given.

Each block's shortest bench of benches/blocks ran once at every crossing of process, supply and temperature, from the schematic with the kit's ngspice settings. A cell gives the bench's own verdict and its key figure. A bench that crashed, failed a measure or printed no verdict counts as a failure. At ss and ff the resistors and capacitors take both their own corner (rchigh, rclow) with the transistors, as at the locked corners, and the opposite one. A commit marked +local had uncommitted changes in ip/, benches/blocks/, benches/corner.py or coil/, and one marked +changed saw them change during the sweep.

| block | bench | key figure |
|---|---|---|
| qdiv | qdiv | swing_i_v_5200 |
| c2c | c2c | duty_out_pct_2000 |
| dcc | dcc | duty_out_pct_16 |
| dsense | dsense | avg_minus_ref_mv_505 |
| div4 | div4_start | start_ratio_total_f2300 |
| bias | bias | ib_cp_ua |
| refbuf | refbuf | clk_ctl_mhz |
| pump | cp | mismatch_pct_worst |
| lpf | lpf | r1_kohm |
| vco | vco_start | startup_amp_min_v |

| crossing | qdiv | c2c | dcc | dsense | div4 | bias | refbuf | pump | lpf | vco |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1.71v_-40c_rchigh | pass 0.6923 | pass 48.27 | pass 47.63 | pass 8.73 | pass 16 | pass 17.75 | pass 62.5 | pass 13.52 | pass 16.06 | pass 0.9844 |
| ss_1.71v_27c_rchigh | pass 0.6147 | pass 48.67 | pass 47.61 | pass 8.735 | pass 16 | pass 17.25 | pass 62.5 | pass 17.04 | pass 16.51 | pass 1.034 |
| ss_1.71v_125c_rchigh | pass 0.5441 | pass 49.93 | pass 48.33 | pass 8.732 | pass 16 | pass 16.24 | pass 62.5 | pass 22.96 | pass 17.48 | pass 1.035 |
| ss_1.89v_-40c_rchigh | pass 0.7288 | pass 48.02 | pass 47.54 | pass 9.642 | pass 16 | pass 19.63 | pass 62.5 | pass 7.187 | pass 16.06 | pass 1.215 |
| ss_1.89v_27c_rchigh | pass 0.6454 | pass 48.86 | pass 48.05 | pass 9.644 | pass 16 | pass 19.08 | pass 62.5 | pass 11.14 | pass 16.51 | pass 1.214 |
| ss_1.89v_125c_rchigh | pass 0.5732 | pass 50.09 | pass 48.79 | pass 9.64 | pass 16 | pass 17.97 | pass 62.5 | pass 18.63 | pass 17.48 | pass 1.181 |
| ss_1.71v_-40c_rclow | pass 0.4814 | pass 49.2 | pass 48.66 | pass 8.948 | pass 16 | pass 23.66 | pass 62.5 | pass 7.427 | pass 12.05 | pass 1.251 |
| ss_1.71v_27c_rclow | pass 0.4289 | pass 49.23 | pass 48.2 | pass 8.947 | pass 16 | pass 22.99 | pass 62.5 | pass 8.955 | pass 12.38 | pass 1.267 |
| ss_1.71v_125c_rclow | pass 0.3814 | pass 50.37 | pass 48.78 | pass 8.932 | pass 16 | pass 21.64 | pass 62.5 | pass 12.82 | pass 13.11 | pass 1.257 |
| ss_1.89v_-40c_rclow | pass 0.5027 | pass 48.66 | pass 48.2 | pass 9.888 | pass 16 | pass 26.17 | pass 62.5 | pass 2.811 | pass 12.05 | pass 1.456 |
| ss_1.89v_27c_rclow | pass 0.4476 | pass 49.16 | pass 48.35 | pass 9.882 | pass 16 | pass 25.42 | pass 62.5 | pass 4.257 | pass 12.38 | pass 1.448 |
| ss_1.89v_125c_rclow | pass 0.3996 | pass 50.39 | pass 49.1 | pass 9.864 | pass 16 | pass 23.94 | pass 62.5 | pass 8.718 | pass 13.11 | pass 1.416 |
| tt_1.71v_-40c | pass 0.6218 | pass 48.82 | pass 48.21 | pass 8.806 | pass 16 | pass 19.55 | pass 62.5 | pass 9.902 | pass 14.58 | pass 1.18 |
| tt_1.71v_27c | pass 0.5549 | pass 49.29 | pass 48.64 | pass 8.807 | pass 16 | pass 18.99 | pass 62.5 | pass 12.08 | pass 14.99 | pass 1.192 |
| tt_1.71v_125c | pass 0.4936 | pass 50.64 | pass 49.78 | pass 8.799 | pass 16 | pass 17.88 | pass 62.5 | pass 16.89 | pass 15.87 | pass 1.171 |
| tt_1.89v_-40c | pass 0.6506 | pass 48.59 | pass 48.09 | pass 9.73 | pass 16 | pass 21.62 | pass 62.5 | pass 4.941 | pass 14.58 | pass 1.367 |
| tt_1.89v_27c | pass 0.5815 | pass 49.44 | pass 48.92 | pass 9.727 | pass 16 | pass 21 | pass 62.5 | pass 7.395 | pass 14.99 | pass 1.355 |
| tt_1.89v_125c | pass 0.5188 | pass 50.63 | pass 49.92 | pass 9.715 | pass 16 | pass 19.78 | pass 62.5 | pass 13.08 | pass 15.87 | pass 1.312 |
| ff_1.71v_-40c_rclow | pass 0.5201 | pass 49.24 | pass 48.55 | pass 8.911 | pass 16 | pass 22.14 | pass 62.5 | pass 8.15 | pass 12.87 | pass 1.328 |
| ff_1.71v_27c_rclow | pass 0.4641 | pass 49.86 | pass 49.05 | pass 8.909 | pass 16 | pass 21.51 | pass 62.5 | pass 9.099 | pass 13.23 | pass 1.324 |
| ff_1.71v_125c_rclow | pass 0.4075 | pass 51.18 | pass 51.25 | pass 8.894 | pass 16 | pass 20.23 | pass 62.5 | pass 12.1 | pass 14.01 | pass 1.286 |
| ff_1.89v_-40c_rclow | pass 0.5415 | pass 49.17 | pass 48.55 | pass 9.849 | pass 16 | pass 24.49 | pass 62.5 | pass 4.192 | pass 12.87 | pass 1.5 |
| ff_1.89v_27c_rclow | pass 0.4849 | pass 49.95 | pass 49.26 | pass 9.841 | pass 16 | pass 23.79 | pass 62.5 | pass 5.514 | pass 13.23 | pass 1.48 |
| ff_1.89v_125c_rclow | pass 0.4292 | pass 50.98 | pass 51.07 | pass 9.822 | pass 16 | pass 22.38 | pass 62.5 | pass 9.104 | pass 14.01 | pass 1.425 |
| ff_1.71v_-40c_rchigh | pass 0.7573 | pass 48.54 | pass 47.84 | pass 8.7 | pass 16 | pass 16.61 | pass 62.5 | pass 13.46 | pass 17.16 | pass 1.111 |
| ff_1.71v_27c_rchigh | pass 0.6718 | pass 49.47 | pass 48.66 | pass 8.705 | pass 16 | pass 16.14 | pass 62.5 | pass 16.21 | pass 17.64 | pass 1.114 |
| ff_1.71v_125c_rchigh | pass 0.5862 | pass 50.78 | pass 50.84 | pass 8.702 | pass 16 | pass 15.17 | pass 62.5 | pass 21.7 | pass 18.68 | pass 1.07 |
| ff_1.89v_-40c_rchigh | pass 0.7935 | pass 48.82 | pass 48.18 | pass 9.61 | pass 16 | pass 18.37 | pass 62.5 | pass 8.421 | pass 17.16 | pass 1.277 |
| ff_1.89v_27c_rchigh | pass 0.7054 | pass 49.67 | pass 48.96 | pass 9.61 | pass 16 | pass 17.85 | pass 62.5 | pass 11.8 | pass 17.64 | pass 1.256 |
| ff_1.89v_125c_rchigh | pass 0.6187 | pass 50.71 | pass 50.8 | pass 9.606 | pass 16 | pass 16.78 | pass 62.5 | pass 18.4 | pass 18.68 | pass 1.191 |
| sf_1.71v_-40c | pass 0.6205 | pass 48.4 | pass 48.46 | pass 8.809 | pass 16 | pass 19.55 | pass 62.5 | pass 10.45 | pass 14.58 | pass 1.133 |
| sf_1.71v_27c | pass 0.5599 | pass 48.46 | pass 48.48 | pass 8.81 | pass 16 | pass 19 | pass 62.5 | pass 12.86 | pass 14.99 | pass 1.167 |
| sf_1.71v_125c | pass 0.5034 | pass 49.77 | pass 49.53 | pass 8.8 | pass 16 | pass 17.9 | pass 62.5 | pass 17.78 | pass 15.87 | pass 1.161 |
| sf_1.89v_-40c | pass 0.6474 | pass 47.95 | pass 47.95 | pass 9.736 | pass 16 | pass 21.62 | pass 62.5 | pass 4.855 | pass 14.58 | pass 1.34 |
| sf_1.89v_27c | pass 0.5847 | pass 48.64 | pass 48.62 | pass 9.731 | pass 16 | pass 21.01 | pass 62.5 | pass 7.258 | pass 14.99 | pass 1.338 |
| sf_1.89v_125c | pass 0.527 | pass 49.87 | pass 49.64 | pass 9.719 | pass 16 | pass 19.8 | pass 62.5 | pass 12.68 | pass 15.87 | pass 1.304 |
| fs_1.71v_-40c | pass 0.6166 | pass 49.54 | pass 48.24 | pass 8.804 | pass 16 | pass 19.54 | pass 62.5 | pass 9.825 | pass 14.58 | pass 1.209 |
| fs_1.71v_27c | pass 0.5458 | pass 50.24 | pass 48.92 | pass 8.806 | pass 16 | pass 18.98 | pass 62.5 | pass 11.78 | pass 14.99 | pass 1.208 |
| fs_1.71v_125c | pass 0.4814 | pass 51.53 | pass 50.01 | pass 8.798 | pass 16 | pass 17.83 | pass 62.5 | pass 16.59 | pass 15.87 | pass 1.174 |
| fs_1.89v_-40c | pass 0.6482 | pass 49.44 | pass 48.44 | pass 9.725 | pass 16 | pass 21.62 | pass 62.5 | pass 5.174 | pass 14.58 | pass 1.385 |
| fs_1.89v_27c | pass 0.5738 | pass 50.26 | pass 49.24 | pass 9.723 | pass 16 | pass 21 | pass 62.5 | pass 7.635 | pass 14.99 | pass 1.366 |
| fs_1.89v_125c | pass 0.5078 | pass 51.41 | pass 50.2 | pass 9.713 | pass 16 | pass 19.73 | pass 62.5 | pass 13.55 | pass 15.87 | pass 1.313 |

Failures:

- none

Each run's log is build/run/crossings/CROSSING/BENCH/run.log.

420 runs, 108 CPU minutes of ngspice and 109 minutes of run time summed over the runs.

<!-- end table -->

## Present run

The present run is from the schematic, on the netlists of commit ccf84a9 (those of the present tree, whose later commits changed no file in ip/, benches/blocks/, benches/corner.py or coil/). It was made in three invocations on an otherwise idle 8-core machine, the first beside eight closed-loop bench runs:

| part | runs | crossings | ngspice runs at a time |
|---|---|---|---|
| pump and vco, `--blocks pump vco` | 34 | the 17 crossings (tt, ff, sf and fs at 1.89 V, and some at 27 °C) that the sweep before this one had not reached | 2 |
| the eight shorter benches, `--blocks qdiv c2c dcc dsense div4 bias refbuf lpf` | 336 | all 42 | 3 |
| pump and vco, `--blocks pump vco` | 50 | the other 25 | 3, beside the previous part |

All 420 runs were made, and the table above is rebuilt from their logs alone (`python3 benches/crossings.py --from-logs`). The pump and oscillator benches took 52 to 88 CPU s a run on this machine, against 130 to 168 s on the loaded machine of the sweep before.

Every run passed. The worst figures were these, the same as in the sweep before, which had reached 386 of the 420 runs:

| block | figure | worst crossing |
|---|---|---|
| qdiv | 0.381 V swing on I at 5.2 GHz | ss_1.71v_125c_rclow |
| c2c | 47.95 % and 51.53 % duty on out at 2.0 GHz | sf_1.89v_-40c, fs_1.71v_125c |
| dcc | 47.54 % and 51.25 % duty at code 16 | ss_1.89v_-40c_rchigh, ff_1.71v_125c_rclow |
| vco | 0.984 V smallest start-up amplitude, 8.77 ns to 0.3 V | ss_1.71v_-40c_rchigh |
| pump | 22.96 % current mismatch at code 31 and 1.25 V | ss_1.71v_125c_rchigh |

The corrector's output inverter and dsense's reference have changed since that sweep (output-path notes, Failures met and fixes, Trimmed outputs low at ff_hot), so the dcc and dsense columns above are of the earlier netlists. `python3 benches/crossings.py --blocks dcc dsense --jobs 6 --out FILE`, with FILE outside the tree, at commit 085e1f8 passed both blocks at all 42 crossings: dcc gave 48.99 % (ss_1.89v_-40c_rchigh) to 51.41 % (ff_1.71v_125c_rclow and _rchigh) at code 16, and dsense 8.84 to 10.23 mV, in 41 CPU minutes over the 84 runs. The table above was not rebuilt, because a sweep of two blocks writes a table of those two alone.

The pump's mismatch is a figure of the bench and not its verdict. At 0.85 V it stays within 1.4 % at every code at every crossing, and it grows only at the ends of the control range (0.45 and 1.25 V) at code 31 with a 1.71 V supply, where the output devices lose headroom. The pump_gain and pump_offset rows are judged by the pump bench at the locked corners.

## Changes since the previous sweep

The previous sweep ran at commit 4731554. Three of its failures were in the benches and two in the design.

- refbuf, cp and lpf printed no verdict line at any crossing. Their benches have printed one since commit 80436a3 (divides, pumps and filters), and the present sweep judges them.
- c2c, and qdiv and dcc behind it, stopped switching at ss, 1.71 V, -40 °C with low R and C. The converter's first inverters were doubled in commit c3d6fb4 (output path notes, Failures met and fixes). At that crossing c2c.sp now gives 49.20 % on out at 2.0 GHz, dcc.sp 48.66 % at code 16 and qdiv.sp 0.481 V of swing on I at 5.2 GHz, all passing.

The sweep before this one ran its first 18 runs on the netlists of commit c3d6fb4 and the rest on those of commit ccf84a9, which changed only comments in ip/.

## The PTAT-blended bias, and blocks not yet swept

The table above is of the V/R bias block. The bias block with the PTAT blend (commit 14eb9bf, unchanged since) was swept alone with `python3 benches/crossings.py --blocks bias --jobs 6 --out FILE` on the netlists of commit 7e5da20 (schematic, kit spinit, outside signoff; the table was written to a scratch file so that the one above keeps the whole sweep). It started at all 42 crossings, with ib_cp from 15.14 µA (ff, 1.71 V, -40 °C, high R and C) to 27.07 µA (ss, 1.89 V, 125 °C, low R and C); the four locked corners that are crossings (ss, ff, ss_cold and ff_hot) give 16.18 to 24.13 µA, and tt at 1.8 V gives 20.00 µA in the block bench. The sweep took 12 CPU minutes with six runs at a time.

qdelay and qsense are not in the sweep's block list, so neither has been run at the crossings; their block benches have run at the five locked corners only (output-path and qsense notes).

## Design failures

No block stopped working or missed its verdict at any crossing. The design failure of the previous sweep, the converter at ss, 1.71 V, -40 °C with low R and C, is fixed (see above, and the output path notes).
