# Common shift over supply with the DTC on its regulated rail

## 1. Failure

With the DTC on luzrc_ldo, the supply bench found a common shift of 147 ps to 186 ps against the 100 ps that the supply allocation gives it (supply bench, signoff sim of signoff/luzrc.toml, tt, ss and ff at 27 °C, schematic). The DTC's own delay, target edge less the selector edge before it, fell by 210 ps to 224 ps from 1.71 V to 1.89 V, where the allocation gives the DTC with its regulator 40 ps. The figures at each corner are given in the following table.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| shift_ppm | 1952 | 1541 | 2705 |
| common_ps | 166.3 | 146.6 | 185.6 |
| path_move_ps | -200.7 | -197.8 | -194.1 |
| dtc_move_ps | -223.5 | -224.0 | -209.5 |
| a_against_b_ps | 10.3 | 7.8 | 6.3 |
| rounding_low_ppm + rounding_high_ppm | 918 | 779 | 1230 |
| half_step_move_ppm (allowed) | 68 (4.8) | 31 (45.9) | 109 (70.5) |

shift_ppm is over its 2000 ppm limit at ff, where the rounding of θ_A alone takes 1230 ppm because the filters' phase slope against ln f is lowest there (k_a 0.725 rad). At tt the figure lies 48 ppm under the limit, and the time-step check fails because halving the step moved it by 68 ppm against the 4.8 ppm (a tenth of its margin) that the check allows, so signoff recorded no value at tt or ff. Only ss (1541 ppm) met the row.

## 2. Cause

The rest of the path (selector, divider and drivers) moved by 23 ps at tt, 26 ps at ss and 15 ps at ff, close to the 22 ps that the allocation holds for it, so the common shift is the DTC's. Its delay still follows the supply by about 1.2 ps/mV of VDD at tt, against the 2.8 ps/mV of the unregulated DTC near 1.8 V. The split between the regulator's line change, the DTC's input and output stages on VDD and its bias current was not measured in this bench.

## 3. Fix

Not fixed. Operating points of the DTC bench's deck at tt, 27 °C, give the split that this bench does not: the rail moves 2.1 mV between the supply ends (about 11 ps), while idtc, mirrored from the bias reference's base current, rises 2.37% (7.422 to 7.598 µA), which at a 9.3 ns fixed delay is about 220 ps, the whole of the DTC's move (doc/notes/dtc-supply-delay.md). The base current must hold within about 0.4% over the supply range, which is a change to luzrc_bias.
