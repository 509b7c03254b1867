# Selector edge timing on the frequency step

## 1. Failure

The selector testbench reported a mismatch of 12.8 ps at tt, 10.8 ps at ss and 6.4 ps at ff (schematic), against 5 ps. Codes on ph0 and ph4 came out 10 ps to 17 ps away from the codes on the other phases, with the sign changing between corners. The rebuilt bench at the 0.18 ns step and default tolerances showed the same: ph4 came out 16 ps late at 0.18 ns and ph0 14 ps early at 0.09 ns, and halving the step moved every path delay by about 15 ps (tt, schematic).

## 2. Cause

At the default tolerances (reltol 1e-3, trtol 7) the time step near an edge is set by the maximum step rather than by the truncation error, and the integration error of a 350 ps path then depends on which other events share its steps. The divider switches on the ph0 and ph4 edges, so those two phases are timed on a different step pattern. The error is numerical: the selector paths are identical by construction.

## 3. Fix

The selector bench runs with reltol 1e-4 and trtol 1 at a maximum step of 0.18 ns, and again at 0.09 ns. The path delays then agree within 0.1 ps between the two steps (tt, schematic), and the step-check rows hold each figure's change to a tenth of its margin. The two runs cost about 9 CPU minutes at tt on a loaded machine, against 3 minutes at the default tolerances.
