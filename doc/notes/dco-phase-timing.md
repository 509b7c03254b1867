# Phase spacing read on a coarse time step

## 1. Failure

Timed at the 0.7 ns maximum step used for frequency work, the rising edges of ph1 to ph7 appeared up to 156 ps away from k·T/8 (ring deck with ideal loads, tt, schematic).

## 2. Cause

The phase buffers switch in about 100 ps, so a crossing interpolated between points that are up to 0.7 ns apart is wrong by a large share of the step. On a 0.05 ns step the same ring gave all eight spacings within 1 ps of T/8 (same deck).

## 3. Fix

Frequencies are counted on the ring's internal node op0, whose slow ramp interpolates well, and the band bench times the phases in a separate run on a 0.02 ns step. Any other bench that times edges of the phases at the frequency step will see the same error.
