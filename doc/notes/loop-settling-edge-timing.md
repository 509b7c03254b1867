# Settling run: edge timing lost between coarse time points

## What failed
The first settling run at tt (fitted ring, divider and selector, 2 ns maximum
step, xtrtol 7) declared lock, but its fine code wandered by 14 codes over
80 µs with θ_A held. Slowing the stand-in's edges to about 3 ns (sharp = 60)
and setting trtol = 1 steadied the drive edge, but a later pair of settling
runs at tt from 8 codes either side of the predicted code still drifted by
8 to 19 codes over 29 A updates and never settled. With every code held
(a behavioural target-path run of eight drive cycles), the target edge moved
against filter A's drive edge d0 as listed below, while filter A's crossing
held within 10 ps of d0.

| Maximum step | Target edge after d0, cycles 2 to 7 | CPU a simulated µs |
|---|---|---|
| 2 ns | 148.17 to 148.34 ns | 8.2 s |
| 2 ns, 1 ns RC after each behavioural source | 148.14 to 148.29 ns | 9.0 s |
| 0.5 ns | 148.25 to 148.29 ns | 16 s |

## Cause
At a 2 ns step the target path (behavioural edge, kit inverters, transistor
DTC) is timed to about ±90 ps, six fine codes, so the decisions near lock
are set by the step rather than by the circuit. An RC after each behavioural
source, which lets the step control see the edges, did not help, so the
error lies in the transistor part of the path.

## Fix
The settling runs and the stand-in's fit use a 0.5 ns maximum step with
trtol = 1. A settling run counts as settled when its last 8 A updates are in
gear 1 with their fine codes within 4 of each other, and its settled code is
their mean.
