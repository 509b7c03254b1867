# Supply bench: static lock point at 1.71 V and 1.89 V

## 1. Method

The supply bench (benches/supply.py) finds the static lock point of the loop at 1.71 V and at 1.89 V, 27 °C, and prints the change of the locked frequency as supply.shift_ppm. It runs in the sign-off run at tt, ss and ff, and `make supply` runs the same configuration alone. Every run is a transistor run of the schematics with the DTC on its regulated rail. The supply is set by a header that includes the corner's header and then overrides `.param vdd`, and every run checks the supply it saw.

The lock point at each supply comes from the measurements listed in the following table.

| Measurement | Deck | Setting | Result |
|---|---|---|---|
| DCO codes | luzrc_dco on the ring's real loads | trap, 0.18 ns | band and fine code for 28 MHz at each supply |
| DTC trim | luzrc_dtc with luzrc_ldo, bias and DAC, both trim ends timed as the loop drives the DTC | trap, 0.18 ns, reltol 1e-6 | gain code for a full scale of T_DCO/8 at the corner |
| Effective crossings | luzrc_frontend with luzrc_bias, quadrature drive through kit inverters at 875 kHz | trap, trtol 1, 0.18 ns | target delay after d0 rising where each sampler's decision flips, and each filter crossing's slope against ln f |
| Target path | luzrc_analog at fixed codes through kit inverters (pairs merged), second target edge | trap, trtol 7, reltol 1e-4, 0.09 ns | target edge after the drive edge d2, less the code's share of the drive cycle |

The DCO is tuned at each supply as the loop bench tunes it: operating points of every band's fine range, one ring run at a mid-scale code, and a secant through two fine codes 64 apart in one more run. The DTC's gain trim is found at the corner's own supply as the loop bench finds it, and the path runs use it.

The crossings are searched in one run per supply. The run pauses after every drive cycle, reads the decision and moves the next target pulse, so that A's window is bisected in even cycles and B's in odd cycles, as the loop alternates them. At 1.71 V the search spans -1.0 ns to +1.5 ns about each filter crossing in 11 steps, after three drive cycles 2% faster, which give the slope of each crossing against ln f, and two settling cycles. At 1.89 V it spans ±0.5 ns about the offset found at 1.71 V in 9 steps. A crossing outside its window is searched again over -16 ns to +4 ns. Each search ends with one probe 15 ps below and one 15 ps above its last bracket, and a disagreeing decision more than 5 ps from the fewest-disagreement threshold fails the run.

The target path runs hold A's target code with its selector state dropped, because the state's whole ring periods cancel in the offset, and time the code from d2, half a drive cycle on. Each run ends at its second target edge, which follows the first by one drive cycle, and only that edge is timed. The first edge is not used, because it comes while the ring is still starting: in the tt run its first ph0 periods were 34.69 ns and 35.57 ns against 35.71 ns, and the first edge lay 69 ps from the second. The offset is moved to 28 MHz by the DTC's share only, since the selector's ring phases scale with the DCO period while the DTC's delay, trimmed in seconds, does not.

The path setting is the loop bench's. In its fixed-code runs at tt (see the note on the cuts of the in-lock deck), trtol 7 at 0.09 ns and reltol 1e-4 spread the crossing-to-target time by 1.9 ps over four steady cycles and lay 0.3 ps from trtol 1 at 0.18 ns, while at the default reltol every trtol tried left 14 to 59 ps of scatter. The earlier trtol 1 of this bench was taken after a target path deck placed A's crossing 2 ns early at trtol 7, at the default reltol. The crossings keep trtol 1, because at the default trtol the StrongARM's 50 ps regeneration gets two or three time points.

## 2. Lock point

With the crossings t_A and t_B, their slopes against ln f and the path offset P, A's and B's codes at a frequency f are (t − P) divided by one code, T_drv/16384. θ_A follows B's continuous reading with the slope s of p5, and the loop locks where A's code equals θ_A. The continuous move of that point between the supplies is split into the parts that A's crossing, B's crossing and the path give alone.

θ_A is an integer code. A code holds wherever θ_A rounds back to it, which spreads the lock over ±h codes of A, h = 0.5/(1 − s·K_B/K_A) with K the codes per unit of ln f. The bench adds h at each supply to the continuous move, so shift_ppm is the continuous move plus the worst rounding at both supplies.

The supply allocation splits the moves in time as follows, and the bench prints both in ps.

| Figure | Definition | Allocation |
|---|---|---|
| common_ps | mean of A's and B's crossing moves, less the path offset's move | 100 ps |
| a_against_b_ps | A's crossing move less B's | 20 ps |
| rounding_ppm | rounding of θ_A at both supplies | one step (900 ppm) |

The bench fails unless the parts add up: A's, B's and the path's parts to the continuous move within 2% of their magnitudes plus 2 ppm, the continuous move and both roundings to shift_ppm, and the moves to the common shift and to A against B. Each part must also have the sense of its move, a later A crossing lowering the lock point and a later B crossing or path offset raising it.

Until the model fits p5 and the trim, s is the slope of the logic's present coefficients at the middle of the fitted range, 0.576 code per code with a1 = c1 = 1, and the bench prints a line saying so.

## 3. Time step

Both target path runs are repeated at 0.045 ns to the same second edge. Each crossing is searched again at 0.09 ns within ±6 ps of its first value in three steps. The lock point is computed again with the half-step offsets and crossings, and is widened by the half-step brackets carried through the lock point's slope against each crossing. A crossing that moved by more than 6 ps fails the bench, and so does a move of shift_ppm above a tenth of its margin to 2000 ppm.

## 4. Runs in parallel

The bench starts each ngspice run as soon as the runs it needs have finished, three at a time in the sign-off run, each on one thread. The runs and what each one waits for are given in the following table.

| Run | Count | Waits for |
|---|---|---|
| crossing search at 1.71 V | 1 | nothing |
| DTC trim ends | 2 | nothing |
| DCO tuning at each supply | 3 a supply | nothing |
| target path at 0.09 ns and 0.045 ns | 4 | the tuning at its supply, the trim and the search at 1.71 V |
| crossing search at 1.89 V | 1 | the search at 1.71 V |
| crossing re-check at 0.09 ns | 2 | the search at its supply |

The first run that fails kills the others, no further run starts, and the bench fails with that run's error.

## 5. Figures

The bench prints the parts beside shift_ppm, as listed in the following table.

| Figure | Meaning |
|---|---|
| shift_ppm | continuous move plus the rounding at both supplies |
| continuous_ppm | move of the lock point with θ_A continuous (1.89 V against 1.71 V) |
| a_part_ppm, b_part_ppm, path_part_ppm | the same, with only A's crossing, B's crossing or the path offset moved |
| rounding_low_ppm, rounding_high_ppm | rounding of θ_A at each supply |
| a_move_ps, b_move_ps, path_move_ps | moves of A's and B's effective crossings and of the path offset |
| common_ps, a_against_b_ps | the allocation's split of the moves |
| dtc_move_ps | move of the DTC's delay (target less selector edge) |
| a_offset_ns, b_offset_ns | effective crossing less the filter crossing at 1.71 V |
| k_a_rad, k_b_rad | phase slope of each filter crossing against ln f |
| dtc_gain, dtc_trim_needed | gain code of the path runs and the trim that T_DCO/8 needs |
| half_step_shift_ppm | shift_ppm with every path run and crossing at half the step |
| half_step_bracket_bound_ppm | largest change of shift_ppm from the half-step brackets |
| half_step_move_ppm, half_step_allowed_ppm | the time-step check |
| cpu_*_s, cpu_s, wall_s | CPU seconds of each run, by kind and in all, and wall seconds of the bench |

## 6. Results

The figures below come from `signoff sim signoff/luzrc.toml supply` at tt, ss and ff (27 °C, schematic, DTC on luzrc_ldo, working tree of 2026-12-23 after the regulator and the 9-bit gain trim landed), one run folder a corner. At ss the bench passed every check and signoff recorded supply_shift = 1541 ppm. At tt and ff it printed its figures and then failed the time-step check, so signoff recorded no value there, and those figures are read from the command log.

The lock point and its parts at each corner are given in the following table.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| shift_ppm | 1952 | 1541 | 2705 |
| continuous_ppm | -1034 | -762 | -1475 |
| a_part_ppm | 386 | 529 | 94 |
| b_part_ppm | -300 | -354 | -118 |
| path_part_ppm | -1119 | -936 | -1451 |
| rounding_low_ppm | 459 | 389 | 615 |
| rounding_high_ppm | 459 | 389 | 615 |
| a_move_ps | -29.3 | -47.3 | -5.3 |
| b_move_ps | -39.6 | -55.1 | -11.6 |
| path_move_ps | -200.7 | -197.8 | -194.1 |
| dtc_move_ps | -223.5 | -224.0 | -209.5 |
| common_ps | 166.3 | 146.6 | 185.6 |
| a_against_b_ps | 10.3 | 7.8 | 6.3 |
| band, fine at 1.71 V | 10, 578.1 | 20, 567.7 | 2, 447.2 |
| band, fine at 1.89 V | 9, 424.4 | 18, 505.6 | 1, 437.7 |
| dtc_gain (trim needed) | 199 (199.3) | 79 (79.3) | 373 (372.5) |
| path_code | 491 | 104 | 419 |
| k_a_rad, k_b_rad | 0.961, 0.908 | 1.178, 1.156 | 0.725, 0.681 |

A against B holds its 20 ps at every corner. The common shift misses its 100 ps at every corner, and the DTC's own delay gives all of it (see the note on the common shift with the regulated rail).

The half-step figures are given in the following table.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| half_step_shift_ppm | 1992 | 1545 | 2638 |
| path offset move at 1.71 V (ps) | +4.85 | +3.47 | +4.12 |
| path offset move at 1.89 V (ps) | +4.75 | +3.61 | +5.30 |
| crossing moves at 1.71 V, A and B (ps) | -0.38, +1.02 | +1.33, +0.62 | +2.73, +2.84 |
| crossing moves at 1.89 V, A and B (ps) | +2.04, +0.03 | -0.10, -2.61 | +1.82, +7.03 |
| half_step_bracket_bound_ppm | 28 | 26 | 42 |
| half_step_move_ppm | 68 | 31 | 109 |
| half_step_allowed_ppm | 4.8 | 45.9 | 70.5 |

The path setting was compared at tt, 1.71 V, on the same codes (band 10, fine 578, code 491, gain 199) and the same netlist as the tt run. The offset at 28 MHz and the CPU of each run are given in the following table.

| Setting | Offset (ns) | Against the bench setting (ps) | CPU (s) |
|---|---:|---:|---:|
| trtol 7, reltol 1e-4, 0.09 ns (bench) | 9.13575 | 0 | 207 |
| trtol 7, reltol 1e-4, 0.045 ns (bench, half step) | 9.14060 | +4.85 | 289 |
| trtol 7, default reltol, 0.09 ns | 9.16639 | +30.6 | 151 |
| trtol 1, default reltol, 0.18 ns (earlier bench) | 9.12286 | -12.9 | 178 |

At the default reltol the offset moved by 31 ps at trtol 7 and by 13 ps at trtol 1, against 4.9 ps for halving the step at reltol 1e-4, so the bench keeps the loop bench's setting. Its halving move is nearly common to both supplies (4.75 to 5.30 ps against 3.47 to 4.85 ps), so it moves the path part by 1 ps or less.

## 7. Cost

Each corner's CPU and wall time in the same runs are given in the following table, in seconds. tt ran three runs at a time, ff two and ss one, beside other benches on the machine.

| Runs | tt | ss | ff |
|---|---:|---:|---:|
| DCO tuning, 3 runs a supply | 138 | 135 | 144 |
| DTC trim ends, 2 runs | 59 | 63 | 55 |
| crossing searches | 272 | 285 | 292 |
| crossing re-checks at 0.09 ns | 153 | 153 | 174 |
| target path at 0.09 ns | 412 | 408 | 343 |
| target path at 0.045 ns | 578 | 651 | 534 |
| total | 1612 | 1697 | 1542 |
| bench (wall) | 651 | 1700 | 821 |

Every corner is over the 25 CPU minutes (1500 s) that the plan gives the bench, by 3% to 13% (see the note on the supply bench's cost). In a development run at tt before the regulator landed, two runs at a time, the same runs took 1373 s without the trim.
