# Static-code prediction far from the settled code

## 1. Failure

In the clean-clone run of 7cfb075 (schematic) the static-code prediction lay 1.4, 5.6 and 12.8 codes from the code that both settling runs held at tt, ss and ff. theta_a was placed from A's effective crossing, the DTC's delay and a selector offset of -0.7 ns, and the path run then missed A's crossing by 7.2, 4.3 and 6.9 DTC codes, so the lock code lay 20 to 33 fine codes from the 28 MHz code where the path run and the stand-in's fit were made. The prediction extrapolates the filter's phase over that distance with k = 0.98.

## 2. Fix

theta_a is placed again from the path run's own crossing-to-target time whenever it misses A's crossing by more than half a code, and the path run is repeated there beside its half-step twin. The prediction and the stand-in's fit then come from a run that lies within about a DTC code of lock.

## 3. Result

The clean-clone run of f00e39e gave the figures below (schematic). The first path run missed by -7.4, -4.3 and -7.0 codes, and the repeated one by -0.42, 0.01 and -1.02.

| Figure | tt | ss | ff |
|---|---|---|---|
| theta_a placed, placed again | 2168, 2161 | 2907, 2903 | 1534, 1527 |
| fine code for 28 MHz | 635.9 | 496.9 | 646.6 |
| predicted code | 637.97 | 496.96 | 651.62 |
| settled code, both runs | 637.5 | 494.5 | 652.5 |
| distance (codes) | 0.46 | 2.46 | 0.89 |

At ss the distance is still over the 2 codes of row loop_prediction. The prediction there lies 0.07 codes from the 28 MHz code, so the 2.5 codes come from the stand-in's settling, not from extrapolation. The stand-in's fit lay 0.03 ps from the path run at ss, so the difference lies in how the settling deck's front end and DTC respond to the fine code near the fit point, which has not been traced. This is the first recorded attempt.
