# Band plan sits low at ff

## 1. Failure

At ff the band that centres 28 MHz is band 1, with band 0 at 26.58 MHz at mid-scale and 27 °C (band bench, ff, schematic). At ss it is band 22 and at tt band 10 (band bench, ss and tt, schematic), so the plan keeps one band of room at ff and nine at ss.

## 2. Cause

The DAC input was sized for the tt ring alone. At ff the ring is faster and the res_high_po bias resistors are low, so both push the code down, and they push it up together at ss.

## 3. Fix, not yet run

Raising Mpb from 34 to 37 units lowers every band current by 8%, which should place ff near band 3 and ss near band 25. The 22 base units stay, because fewer would make the lowest band step larger than half the fine range.
