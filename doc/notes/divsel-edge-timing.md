# Selector edge timing on the frequency step

## 1. Failure

The selector testbench reported a mismatch of 12.8 ps at tt, 10.8 ps at ss and 6.4 ps at ff (schematic), against 5 ps. Codes on ph0 and ph4 came out 10 ps to 17 ps away from the codes on the other phases, with the sign changing between corners.

## 2. Cause

The testbench runs at the 0.7 ns maximum step and default tolerances, where the integration error of a 100 ps edge depends on which other events share its time steps. The divider switches on the ph0 and ph4 edges, so those two phases are timed on a different step pattern. A selector-only run at tt with the selector inputs held and a 0.7 ns step gave phase delays within 3.7 ps of each other. Adding the divider, which has no electrical path to the edge, moved ph0 by 17 ps and ph4 by 15 ps in that run. With reltol = 1e-4, trtol = 1 and a 0.05 ns step, ph0 and ph3 came within 1.4 ps, and the absolute delay dropped by about 20 ps.

## 3. Status

The selector paths are identical by construction and agree within 1.4 ps when the integration is tight enough. The testbench figure is an upper bound set by the integration and stays above the limit. A timing run at tight tolerances over the eight phases is needed before the row can be judged, and t0 carries the same error of about 20 ps.
