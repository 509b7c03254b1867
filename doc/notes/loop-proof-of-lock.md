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
The bench now predicts the lock code from its own block runs (DCO tuning,
effective crossings, target path on transistors) and checks every later run
against it. The table lists the runs.

| Run | Blocks | Passes when |
|---|---|---|
| path, path_half | transistors, fixed codes, 0.18 ns and 0.09 ns | the crossing-to-target time of the last (settled) drive cycle moves by no more than a quarter of a fine step's equivalent (row loop_timing) |
| path_lock | transistors, fixed codes at A's code | gives the target delay for the prediction |
| settling_up, settling_down | fitted ring, divider and selector | both hold lock and settle within ±2 codes of each other and of the prediction |
| lock | transistors, at the settled code | 32 DCO edges and one target edge a drive cycle, an A update every other cycle, each code change in its decision's sense, decisions alternating from the third A update on |
| approach | transistors, 6 codes above | the same cycle checks, a step down on each of the first 4 A updates, each decision with margin agreeing with the waveform |

loop.locked is 1 when the settling runs and both in-lock runs pass. The
timing check is its own row, so a step too coarse for the loop's resolution
shows as a failed row beside the lock result.

A decision is judged against the waveform as the order of the target edge
and filter A's zero crossing moved by the effective offset of the front-end
run (effective crossing minus filter crossing), and only where that margin
exceeds the front-end walk step, the half-step timing move and one fine
step's equivalent together. A stuck decision fails the lock run (0) or the
approach run (1), and a random one fails at least one of them.
