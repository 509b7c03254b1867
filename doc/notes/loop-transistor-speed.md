# Closed loop on transistors is too slow for a whole lock run

## What failed
The first whole-loop deck at tt (every analog block in transistors, codes from
kit inverters, schematic netlists) simulated 1.5 µs in 126 CPU seconds, about
84 s a simulated microsecond. A lock run from an 8-code error with a 16-update
hold needs about 90 µs, or over two hours, against 30 minutes a run.

## Cause
Each kit FET carries the body-resistance network of its model (rbodymod = 1),
so the 670 FETs of the loop give 4149 circuit equations. Every device is
evaluated at every Newton iteration, and the 28 MHz edges of the ring, divider
and selector hold the step near 0.4 ns with about 7 iterations a point.
XSPICE also cut trtol to 1 once the logic's A devices were in the deck, which
made the co-simulated deck slower again (0.4 µs took 29 s of analysis with
xtrtol = 7 against about twice that without).

## Fix
The loop deck sets `.option xtrtol=7`. The loop bench uses the specification's
two-run method: a settling run in which the ring, divider and selector are
luzrc_clock_beh, fitted at the corner to the DCO tuning and to a short
transistor run of the target path, and a reference run of ten drive cycles
with every block in transistors, started at the settled state. The 32-cycle
spur run does not fit a run's 30 minutes and stays pending until the
transistor deck is faster (fewer devices in the selector, divider and DTC).
