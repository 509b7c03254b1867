# theta_a placed with the first DTC's path delay

## 1. Failure

With idtc taken from the base current, the loop bench at ss (single-corner run, schematic) put its path run's target 4.9 ns after A's crossing (theta_a_error_codes -70.3 at theta_a 2938). The prediction extrapolated the fine code over the whole miss to 854.8 from 496.9 at 28 MHz, and both settling runs, started 8 codes either side of it, were still stepping down in gear 4 to 1 near code 795 when they ended, so neither held.

## 2. Cause

theta_a was placed from A's effective crossing with a fixed delay of 6.6 ns beyond the code, taken from tt path runs with the first DTC, and every corner ran at the reset gain of 64. The DTC's current no longer follows the ring, so at ss its delay at gain 64 and code 58 is about 16.0 ns in its own deck, and its full scale is 28% over T_DCO/8.

## 3. Fix

Beside the DCO tuning and the effective crossings, the loop bench times the DTC's trim ends as the DTC bench does (benches share luzrc/dtcdeck.py). The gain preset is the trim for T_DCO/8 at 28 MHz, held inside 0 to 127 where calibration would leave it, and theta_a is the code whose edge lands nearest A's crossing, from the DTC's delay at that gain and a selector offset of -0.7 ns. A path run that still misses A's crossing by more than 16 codes places theta_a again from its own cross-to-target time and is repeated once.

Single-corner run of the loop bench at ss after the fix: gain 0 (trim needed -22.2), theta_a 2907, the path run missed by -4.3 codes, the prediction was 518.6, and both settling runs held 512.5 (lock code 513, 5.6 codes below the prediction). The settling runs cost 16.3 CPU s a simulated µs against 43.7 and 44.1 before, and the bench 2,446 CPU s against 6,768.
