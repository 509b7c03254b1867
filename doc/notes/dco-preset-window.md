# DCO preset could not time band 0 at ss

## 1. Failure

At ss the loop bench stopped in the DCO preset: its sparse sweep of bands 0, 6, 12, 18, 24 and 31 at mid-scale could not count band 0's cycles inside the run's window, so no preset was returned and the loop was never brought to lock there.

## 2. Cause

The sparse sweep ran every band in one transient whose length was sized for 12 MHz, and at ss band 0 runs below that. The preset needed ring runs only to find which band holds 28 MHz, yet it timed the slowest band of the whole DAC.

## 3. Fix

The preset now takes operating points of every band at fine codes 0, 512 and 1023 (no ring runs), and one ring run at the mid-scale code whose control current is nearest the typical 5.5 µA. The power law of frequency against control current (exponent 0.83) gives the target current, and the band whose fine range centres it is chosen. Two ring runs 64 codes apart then place the fine code. No band far from 28 MHz is ever timed, and every ring run uses the 0.18 ns step on the ring's real loads.
