# Target path moves with the supply

## 1. Failure

The supply bench at tt, 27 °C, gave supply.shift_ppm = 2949 ppm against the specification's 2000 ppm (supply bench, tt, schematic, after the front-end, DTC, selector and DAC revisions). The target path offset (target edge after the drive edge, less the code's share of the drive cycle, at 28 MHz) fell by 491 ps from 1.71 V to 1.89 V, which alone moves the lock point by -2541 ppm. A's effective crossing moved by -27 ps and B's by +17 ps, together +447 ppm, and the worst rounding of θ_A adds 853 ppm.

| Part | Move | Lock point (ppm) |
|---|---|---|
| A's effective crossing | -27 ps | +327 |
| B's effective crossing | +17 ps | +120 |
| target path offset | -491 ps | -2541 |
| continuous total | | -2096 |
| θ_A rounding, both supplies | | 853 |

Halving the step moved the figure by 352 ppm, over the 95 ppm that a tenth of its margin allows, 222 ppm of it from the target path runs and up to 130 ppm from the crossings' bound.

## 2. Cause

The path offset holds the selector's, the DTC's and the drivers' gate delays less the divider's, and the DTC's own delay of about 9 ns, which is ratiometric to the ring only in its charging ramp. Half a nanosecond of common move is far above the 100 ps that the supply allocation gives to shifts common to A and B. The split between the DTC and the gate delays was not measured.

## 3. Still open

The drive path and the target path are meant to cancel their supply-dependent delays, so the DTC's fixed part and the selector against the divider must be timed at both supplies in their own benches. The path run's single edges also scatter by about 5 ps, which the halving check sees.
