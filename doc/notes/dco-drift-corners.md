# Ring drift at a fixed code across corners

## 1. Failure

The architecture budgets the DCO's drift at a fixed code at ±0.5% from 27 °C to either temperature end. The band bench reads it at the code that gives 28 MHz at 27 °C, with the bias, DAC and ring on their real loads (schematic).

| Corner | Run | -40 °C | 85 °C |
|---|---|---|---|
| tt | band bench, ring before its latch fix | -0.41% | -0.20% |
| ss | band bench, ring with the stronger keepers | -1.19% | +0.22% |
| ff | band bench, ring with the stronger keepers and 9.5 µm node capacitors | -1.72% | +1.93% |

## 2. Cause

The ring at a fixed control current rises with temperature by about 400 ppm/K at every corner, and the bias current for the DAC falls by 950 ppm/K at tt through its doubled CTAT share. The frequency follows the current with an exponent of 0.75 to 0.85, and that exponent and the ring's own slope both change with the corner, so the residue differs by corner. At ss and ff the residue is mostly a slope (about +110 and +290 ppm/K), while at tt both ends sit low, which is curvature.

## 3. Why the mix was left

A change of the PTAT to CTAT mix moves both ends by about the same amount in opposite directions. Bringing ff within ±0.5% needs about 1.3% to 1.4% at each end, which takes the hot end at tt from -0.20% to about -1.5%. No single mix meets ±0.5% at tt and ff together, so the bias is unchanged and no project row is set on the drift. The band plan still holds 28 MHz over temperature at every corner (hold margin 2.7% at tt, 2.1% at ss and 1.7% at ff in the same runs), because the fine range covers the drift. Meeting the budget needs a corner-dependent term, for example a curvature-corrected bias or a trimmed mix.
