# Supply bench: static lock point at 1.71 V and 1.89 V

## 1. Method

The supply bench (benches/supply.py) finds the static lock point of the loop at 1.71 V and at 1.89 V, 27 °C, and prints the change of the locked frequency as supply.shift_ppm. Every run is a transistor run of the schematics at 0.18 ns maximum step with trap integration and trtol = 1. The supply is set by a header that includes the corner's header and then overrides `.param vdd`, and every run checks the supply it saw.

trtol = 1 is used in every run, not only in the crossing search. At ngspice's default trtol of 7, the target path deck of the loop bench placed filter A's zero crossing 2.0 ns early (158.89 ns after d0 against 160.92 ns at trtol = 1, tt, schematic), because the sampler's kickback into the filter near the target edge was integrated wrongly. Halving the maximum step at trtol 7 moved that crossing by only 53 ps, so the halving check cannot catch this error.

The lock point at each supply comes from three measurements, listed in the following table.

| Measurement | Deck | Result |
|---|---|---|
| DCO codes | luzrc_dco on the ring's real loads, five bands at mid-scale at the corner's supply, then both fine ends of the nearest band at each test supply | band and fine code for 28 MHz at each supply |
| Effective crossings | luzrc_frontend with luzrc_bias, quadrature drive through kit inverters at 875 kHz | target delay after d0 rising where each sampler's decision flips, and each filter crossing's slope against ln f |
| Target path | luzrc_analog at fixed codes through kit inverters | target edge after the drive edge for A's code, less the code's share of the drive cycle |

The crossings are found in one run per supply. The run pauses after every drive cycle, reads the decision and moves the next target pulse, so that A's window is bisected in even cycles and B's in odd cycles, as the loop alternates them. At 1.71 V the search spans -16 ns to +4 ns about each filter crossing, and at 1.89 V ±2 ns about the offset found at 1.71 V, with a fall-back to the wide span. At 1.71 V the filters are first driven for three cycles 2% faster, which gives the slope of each crossing against ln f, and that slope is used at both supplies.

Each search ends with one probe 15 ps below and one 15 ps above its last bracket. The flip is the threshold with the fewest disagreeing decisions, and a disagreeing decision more than 5 ps from it fails the run. The flip is found in asked delay and moved by the mean skew of the target edge against d0 over all probes, because single edges read off the waveform scatter by a few ps.

The target path run selects the code half a drive cycle on (selector state plus 16), times it from d2, and stops at the first target edge, because the divider's first d0 rise can come a whole drive cycle after start. The DTC's own delay less its code's share is scaled to 28 MHz from the run's DCO frequency, because the DTC is ratiometric to the ring.

## 2. Lock point

With the crossings t_A and t_B, their slopes against ln f and the path offset P, A's and B's codes at a frequency f are (t − P) divided by one code, T_drv/16384. θ_A follows B's continuous reading with the slope s of p5, and the loop locks where A's code equals θ_A. The continuous move of that point between the supplies is split into the parts that A's crossing, B's crossing and the path give alone.

θ_A is an integer code. A code holds wherever θ_A rounds back to it, which spreads the lock over ±h codes of A, h = 0.5/(1 − s·K_B/K_A) with K the codes per unit of ln f. The bench adds h at each supply to the continuous move, so shift_ppm is the continuous move plus the worst rounding at both supplies.

Until the model fits p5 and the trim, s is the slope of the logic's present coefficients at the middle of the fitted range, 0.576 code per code with a1 = c1 = 1, and the bench prints a line saying so.

## 3. Time step

Both target path runs are repeated at 0.09 ns. Each crossing is searched again at 0.09 ns within ±6 ps of its first value, and its move, widened by half its new bracket and carried through the lock point's slope against each crossing, is added to the move of shift_ppm. A crossing that moved by more than 6 ps fails the bench, and so does a total move above a tenth of the margin to 2000 ppm.

## 4. Runs in parallel

The bench starts each ngspice run as soon as the runs it needs have finished, at most three at a time, each on one thread. All runs write into the corner's folder, and every deck, log and data file carries the run's name and supply. The runs and what each one waits for are given in the following table.

| Run | Count | Waits for |
|---|---|---|
| crossing search at 1.71 V | 1 | nothing |
| DCO at mid-scale, one band a run | 5 | nothing |
| DCO fine ends, one end a run | 4 | all five mid-scale runs |
| crossing search at 1.89 V | 1 | the search at 1.71 V |
| target path at 0.18 ns and 0.09 ns | 4 | the fine ends at its supply and the search at 1.71 V |
| crossing re-check at 0.09 ns | 2 | the search at its supply |

Where the supply moves 28 MHz out of the chosen band, the fine-code step measures both ends of the neighbouring band in one more run. The first run that fails kills the others, no further run starts, and the bench fails with that run's error.

## 5. Figures

The bench prints the parts beside shift_ppm, as listed in the following table.

| Figure | Meaning |
|---|---|
| shift_ppm | continuous move plus the worst code rounding |
| continuous_ppm | move of the lock point with θ_A continuous (1.89 V against 1.71 V) |
| a_part_ppm, b_part_ppm, path_part_ppm | the same, with only A's crossing, B's crossing or the path offset moved |
| rounding_ppm | worst rounding of θ_A at both supplies |
| a_move_ps, b_move_ps, path_move_ps | moves of A's and B's effective crossings and of the path offset |
| a_offset_ns, b_offset_ns | effective crossing less the filter crossing at 1.71 V |
| k_a_rad, k_b_rad | phase slope of each filter crossing against ln f |
| half_step_shift_ppm | shift_ppm with both target path runs at 0.09 ns |
| half_step_crossing_bound_ppm | largest change of shift_ppm from the crossings' moves at 0.09 ns |
| half_step_move_ppm, half_step_allowed_ppm | the time-step check |
| cpu_s, wall_s | CPU seconds of all runs, and wall seconds of the bench |

## 6. Results

The figures below come from `make supply` on commit b2e0fde (schematic, 27 °C, 2026-12-20). At every corner the bench printed its figures and then failed the time-step check, so signoff recorded no supply_shift value and `make supply` reported none at each corner and exited 1. The figures are therefore read from each corner's command log, and none of them is a signed-off value.

The lock point and its parts at each corner are given in the following table.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| shift_ppm | 2713 | 2481 | 3781 |
| continuous_ppm | -1860 | -1745 | -2674 |
| rounding_ppm | 852 | 736 | 1107 |
| a_part_ppm | 327 | 572 | 51 |
| b_part_ppm | 120 | -8 | 235 |
| path_part_ppm | -2305 | -2307 | -2959 |
| a_move_ps | -26.7 | -54.2 | -3.2 |
| b_move_ps | 17.0 | -1.2 | 25.7 |
| path_move_ps | -445.5 | -516.6 | -440.5 |
| band, fine at 1.71 V | 9, 876 | 20, 549 | 1, 847 |
| band, fine at 1.89 V | 9, 404 | 20, 21 | 1, 417 |
| k_a_rad, k_b_rad | 0.992, 0.916 | 1.203, 1.159 | 0.761, 0.692 |

The half-step figures are given in the following table. The path offsets at 0.09 ns are read from the saved waveforms of the same runs.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| half_step_shift_ppm | 2786 | 2447 | 3874 |
| path offset move at 1.71 V (ps) | +15.3 | +25.4 | +20.8 |
| path offset move at 1.89 V (ps) | +1.2 | +33.1 | +6.8 |
| largest crossing move at 0.09 ns (ps) | 4.0 | 2.7 | 3.1 |
| half_step_crossing_bound_ppm | 130 | 92 | 117 |
| half_step_move_ppm | 203 | 126 | 211 |
| half_step_allowed_ppm | 71 | 48 | 178 |

shift_ppm is over the 2000 ppm limit at every corner. The target path offset falls by 440 ps to 517 ps from 1.71 V to 1.89 V, which alone moves the lock point by 2300 ppm to 2960 ppm, and the rounding of θ_A adds 740 ppm to 1110 ppm. With its target path and DCO runs at trtol 7, the bench had given 2949 ppm at tt, with a path move of 491 ps.

The time-step check fails at every corner. The allowed move is a tenth of the distance between the figure and its limit (48 ppm to 178 ppm), while the half step moves the path offset by up to 33 ps and the crossings by up to 4 ps, which moves the figure by 126 ppm to 211 ppm. The check and the limit are left as they are.

## 7. Cost

Each corner's CPU and wall time in the same runs are given in the following table. Three runs went at once on a machine shared with other benches.

| Runs | tt | ss | ff |
|---|---:|---:|---:|
| DCO codes (CPU s) | 2206 | 2274 | 2277 |
| crossing searches (CPU s) | 800 | 875 | 825 |
| target path at 0.18 ns (CPU s) | 442 | 440 | 339 |
| target path at 0.09 ns (CPU s) | 531 | 526 | 390 |
| crossing re-checks at 0.09 ns (CPU s) | 354 | 358 | 350 |
| total (CPU s) | 4333 | 4473 | 4181 |
| bench (wall s) | 1454 | 1400 | 1317 |

The DCO runs at trtol = 1 take half the CPU time. Three runs went at once for 84% of the wall time at every corner, and fewer only while the fine-end runs waited for the last mid-scale run and while the last re-check and target path runs finished.
