# Timing accuracy of the DTC bench

## 1. Failure

The first code sweep at the default tolerance reported an INL of 8 steps and a DNL of 13 steps, although fixed-code runs of the same schematic were monotonic (dtc bench, tt, schematic). A later sweep at a tight tolerance still showed code 0 about 11 ps short of the line through the other codes. In the gain sweep, the code-0 cycle that follows a major carry of the gain code (63 to 64) read 1.9 ps long, so the trim step there appeared as 10.8 ps and the next one as 14.7 ps (same bench).

## 2. Cause

At reltol 1e-3 the time step around the ramp and the target edge was too coarse for picosecond timing, and one crossing was interpolated far off. Code 0 fell in the first drive cycle, whose start is the DC operating point rather than the steady state of the switched nodes. After a gain carry, the drain nodes of the newly enabled diode segments, parked at vdd, dumped charge into idtc, and nbias took several hundred nanoseconds to recover behind the 3.4 pF decoupling capacitor that was used then.

## 3. Fix

The deck runs at reltol 1e-5 with a 10 ns maximum step, which gave the same mean step within 0.1 ps as a run at reltol 1e-4 with a 1 ns maximum step, in a third of the time. Two warm-up cycles precede every measured cycle. The nbias decoupling is now 1.7 pF (MCD, two 10/10 devices), and nbias settles within one drive cycle of a gain change. Every trim step after the first now reads between 11.1 ps and 12.1 ps, carries included (dtc bench, tt, schematic). The first step (gain 0 to 1) reads 8.3 ps, and its cause has not been found. A run takes about four CPU minutes.
