# Closed loop on transistors is too slow for a whole lock run

## What failed
The first whole-loop deck at tt (every analog block in transistors, codes from
kit inverters, schematic netlists) simulated 1.5 µs in 126 CPU seconds at a
0.7 ns step. At the 0.18 ns step that edge timing needs, the deck took the
CPU times below at tt, on a machine running about ten ngspice runs at once.

| Deck | Step | Simulated | CPU | CPU a simulated µs |
|---|---|---|---|---|
| target path, fixed codes, no logic, KLU | 0.18 ns | 3.54 µs | 540 s | 152 s |
| closed loop with the co-simulated logic, KLU | 0.18 ns | 3.43 µs | 477 s | 139 s |
| settling deck (fitted ring, divider and selector) | 2 ns, trtol 1 | 6.86 µs | 63 s | 9.2 s |

A lock run from an 8-code error with a 16-update hold needs about 90 µs, or
over three CPU hours on transistors, against 30 minutes a run.

## Cause
Each kit FET carries the body-resistance network of its model (rbodymod = 1),
so the 670 FETs of the loop give about 4,150 circuit equations, and every
device is evaluated at every Newton iteration. At 0.18 ns the step is set by
its limit at every time point, so the cost follows the simulated time.

## Fix
The loop bench uses the specification's two-run method. The ring, divider and
selector are fitted behavioural blocks in the settling runs, and only the
in-lock runs (one preset cycle and ten drive cycles each, about 12 µs) and the
target-path runs have every block in transistors. An in-lock run still takes
about 30 CPU minutes at tt, so a faster deck needs fewer devices switching at
28 MHz (selector, divider and DTC).
