# Drive rail ripple moved the crossings

## 1. Failure

The first luzrc_drvref had a 35 kΩ ladder on each side and about 12 pF between the rails. Each half-cycle edge of the drivers draws a step of resistor current from vdrv_hi into vdrv_lo, and the slow shunt loop let the swing dip from 0.80 V to 0.72 V with 87 mV peak to peak. Against ideal rail sources the crossings moved by -2.1° (A) and -1.5° (B) (frontend bench with a scratch copy of the level, tt, schematic).

## 2. Cause

Only the difference vdrv_hi - vdrv_lo reaches the filter difference, so common-mode ripple is harmless and differential ripple is not. The ripple was set by the loop response, so its effect on the crossing depends on transistor parameters and differs between A and B.

## 3. Fix

The ladder was lowered to about 12 kΩ a side (RT, RBOT) and the decoupling raised to 20 pF between the rails (CDD) and 10 pF from each rail to vss. The ripple fell to 32 mV peak to peak and the shifts against ideal rails to -0.03° (A) and -0.11° (B) (same comparison, tt, schematic). The cost is 46 µA of supply current in luzrc_drvref and about 0.02 mm² of MIM.

## 4. Still open

A shift of 0.11° on B (about 350 ps) is still far above the 10 ps that the budget allows for a drive path error. A faster rail regulator, not more capacitance, is the lasting fix.
