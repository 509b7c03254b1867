# Ring drift at a fixed code across corners

## 1. Failure

The architecture budgets the DCO's drift at a fixed code at ±0.5% from 27 °C to either temperature end. The band bench reads it at the code that gives 28 MHz at 27 °C, with the bias, DAC and ring on their real loads (schematic).

The drift read at each corner is listed below.

| Corner | Run | -40 °C | 85 °C |
|---|---|---|---|
| tt | band bench, ring before its latch fix | -0.41% | -0.20% |
| tt | band bench, ring with the stronger keepers and 9.5 µm node capacitors | +1.46% | -1.63% |
| ss | band bench, ring with the stronger keepers | -1.19% | +0.22% |
| ff | band bench, ring with the stronger keepers and 9.5 µm node capacitors | -1.72% | +1.93% |

## 2. Cause

The ring at a fixed control current rises with temperature by about 400 ppm/K at every corner, and the bias current for the DAC falls by 950 ppm/K at tt through its doubled CTAT share. The frequency follows the current with an exponent of 0.75 to 0.85, and that exponent and the ring's own slope both change with the corner, so the residue differs by corner. With the final ring the residue is mostly a slope, and of opposite sign at tt (about -250 ppm/K) and ff (about +290 ppm/K).

## 3. Why the mix was left

A change of the PTAT to CTAT mix moves both ends by about the same amount in opposite directions. With the final ring, tt needs its cold end lowered by about 1% and ff needs it raised by about 1.3%, so no single mix meets ±0.5% at tt and ff together, so the bias is unchanged and no project row is set on the drift. The band plan still holds 28 MHz over temperature at every corner (hold margin 1.08% at tt, 2.1% at ss and 1.7% at ff in the same runs), because the fine range covers the drift. Meeting the budget needs a corner-dependent term, for example a curvature-corrected bias or a trimmed mix.
