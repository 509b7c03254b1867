# Fine DAC carries under mismatch

## 1. Failure

The first fine DAC was binary weighted, with unit pFETs of 0.42/1 µm carrying 0.55 nA in deep weak inversion. On 40 mismatch samples at tt (operating points of luzrc_bias and luzrc_dac at codes 0, 511, 512 and 1023, schematic) the 511 to 512 step had a DNL of -0.1 ± 4.8 steps, and 16 samples stepped backwards there.

## 2. Cause

In weak inversion a unit's current follows its threshold at about 30 per volt, so the kit's pFET threshold mismatch (5.9 mV·µm) gave each 0.42 µm² unit about 25% of spread. A binary carry compares 512 units with the other 511, which spreads the step by the square root of 1023 units.

## 3. Fix

The fine DAC is segmented. The upper five bits switch 31 segments of 32 units through a tree of nMOS switches, and the lower five bits stay binary, so a carry compares at most 63 units. The units are nMOS of 1/16 µm at about 22 nA, in moderate inversion, with about 1.5% of spread each from the kit's models. Their sum is mirrored down 84:2 into the sum node, so the fine current stays about 100 ppm a code of the total and scales with the band.

Two details were found on the way, on nominal devices at tt (operating points, schematic).

| Effect | Step at 511 to 512 | Step at 991 to 992 |
|---|---|---|
| switches from a node at 1.0 V | +0.9 step | -0.4 step |
| cascode holds the switches' sources near 0.4 V | +0.4 step | -0.3 step |
| switch widths follow the segments they carry | 0.0 step | 0.0 step |

An nMOS switch passing a node near 1 V has little gate drive left after body effect, so a chain of five dropped 70 mV and the deep segments lost current. The cascode Mcas, biased by two stacked diodes, keeps the switch sources low. The shared switches of the tree carry up to 16 segments and are widened in proportion, which brings every segment's drain within a few millivolts of the binary units' drains.

The band bench checks every segment carry and the binary carries at mid-scale on mismatch samples (project row band_carry, DNL above -0.5 step).
