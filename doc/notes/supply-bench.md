# Supply bench: static lock point at 1.71 V and 1.89 V

## 1. Method

The supply bench (benches/supply.py) finds the static lock point of the loop at 1.71 V and at 1.89 V, 27 °C, and prints the change of the locked frequency as supply.shift_ppm. Every run is a transistor run of the schematics at 0.18 ns maximum step with trap integration and KLU. The supply is set by a header that includes the corner's header and then overrides `.param vdd`, and every run checks the supply it saw.

The lock point at each supply comes from three measurements:

| Measurement | Deck | Result |
|---|---|---|
| DCO codes | luzrc_dco with stand-in loads, band at mid-scale at the corner's supply, then both fine ends of that band at each test supply | band and fine code for 28 MHz at each supply |
| Effective crossings | luzrc_frontend with luzrc_bias, quadrature drive through kit inverters at 875 kHz | target delay after d0 rising where each sampler's decision flips, and each filter crossing's slope against ln f |
| Target path | luzrc_analog at fixed codes through kit inverters | target edge after the drive edge for A's code, less the code's share of the drive cycle |

The crossings are found in one run per supply, at trtol = 1 so that the StrongARM's regeneration gets enough time points. The run pauses after every drive cycle, reads the decision and moves the next target pulse, so that A's window is bisected in even cycles and B's in odd cycles, as the loop alternates them. At 1.71 V the search spans -16 ns to +4 ns about each filter crossing, and at 1.89 V ±2 ns about the offset found at 1.71 V, with a fall-back to the wide span. At 1.71 V the filters are first driven for three cycles 2% faster, which gives the slope of each crossing against ln f (k ≈ 0.98 rad at x = 1 in phase), and that slope is used at both supplies.

Each search ends with one probe 15 ps below and one 15 ps above its last bracket. The flip is the threshold with the fewest disagreeing decisions, and a disagreeing decision more than 5 ps from it fails the run, which catches a bracket that an early decision misled while the comparators were still settling. Single edges read off the waveform scatter by a few ps, so the flip is found in asked delay and moved by the mean skew of the target edge against d0 over all probes.

The divider's first d0 rise can come a whole drive cycle after start, which would double the cost of the target path run. The run therefore selects the code half a drive cycle on (selector state plus 16) and times it from d2, the driver output fed from ib, and it stops at the first target edge. The DTC's own delay less its code's share is scaled to 28 MHz from the run's DCO frequency, because the DTC is ratiometric to the ring.

## 2. Lock point

With the crossings t_A and t_B, their slopes against ln f and the path offset P, A's and B's codes at a frequency f are (t − P) divided by one code, T_drv/16384. θ_A follows B's continuous reading with the slope s of p5, and the loop locks where A's code equals θ_A. The continuous move of that point between the supplies is split into the parts that A's crossing, B's crossing and the path give alone.

θ_A is an integer code. A code holds wherever θ_A rounds back to it, which spreads the lock over ±h codes of A, h = 0.5/(1 − s·K_B/K_A) with K the codes per unit of ln f. The bench adds h at each supply to the continuous move, the worst rounding at both supplies, so shift_ppm is the continuous move plus about 920 ppm at s = 0.576.

Until the model fits p5 and the trim, s is the slope of the logic's present coefficients at the middle of the fitted range, 0.576 code per code with a1 = c1 = 1, and the bench prints a line saying so.

## 3. Time step

The target path runs are repeated at 0.09 ns. Each crossing is searched again at 0.09 ns within ±6 ps of its first value, and its move, widened by half its new bracket and carried through the lock point's slope against each crossing, is added to the move of shift_ppm. A crossing that moved by more than 6 ps fails the bench, and so does a total move above a tenth of the margin to 2000 ppm.

## 4. Figures

The bench prints the parts beside shift_ppm.

| Figure | Meaning |
|---|---|
| shift_ppm | continuous move plus the worst code rounding |
| continuous_ppm | move of the lock point with θ_A continuous (1.89 V against 1.71 V) |
| a_part_ppm, b_part_ppm, path_part_ppm | the same, with only A's crossing, B's crossing or the path offset moved |
| rounding_ppm | worst rounding of θ_A at both supplies |
| a_move_ps, b_move_ps, path_move_ps | moves of A's and B's effective crossings and of the path offset |
| a_offset_ns, b_offset_ns | effective crossing less the filter crossing at 1.71 V |
| k_a_rad, k_b_rad | phase slope of each filter crossing against ln f |
| half_step_move_ppm, half_step_allowed_ppm | the time-step check |
| cpu_s | CPU seconds of the bench |

## 5. Cost

At tt the bench took 2518 CPU seconds (supply bench, tt, schematic): 809 s for the DCO runs on the ring's real loads, 803 s for the crossing searches, 203 s and 343 s for the target path at 0.18 ns and 0.09 ns, and 360 s for the crossings at 0.09 ns. That is over the 15 minutes a run that the plan allows.
