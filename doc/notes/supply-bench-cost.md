# Cost of the supply bench

## 1. Failure

The supply bench took 1612, 1697 and 1542 CPU s at tt, ss and ff against the 1500 s (25 CPU minutes) a corner that the plan gives it (supply bench, signoff sim of signoff/luzrc.toml, 27 °C, schematic, DTC on luzrc_ldo). The earlier bench took 4181 to 4473 s.

## 2. Cause

The four target path runs take 58% to 62% of the CPU. Each runs for one whole drive cycle after the operating point and ends at the second target edge, because the first edge comes while the ring is still starting, and the half-step pair at 0.045 ns costs 1.4 times the pair at 0.09 ns. The same runs cost 10% to 25% more at three runs at a time, beside other benches, than in a development run at two.

## 3. Fix

Not fixed. Cuts not yet tried are a ring started from a held stage 0 (about 35 ns a run), the selector's phase bits dropped from the path code as its state is (up to 31 ns a run), and two bisection steps fewer in each crossing re-check (about 40 s a corner). None of them removes the second drive cycle, which the path timing needs.
