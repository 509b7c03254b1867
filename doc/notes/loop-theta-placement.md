# theta_a placed with the first DTC's path delay

## 1. Failure

With idtc taken from the base current, the loop bench at ss (single-corner run, schematic) put its path run's target 4.9 ns after A's crossing (theta_a_error_codes -70.3 at theta_a 2938). The prediction extrapolated the fine code over the whole miss to 854.8 from 496.9 at 28 MHz, and both settling runs, started 8 codes either side of it, were still stepping down in gear 4 to 1 near code 795 when they ended, so neither held.

## 2. Cause

theta_a was placed from A's effective crossing with a fixed delay of 6.6 ns beyond the code, taken from tt path runs with the first DTC, and every corner ran at the reset gain of 64. The DTC's current no longer follows the ring, so at ss its delay at gain 64 and code 58 is about 16.0 ns in its own deck, and its full scale is 28% over T_DCO/8.

## 3. Fix

Beside the DCO tuning and the effective crossings, the loop bench times the DTC's trim ends as the DTC bench does (benches share luzrc/dtcdeck.py). The gain preset is the trim for T_DCO/8 at 28 MHz, held inside 0 to 127 where calibration would leave it, and theta_a is the code whose edge lands nearest A's crossing, from the DTC's delay at that gain and a selector offset of -0.7 ns. A path run that still misses A's crossing by more than 16 codes places theta_a again from its own cross-to-target time and is repeated once.

The clean-clone sign-off run of 7cfb075 gave the figures below (schematic). No corner needed theta_a placed again.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim needed, gain preset | 67.7, 68 | -22.4, 0 | 193.2, 127 |
| theta_a | 2168 | 2907 | 1534 |
| path run's miss of A's crossing (codes) | -7.2 | -4.3 | -6.9 |
| predicted lock code | 669.6 | 518.6 | 678.2 |
| settled code from above and below | 670.5, 670.5 | 512.5, 512.5 | 690.5, 690.5 |
| settled code less the prediction (codes) | 1.4 | -5.6 | 12.8 |
| CPU of a settling run a simulated µs (s) | 19.2, 19.1 | 18.2, 18.5 | 20.1, 19.7 |
| CPU of the bench (s) | 2837 | 2828 | 3082 |

The settling runs cost 43.7 to 48.3 CPU s a simulated µs in the run of 73f10e4, with the ramp-side plates switched to vss, and the bench 6768 to 7224 CPU s.
