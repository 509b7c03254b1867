# Transistor deck step too coarse for the loop's resolution

## What failed
At tt (schematic), the loop bench's target-path run at a 0.18 ns maximum step
and its repeat at 0.09 ns gave crossing-to-target times 66 ps apart in the
settled drive cycle, against a quarter of a fine step's equivalent of 3.7 ps
(fine step 14.96 ps). Both runs used ngspice's default trtol of 7, so the
time points around each edge were set by the truncation-error control more
than by the step cap.

## Cause
The same path deck (tt, probe code, 2.3 drive cycles) was run at trtol 1 at
both steps. Filter A's crossing in the second drive cycle then moved 1.2 ps
and the target edge 46 ps. About 13 ps of the target's move is the ring's
frequency, which moved 45 to 80 ppm between the two steps over the 159 ns
from d0 to the target, and the rest lies in the selector and the DTC.

## Fix
Every transistor run of the loop bench (target path, in-lock runs) and of
the supply and ring benches is integrated at trtol 1, which costs about 1.75
times the CPU of trtol 7 at 0.18 ns (802 s against 452 s for the path run).
In the loop bench the half-step move of the crossing-to-target time fell to
20 ps at tt and 14 ps at ff (loop bench, schematic, this configuration),
still over the loop_timing row's 3.7 and 3.8 ps. The selector bench needs
reltol 1e-4 and a 0.05 ns step for its 5 ps rows, which the whole deck
cannot afford.
