# Transistor deck step too coarse for the loop's resolution

## What failed
At tt (schematic, blocks of the current main branch), the target-path run at
a 0.18 ns maximum step and its repeat at 0.09 ns gave crossing-to-target
times 77.8 ps apart in the settled drive cycle, against a quarter of a fine
step's equivalent of 3.7 ps (fine step 14.98 ps). The DCO frequency moved by
31.7 ppm between the two steps.

## Cause
Not yet isolated. The move is over five fine steps, so decisions near lock
in the 0.18 ns in-lock runs are set partly by the integration error.

## Fix
None yet. The bench reports the figure in its loop_timing row, separate from
loop.locked. A 0.09 ns step would double the in-lock runs to about an hour
each at tt.
