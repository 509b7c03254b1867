# Sampler decisions set by the integration error

## 1. Failure

In the whole front end at tt, sampler A decided 0 with +6.5 mV at its inputs and the effective crossing seemed to lie more than 0.56 ns after filter A's zero crossing, while the same preamplifier and sampler on a filter stand-in flipped 0.25 ns after it (front-end bench and a scratch probe of the last cycle, tt, schematic, 0.18 ns maximum step).

## 2. Cause

With the default trtol of 7, ngspice took two or three time points across the StrongARM's evaluation, which regenerates in about 50 ps. The first point after the clock edge already had the wrong side ahead, so the decision came from the integration error and not from the input. The stand-in deck, with fewer nodes, happened to get finer steps.

## 3. Fix

Every front-end deck runs with `.option trtol=1`, which puts about ten points across the regeneration. The probe then decides 1 for the same input, and its run costs 14% more CPU (scratch probe, tt, schematic). The loop deck's samplers run in the same regime and need the same option.

## 4. Later setting

The whole front end now runs at trtol 3 and reltol 1e-4, which puts more points across the regeneration than trtol 7 at reltol 1e-3. Its walk trials 100 ps either side of each predicted flip, about 0.3 mV at the filter, decide on the side of their input at every corner (front-end bench, tt, ss and ff, schematic). The delay search keeps trtol 1 for its bracket of 0.03 ps, as the note "Cost of the front-end bench" explains.
