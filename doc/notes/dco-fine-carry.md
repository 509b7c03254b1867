# Fine DAC carries under mismatch

## 1. Failure

The first fine DAC was binary weighted, with unit pFETs of 0.42/1 µm carrying 0.55 nA in deep weak inversion. On 40 mismatch samples at tt (operating points of luzrc_bias and luzrc_dac at codes 0, 511, 512 and 1023, schematic) the 511 to 512 step had a DNL of -0.1 ± 4.8 steps, and 16 samples stepped backwards there.

## 2. Cause

In weak inversion a unit's current follows its threshold at about 30 per volt, so the kit's pFET threshold mismatch (5.9 mV·µm) gave each 0.42 µm² unit about 25% of spread. A binary carry compares 512 units with the other 511, which spreads the step by the square root of 1023 units.

## 3. Fix

The fine DAC is segmented. The upper five bits switch 31 segments of 32 units through a tree of nMOS switches, and the lower five bits stay binary, so a carry compares at most 63 units. The units are nMOS of 2.5/20 µm at about 22 nA, at the weak edge of moderate inversion. A first cut with 1/16 µm units reached -0.49 step at the 479 to 480 carry on the first mismatch sample at tt (band bench, schematic), which pointed to about 2.5% of spread a unit against the 1.7% expected from the threshold term alone, so the unit area was raised threefold. The same sample then gave -0.28 step. L = 20 µm is the longest the kit's nfet_01v8 model accepts. Their sum is mirrored down 84:2 into the sum node, so the fine current stays about 100 ppm a code of the total and scales with the band.

Two details were found on the way, on nominal devices at tt (operating points, schematic).

| Effect | Step at 511 to 512 | Step at 991 to 992 |
|---|---|---|
| switches from a node at 1.0 V | +0.9 step | -0.4 step |
| cascode holds the switches' sources near 0.4 V | +0.4 step | -0.3 step |
| switch widths follow the segments they carry | 0.0 step | 0.0 step |

An nMOS switch passing a node near 1 V has little gate drive left after body effect, so a chain of five dropped 70 mV and the deep segments lost current. The cascode Mcas, biased by two stacked diodes, keeps the switch sources low. The shared switches of the tree carry up to 16 segments and are widened in proportion, which brings every segment's drain within a few millivolts of the binary units' drains.

The band bench checks every segment carry and the binary carries at mid-scale on mismatch samples (project row band_carry, DNL above -0.5 step).

## 4. Side effect, not yet handled

The 1048 unit gates on vfn add up to about 0.3 nF in saturation, charged by the 0.55 µA reference at tt, so vfn needs about 0.3 ms to settle at power-up (estimate, not run). The loop benches start from operating points and do not see it. A start-up boost of the reference, or a longer bias wait in the sequencer, is needed before a cold start is simulated.

## 5. Result

On 24 mismatch samples at tt (band bench, schematic, final ring and 2.5/20 µm units) the worst DNL over all 31 segment carries and the binary carries at mid-scale was -0.288 step, and the 511 to 512 step lay between -0.23 and +0.24 step.
