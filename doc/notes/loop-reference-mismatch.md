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

## Cause
Run 1: the stand-in fed the preamplifiers and the DTC from ideal sources, so
their delays differed from the transistor loop's. Run 2: the fit was taken in
the first drive cycles after the operating point, while filter A still
settled; the check run after the fit was still 214 ps off, about 14 codes.

## Fix
The stand-in keeps the transistor bias and DAC. The fit now times the DTC ramp
against d0, which does not wait for the filters, over four drive cycles. The
outcome of this third attempt is recorded with the loop bench's figures.
