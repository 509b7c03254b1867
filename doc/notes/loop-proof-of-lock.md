# Proof of lock that could not fail

## What failed
The loop bench proved lock with one reference run on transistors, started
8 codes above the settled code in gear 1 with a 0.7 ns step. In gear 1 every
A update moves the fine code by exactly one, so the count held whenever
clk_drv ran, and a dec_a stuck at 0 gave the right sign. The settled code
was compared with nothing, and the 0.7 ns step timed edges to a few hundred
picoseconds, several fine codes.

## Cause
The checks looked at the logic's trace only, never at the waveform that the
decisions came from, and the run's start error (about 120 ps of crossing)
was below the deck's timing error.

## Fix
The bench predicts the lock code from its own block runs (DCO tuning,
effective crossings, target path on transistors), prints the prediction, and
proves lock by the runs of the table below.

| Run | Blocks | Passes when |
|---|---|---|
| path, path_half | transistors, fixed codes, 0.18 ns and 0.09 ns | the crossing-to-target time of the second drive cycle, with the deck's scatter, moves by no more than a quarter of a fine step's equivalent (row loop_timing) |
| path_fit0 to path_fit2 | fitted ring, divider and selector | the stand-in's crossing-to-target time lies within 5 ps of path's (printed as fit_error_ps) |
| settling_up, settling_down | fitted ring, divider and selector, from 8 codes above and below the prediction in gear 8 | each reaches gear 1 with its last 8 A updates within 2 codes, and the two means agree within 2 codes; the settled code is the rounded mean of both runs' last 8 codes |
| lock | transistors, at the settled code, two preset cycles and ten drive cycles | 32 DCO edges and one target edge a drive cycle, A updates in even cycles only, each stepping by its gear in its decision's sense, the first reversal by the fifth A update with one direction before it and every code after it within one code of the turn, and one threshold in crossing-to-target time fitted to the decisions with the right sense and within 50 ps of the front-end bench's effective offset |
| lock_half | transistors, the first three drive cycles at 0.09 ns | the same decisions as lock over its cycles (its move is printed) |
| relock | fitted stand-in, preset 0.2% above the settled code in gear 1, held there | printed: the A updates until the code stays within one code of the settled code |

loop.locked is 1 when the settling pair and the in-lock run pass. A stuck
decision never reverses and an inverted one runs away, so both fail the
reversal check and the threshold's sense; random decisions pass 0.24% of
seeded settling pairs (tests/test_lock.py). The timing check is its own row,
so a step too coarse for the loop's resolution shows as a failed row beside
the lock result.
