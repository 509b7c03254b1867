# Reference run disagrees with the settling run

## What failed
The two-run method needs the fitted stand-in of the settling run to predict
the transistor loop's lock point, so that the ten-cycle reference run on
transistors starts in lock. At tt the reference run, started 8 codes above the
settled code, moved up on every A update, so its own lock point lay higher.

| Run (tt, schematic) | Stand-in | Path fit | Settled code | Reference start | Reference codes |
|---|---|---|---|---|---|
| 1 | ideal comparator bias and vref, ideal DTC current | target edge against d0 | 611 | 615 | 616 to 620, rising |
| 2 | transistor bias and DAC | DTC ramp against filter A's crossing, 3 cycles | 593 | 601 | 602 to 606, rising |
| 3 (CI run) | transistor bias and DAC | DTC ramp against d0, 4 cycles | 620 | 628 | 627 to 623, falling (deck rerun outside CI after the 45-minute limit) |

## Cause
Run 1: the stand-in fed the preamplifiers and the DTC from ideal sources, so
their delays differed from the transistor loop's. Run 2: the fit was taken in
the first drive cycles after the operating point, while filter A still
settled; the check run after the fit was still 214 ps off, about 14 codes.

Run 3 showed a further cause: in the transistor path run at a 0.7 ns step
and trtol 7, d0's period read 1142.2, 1143.2 and 1142.9 ns in successive
drive cycles while the output clock held 27.990 MHz to 150 ppm, so sharp
edges in the transistor deck are timed only to a few hundred ps, which is
several fine codes.

## Fix
The stand-in keeps the transistor bias and DAC, and the fit times the DTC ramp
against d0 over four drive cycles. With both, the third
attempt's reference run stepped down by one code on each of its five A
updates, as the settling run predicts. The transistor deck's edge timing
stays the weak point: trtol 1 made the deck about three times slower, over a
run's 30 minutes, so the deck needs fewer devices before its timing can be
tightened.
