# Settling run: edge timing lost between coarse time points

## What failed
The first settling run at tt (fitted ring, divider and selector, 2 ns maximum
step, xtrtol 7) declared lock, but its fine code wandered by 14 codes over
80 µs with θ_A held, and a reference run on transistors started 4 codes above
the settled code moved up, not down. With the codes held, the drive edge
after the kit inverters jittered by up to 1.7 ns from one drive cycle to the
next, and filter A's crossing by 400 ps.

## Cause
The stand-in's edges come from smooth functions of the DCO phase. ngspice
stepped across them at the 2 ns maximum step, because trtol = 7 let the local
truncation error pass, so each edge landed on whichever time point followed it.
The path fit was measured on the same sharp edges, and was off by about
0.7 ns.

## Fix
The stand-in's edges were slowed to about 3 ns (sharp = 60) before the kit
inverters, and the settling runs use trtol = 1. The drive edge then repeats to
within 5 ps each cycle at 3 CPU seconds a simulated microsecond. The fit of the
stand-in now compares slow waveforms only: the DTC's ramp against filter A's
zero crossing, and the ramp's slope for the DTC current.
