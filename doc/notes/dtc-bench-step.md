# Simulator noise on the code steps

## 1. Failure

At a 0.18 ns maximum step and reltol 1e-4, adjacent code steps alternated between about 45 ps and 110 ps, which read as an INL of 1.3 steps and a trim step of 20 ps (dtc bench, tt, schematic).

## 2. Cause

The ramp of a starved stage is slow, and at reltol 1e-4 the step control lets the integration error of the ramp reach tens of picoseconds at the target edge.

## 3. Fix

The DTC points run at reltol 1e-5. Adjacent steps then differ by less than 0.5 ps, and halving the maximum step to 0.09 ns moved code 0 by 0.7 ps and no step by more than 0.6 ps (scratch transients, tt, schematic), at 1.45 times the CPU of reltol 1e-4.
