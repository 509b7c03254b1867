# Transistor deck step too coarse for the loop's resolution

## What failed
At tt (schematic), the loop bench's target-path run at a 0.18 ns maximum step
and its repeat at 0.09 ns gave crossing-to-target times 66 ps apart in the
settled drive cycle, against a quarter of a fine step's equivalent of 3.7 ps
(fine step 14.96 ps). Both runs used ngspice's default trtol of 7.

## Cause
The step cap was not the main error. The same path deck (tt, probe code,
2.3 drive cycles) was run at three settings, and the delays in its second
drive cycle were read against d0.

The following table gives the delays of the three runs.

| Maximum step | trtol | Filter A crossing | Target edge | DCO over a drive cycle |
|---|---|---|---|---|
| 0.18 ns | 7 | 158.885 ns | 159.800 ns | 27.99935 MHz |
| 0.18 ns | 1 | 160.916 ns | 159.722 ns | 27.99957 MHz |
| 0.09 ns | 1 | 160.915 ns | 159.769 ns | 27.99832 MHz |

At trtol 7 the StrongARM's regeneration, which fires close to filter A's
crossing, gets two or three time points, and its kickback into the filter is
integrated wrongly, so A's crossing comes about 2 ns early. Halving the
maximum step at trtol 7 moves it only 53 ps, so the halving check alone does
not show this error. At trtol 1 the crossing moves 1.2 ps on halving.

The target edge still moves 46 ps on halving at trtol 1. About 13 ps of it
is the ring's frequency (45 to 80 ppm between the two steps over the 159 ns
from d0 to the target), and the rest lies in the selector and the DTC.

## Fix
Every transistor run of the loop bench (target path, in-lock runs) and of
the supply bench is integrated at trtol 1, which costs about 1.75 times the
CPU of trtol 7 at 0.18 ns (802 s against 452 s for the path run). The
remaining target-edge move is reported by the loop_timing row and is not
yet met.
